.subckt pll_filter out mid idle vss

* zero resistor
xzero out mid vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ 7.0 kohm, same unit as the pump reference

* integrating capacitor, 32 units
xc1_1 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7 $ 1.78 pf unit, inside the 30 um limit
xc1_2 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_3 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_4 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_5 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_6 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_7 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_8 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_9 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_10 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_11 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_12 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_13 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_14 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_15 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_16 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_17 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_18 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_19 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_20 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_21 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_22 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_23 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_24 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_25 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_26 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_27 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_28 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_29 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_30 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_31 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xc1_32 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7

* shunt capacitor
xc2_1 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=15.6 $ two halves of 1.9 pf
xc2_2 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=15.6

* idle node reservoir
xidle_1 idle vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ three thirds of 5 pf
xidle_2 idle vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xidle_3 idle vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5

.ends pll_filter

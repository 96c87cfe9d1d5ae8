.subckt pll_bank node band0 band1 band2 band3 band4 vss

* binary capacitors, top plate on the ring node
xcap0 node d0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ unit 4.8 ff, (w+0.15)(l+0.15) doubles per bit
xcap1 node d1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=2.95 $ 2 units
xcap2 node d2 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 $ 4 units
xcap3 node d3 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=6.05 $ 8 units
xcap4 node d4 sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05 $ 16 units

* switches
xsw0 d0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xsw1 d1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xsw2 d2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rc near 20 ps, less off-state load
xsw3 d3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with the capacitor
xsw4 d4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with the capacitor
.ends

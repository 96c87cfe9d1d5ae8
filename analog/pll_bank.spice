.subckt pll_bank node band0 band1 band2 band3 band4 vdd vss

* binary capacitors, top plate on the ring node
xcap0 node d0 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ unit 16.3 ff, (w+0.15)(l+0.15) doubles per bit
xcap1 node d1 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=5.56 $ 2 units
xcap2 node d2 sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 $ 4 units
xcap3 node d3 sky130_fd_pr__cap_mim_m3_1 w=5.56 l=11.28 $ 8 units
xcap4 node d4 sky130_fd_pr__cap_mim_m3_1 w=11.28 l=11.28 $ 16 units

* switches
xsw0 d0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ rc near 25 ps
xsw1 d1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ rc near 35 ps, scaled with the capacitor from here
xsw2 d2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.15 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 $ scaled with the capacitor
xsw3 d3 band3 vss vss sky130_fd_pr__nfet_01v8 w=5.71 l=0.15 ad=1.6559 as=1.6559 pd=12 ps=12 $ scaled with the capacitor
xsw4 d4 band4 vss vss sky130_fd_pr__nfet_01v8 w=11.42 l=0.15 ad=3.3118 as=3.3118 pd=23.42 ps=23.42 $ scaled with the capacitor

* off plates tied to the ring node
* A floating off plate starts from the stopped ring's level and the swing then pumps it below vss
* through its switch, so it creeps back for many microseconds and the ring speeds up. The tie keeps the
* plate at the node's own level, so the capacitor holds no charge and the plate stays inside the rails.
xtie0 d0 band0 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its junctions load the plate and the node
xtie1 d1 band1 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the plate needs no speed
xtie2 d2 band2 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the plate needs no speed
xtie3 d3 band3 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the plate needs no speed
xtie4 d4 band4 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the plate needs no speed
.ends pll_bank

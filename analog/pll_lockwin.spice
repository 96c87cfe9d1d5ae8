.subckt pll_lockwin up dn ref late vdd vss

* input taps
* up and dn each see one minimum inverter, so the window adds equal loads to both pump paths
xupin up vss vss vdd vdd upi sky130_fd_sc_hd__inv_1 $ smallest load on up
xdnin dn vss vss vdd vdd dni sky130_fd_sc_hd__inv_1 $ same load on dn

* comparison length
xdiff upi dni vss vss vdd vdd x sky130_fd_sc_hd__xor2_1 $ high for the length of the comparison

* window delay
xw1n w1 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, about 130 ps a stage
xw1p w1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, about 130 ps a stage
xw2n w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, about 130 ps a stage
xw2p w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, about 130 ps a stage
xw3n w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, about 130 ps a stage
xw3p w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, about 130 ps a stage
xw4n xd w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, about 130 ps a stage
xw4p xd w3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, about 130 ps a stage

* verdict flop
* late feeds back into d, so the reset edges of up and dn, which clock the flop again, can't clear it
xhold xd late vss vss vdd vdd d sky130_fd_sc_hd__or2_1 $ holds late until the clear
xc1n c1 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the clock off until the clear is over
xc1p c1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the clock off until the clear is over
xc2 c1 vss vss vdd vdd c2 sky130_fd_sc_hd__inv_1 $ restores the edge
xc3 c2 vss vss vdd vdd ck sky130_fd_sc_hd__inv_1 $ rises at the end of the comparison
xflag ck d clr vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1 $ smallest flop

* clear on the reference edge
* while ck is high the flop's reset must pull its master latch up through two series hvt devices,
* which takes up to 500 ps at the slow-cold crossing, so the clear runs through four long-channel
* stages. It must still end before a comparison that the reference edge closes can clock the flop.
xr0 ref vss vss vdd vdd r0 sky130_fd_sc_hd__inv_1 $ light load on the reference
xr1n r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets most of the clear width
xr1p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets most of the clear width
xr2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets most of the clear width
xr2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets most of the clear width
xr3n r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets most of the clear width
xr3p r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets most of the clear width
xr4n r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets most of the clear width
xr4p r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets most of the clear width
xr0b r0 vss vss vdd vdd rr sky130_fd_sc_hd__inv_1 $ keeps ref to a single inverter load
xclr rr r4 vss vss vdd vdd clr sky130_fd_sc_hd__nand2_1 $ low for about 600 ps at tt, 1.5 times the flop's need at slow-cold
.ends

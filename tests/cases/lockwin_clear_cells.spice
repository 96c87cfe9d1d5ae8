* stand-in kit cells for the lock window clear deck: ideal gates with 20 ps edges, and a flag
* flop whose clear needs exactly {need} of reset, because 30 ua discharge 10 ff by half the supply

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
bgate y0 VGND v = v(A) > v(VPWR) / 2 ? 0 : v(VPWR)
redge y0 Y 1k
cedge Y VGND 20f
.ends

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
bgate x0 VGND v = v(A) > v(VPWR) / 2 ? v(VPWR) : 0
redge x0 X 1k
cedge X VGND 20f
.ends

.subckt sky130_fd_sc_hd__or2_1 A B VGND VNB VPB VPWR X
bgate x0 VGND v = (v(A) > v(VPWR) / 2) || (v(B) > v(VPWR) / 2) ? v(VPWR) : 0
redge x0 X 1k
cedge X VGND 20f
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
bgate y0 VGND v = (v(A) > v(VPWR) / 2) && (v(B) > v(VPWR) / 2) ? 0 : v(VPWR)
redge y0 Y 1k
cedge Y VGND 20f
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.param discharge={10f * 0.9 / {need}}
cstate s VGND 10f
bstate s VGND i = v(RESET_B) < v(VPWR) / 2 ? (v(s) > 0 ? {discharge} : 0)
+ : ((v(CLK) > v(VPWR) / 2) && (v(D) > v(VPWR) / 2) {set} ? (v(s) - v(VPWR)) / 10k
+ : (v(s) > v(VPWR) / 2 ? (v(s) - v(VPWR)) / 100k : v(s) / 100k))
bout q0 VGND v = v(s) > v(VPWR) / 2 ? v(VPWR) : 0
redge q0 Q 1k
cedge Q VGND 20f
.ends

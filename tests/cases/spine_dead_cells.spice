* Spine cells whose outputs never switch (tied low through 1 kOhm): every
* delay measure of a whole-path deck built on them must fail, naming the deck.
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
R1 Y VGND 1k
C1 A VGND 1f
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
R1 Y VGND 1k
C1 A VGND 1f
C2 B VGND 1f
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
R1 X VGND 1k
C1 A VGND 1f
.ends

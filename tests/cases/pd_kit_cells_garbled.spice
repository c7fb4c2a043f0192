* the dfrtp_2 subcircuit is cut off before its .ends, and buf_1 is misspelt
.subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.subckt sky130_fd_sc_hd__bfu_1 A VGND VNB VPB VPWR X
.ends

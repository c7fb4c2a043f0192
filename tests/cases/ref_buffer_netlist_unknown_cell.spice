* a buffer netlist that instantiates a cell the kit's library lacks
.subckt ref_buffer REF Q REFI REFL REFCLK VDDD VSS
xrefi rck VDDD rin VSS VSS VDDD VDDD REFI sky130_fd_sc_hd__dfrtp_7
.ends ref_buffer

* ref_buffer: reference input buffer with REFI, REFL and REFCLK

* REFI and REFL come from two identical flip-flops on one delayed clock, so their
* rising edges share a clock-to-Q delay at every corner. REFI's flop is held in reset
* while REF is low and so copies REF's rising edge; REFL's flop is cleared by a short
* pulse on Q's falling edge. The clock is delayed behind REF so that REFI's flop
* leaves reset well ahead of its clock (recovery).

* Devices wider than 1 um are folded into fingers of at most 1 um, the height of the
* drawing's device rows.

.subckt ref_buffer REF Q REFI REFL REFCLK VDDD VSS

* input stage
* small first stage keeps the REF pin load near 3 fF
xm1 rin_b REF VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 rin_b REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the reset pin, the delay line and the REFCLK buffer (about 12 fF)
xm3 rin rin_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm4 rin rin_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock delay for reset recovery
* four minimum inverters at L 0.3 give about 0.5 ns at ss, above the cell's recovery time
xm5 d1 rin VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6 d1 rin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 d2 d1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 d3 d2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* last stage drives both flip-flop clocks (about 4 fF)
xm11 rck d3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm12 rck d3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* matched flip-flops
* drive strength 2 so that a few fF of load difference moves an edge by under 10 ps
xrefi rck VDDD rin VSS VSS VDDD VDDD REFI sky130_fd_sc_hd__dfrtp_2
xrefl rck VDDD clr_b VSS VSS VDDD VDDD REFL sky130_fd_sc_hd__dfrtp_2

* clear pulse on Q falling
* pulse width is three L 0.3 inverter delays, about 0.3 ns at tt
xm13 q_b Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14 q_b Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 qd1 q_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm16 qd1 q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm17 qd2 qd1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm18 qd2 qd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19 qd3 qd2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm20 qd3 qd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND of q_b and qd3 (delayed Q): low for the delay after Q falls
xm21 clr_b q_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm22 clr_b qd3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm23 clr_b q_b nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm24 nand_mid qd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REFCLK buffer
* sized for about 50 fF of logic clock tree input
xm25 rc_b rin VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xm26 rc_b rin VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm27 REFCLK rc_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
xm28 REFCLK rc_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=5 ad=0.435 as=0.435 pd=4.74 ps=4.74
.ends ref_buffer

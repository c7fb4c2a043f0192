* fd: tri-state frequency detector, PHOK flip-flop and gated 2 Icp converter

.subckt fd REFI IB Q LOOP_EN IFD PHOK VC1 VDDA VDDD VSS

* detector flip-flops
xup_ff REFI VDDD reset_b VSS VSS VDDD VDDD up sky130_fd_sc_hd__dfrtp_1
xdn_ff IB VDDD reset_b VSS VSS VDDD VDDD dn sky130_fd_sc_hd__dfrtp_1

* linear-range flag
xphok_ff REFI Q VSS VSS VDDD VDDD PHOK sky130_fd_sc_hd__dfxtp_1

* reset path
* minimum gates with PMOS at twice the NMOS width, as in the inverter delay table
xm1 both_b up VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 both_b dn VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 both_b up both_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 both_mid dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Three L 0.3 inverters add about 0.3 ns (twice the table's 55 ps a stage at fan-out 1, tt),
* so both switches turn fully on before the reset.
xm5 both_1 both_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6 both_1 both_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 both_2 both_1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8 both_2 both_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 both_3 both_2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10 both_3 both_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 loop_en_b LOOP_EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12 loop_en_b LOOP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR of the delayed AND and loop_en_b, so a low LOOP_EN holds both flip-flops cleared
xm13 reset_b both_3 reset_mid VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm14 reset_mid loop_en_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm15 reset_b both_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 reset_b loop_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* converter enable
* minimum gates
xm17 phok_b PHOK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm18 phok_b PHOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19 hold LOOP_EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm20 hold phok_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm21 hold LOOP_EN hold_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm22 hold_mid phok_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* enable and disable are rebuilt on VDDA so that the cut-off devices reach the converter's own rail
xm23 enable hold VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm24 enable hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm25 disable enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm26 disable enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch drive, gated ahead of the switches
* minimum gates, each loaded by one switch gate of a few fF
xm27 up_b up VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm28 up_b enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm29 up_b up up_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm30 up_mid enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm31 dn_b dn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm32 dn_b enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm33 dn_b dn dn_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm34 dn_mid enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm35 dn_on dn_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm36 dn_on dn_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current mirrors (two-finger devices share their middle strip, the drain on the outer two)
* L 0.5 for output resistance. At ICP 7 the PMOS run at 4 uA/um, gm/ID 7.8 and VSG 1.2 V
* (pfet L 0.5, tt), and the NMOS at 8 uA/um, gm/ID 10.4 and VGS 0.79 V (nfet L 0.5, tt).
xm37 IFD IFD VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm38 src_up pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* one finger of the diode's two: the NMOS branch runs at Icp to save power
xm39 ndiode pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm40 ndiode ndiode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm41 src_dn ndiode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* mirror cut-off
* Only the PMOS gate is cut, because IFD sits low enough for the transmission gate's NMOS to
* conduct at every corner. A cut NMOS gate would sit near mid-supply, where a transmission
* gate hardly conducts at ss and -40 C, and src_dn would kick it.
* transmission gate at twice minimum width for a low series resistance
xm42 pgate enable IFD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm43 pgate disable IFD VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum pull-downs and pull-ups, which only hold nodes while the converter is off
xm44 pgate enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm45 ndiode disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reverse drive of the off switches
* While the converter is off, src_up is pulled to VSS and src_dn to VDDA. Each switch then has
* its gate driven 0.5 V or more beyond off, so only its drain junction leaks into VC1.
xm46 src_up disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm47 src_dn enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switches
* Minimum L is safe because of the reverse drive. The NMOS width is set so that the two drain
* junctions cancel to under 1 pA at 125 C (about 20 pA each).
xm48 VC1 up_b src_up VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm49 VC1 dn_on src_dn VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends fd

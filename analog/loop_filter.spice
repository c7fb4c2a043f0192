* loop_filter: third-order passive loop filter with the VSET forcing ladder

* Each forcing gate is split: its NMOS half reaches the tap through a select device and the
* shared node bus_n, its PMOS half goes straight to the tap. With VSET = 0 the ladder falls to
* VSS and bus_n is held at VDDA, so every device on VC1 and VCTRL has its gate reversed by at
* least 0.5 V and only junction leakage is left, which the dummy PMOS junctions balance.

.subckt loop_filter VCP VC1 VCTRL VSET0 VSET1 VDDA VSS

* Multi-finger devices share their inner diffusion strips as the kit's symbols do, with the
* drain on the fewer strips.

* filter
* R1 20k and R3 18k at tt; w 1.41 keeps the width bias small
xr1 VCP VC1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
xr3 VCP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=76.8
* C1 32 pF as 16 units of 2.0 pF
xc1_0 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_1 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_2 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_3 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_4 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_5 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_6 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_7 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_8 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_9 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_10 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_11 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_12 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_13 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_14 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc1_15 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* 0.887 pF, plus 13 fF of resistor ends and wiring makes C2 0.9 pF
xc2 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=20.91 l=20.91
* C3 is the oscillator input and the top wire alone (0.198 pF at tt in the loop_filter bench)

* ladder
* on only while VSET is not zero; about 13 ohm at tt, and L 0.25 for low hot leakage when off
xsw lad8 any_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
* 8 segments of 150 ohm (two 300 ohm strips each), 1.5 mA at tt; taps at 3/8, 1/2 and 5/8
* give at most 300 ohm of source resistance
xrl1a lad1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl1b lad1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl2a lad2 lad1 VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl2b lad2 lad1 VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl3a tap_l lad2 VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl3b tap_l lad2 VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl4a tap_m tap_l VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl4b tap_m tap_l VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl5a tap_h tap_m VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl5b tap_h tap_m VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl6a lad6 tap_h VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl6b lad6 tap_h VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl7a lad7 lad6 VSS sky130_fd_pr__res_high_po w=5.73 l=4
xrl7b lad7 lad6 VSS sky130_fd_pr__res_high_po w=5.73 l=4
* top segment shortened by the switch resistance at tt
xrl8a lad8 lad7 VSS sky130_fd_pr__res_high_po w=5.73 l=3.55
xrl8b lad8 lad7 VSS sky130_fd_pr__res_high_po w=5.73 l=3.55

* NMOS halves
* lvt because the mid level leaves under 0.3 V of overdrive at ss and -40 C
xsel_l tap_l en_l bus_n VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel_m tap_m en_m bus_n VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* the high level is carried by the PMOS halves; this one only completes the gate
xsel_h tap_h en_h bus_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak keeper, so that bus_n rises slowly after the forcing devices are off
xkeep bus_n any VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 40 ohm at the low level, 240 ohm at mid in ss at -40 C
xn_c1 bus_n any VC1 VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
xn_ct bus_n any VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PMOS halves
* lvt at L 0.35 for the high level at ss and -40 C (about 260 ohm for xp_c1_h)
xp_c1_l tap_l en_l_b VC1 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_c1_m tap_m en_m_b VC1 VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xp_c1_h tap_h en_h_b VC1 VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xp_ct_l tap_l en_l_b VCTRL VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ct_m tap_m en_m_b VCTRL VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ct_h tap_h en_h_b VCTRL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leakage balance
* Off PMOS with source and drain on the node: their p+ junctions return the n+ junction
* current of the NMOS halves (about 1 nA at 125 C), sized for a net of about 1 pA.
xdum_c1 VC1 VDDA VC1 VDDA sky130_fd_pr__pfet_01v8 w=42.15 l=0.15 nf=8 ad=6.1117 as=7.6397 pd=44.47 ps=55.5875
xdum_ct VCTRL VDDA VCTRL VDDA sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98

* decode
* PMOS at L 0.25 keep the hot leakage of the idle decode near 10 nA
* NMOS at L 0.18, not 0.15: when cold, the 0.15 bin of nfet_01v8 stalls Newton in the stacked
* gates, whose on devices carry no current, and every DC point fell back to gmin stepping.
xi0p v0_b VSET0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n v0_b VSET0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p v1_b VSET1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n v1_b VSET1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enables: en_X for the select devices, en_X_b for the PMOS halves
* inverter delay table, ss, wn 1 um into 50 fF: 0.24 ns, so about 0.5 ns into the select gates
xnlpa en_l_b VSET0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlpb en_l_b v1_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlna en_l_b VSET0 l_x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlnb l_x v1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmpa en_m_b v0_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmpb en_m_b VSET1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmna en_m_b v0_b m_x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmnb m_x VSET1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 52 um of PMOS gate (about 0.2 pF)
xnhpa en_h_b VSET0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhpb en_h_b VSET1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhna en_h_b VSET0 h_x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhnb h_x VSET1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xilp en_l en_l_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiln en_l en_l_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
ximp en_m en_m_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
ximn en_m en_m_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xihp en_h en_h_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xihn en_h en_h_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ladder enable: the series PMOS of the NOR make any_b rise slowly, so the ladder and the NMOS
* halves let go after the PMOS halves on a return to VSET = 0
xnopa nor_x VSET0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnopb any_b VSET1 nor_x VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnona any_b VSET0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnonb any_b VSET1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiap any any_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xian any any_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends loop_filter

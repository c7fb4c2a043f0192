* bias: cascoded mirrors from IREF and the binary converter DACs for pd and fd

.subckt bias IREF EN ICP0 ICP1 ICP2 ICP3 ICP4 IPD IFD VDDA VSS

* enable
* L 0.5 on all the static logic: a 0.15 um PMOS leaks about 5 nA at 125 C
xen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* With EN low the pin pull-down sinks the external IREF, so every mirror gate sits at VSS.
xoff_ref IREF enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_mir MIR enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference branch
* about 14 kOhm, so 20 uA drops 0.28 V and the mirrors run at VDS near 0.27 V
xr_cas IREF MIR VSS sky130_fd_pr__res_high_po w=0.35 l=13
* cascodes are L 0.5 at the unit density: VGS 0.66 V, gm/ID 18 (nfet table, L 0.5, tt)
* They are fingers of the unit's 1.5 um, so each is drawn over its mirror at the row's height.
xc_ref MIR IREF dref VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10 ad=2.175 as=2.61 pd=17.9 ps=21.48
* units are W 1.5 L 2 at 2 uA: VGS 0.70 V, gm/ID 13 (nfet table, L 2, tt)
* Every ratio is a count (m) of identical units, because one wide device copies a narrow one about 20% off.
xm_ref0 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref1 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref2 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref3 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref4 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref5 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref6 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref7 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref8 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ref9 dref MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* IPD unit, always on
xc_pu IPD IREF dpu VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_pu dpu MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* IPD bit 0
xc_p0 IPD cg0 dp0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_p0 dp0 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* IPD bit 1
xc_p1 IPD cg1 dp1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xm_p1 dp1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2

* IPD bit 2
xc_p2 IPD cg2 dp2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xm_p2 dp2 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4

* IPD bit 3
xc_p3 IPD cg3 dp3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
xm_p3 dp3 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8

* IPD bit 4
xc_p4 IPD cg4 dp4 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
xm_p4 dp4 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16

* IFD pair, always on
xc_fu IFD IREF dfu VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xm_fu dfu MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2

* IFD bit 0
xc_f0 IFD cg0 df0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xm_f0 df0 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2

* IFD bit 1
xc_f1 IFD cg1 df1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xm_f1 df1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4

* IFD bit 2
xc_f2 IFD cg2 df2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
xm_f2 df2 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8

* IFD bit 3
xc_f3 IFD cg3 df3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
xm_f3 df3 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16

* IFD bit 4
xc_f4 IFD cg4 df4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=32 ad=6.96 as=7.395 pd=57.28 ps=60.86
xm_f4 df4 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=32 mult=32

* cascode gate switches
* The NMOS of each transmission gate is lvt: its source sits at IREF, about 1.03 V, so at ss
* and -40 C a standard NMOS has 0.68 V of VGS against a threshold near it, the PMOS alone
* finished charging the cascode gate, and the DAC took 730 ns to settle.
xinv0_n icpb0 ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_p icpb0 ICP0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtg0_n cg0 ICP0 IREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_p cg0 icpb0 IREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff0 cg0 icpb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_n icpb1 ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p icpb1 ICP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtg1_n cg1 ICP1 IREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_p cg1 icpb1 IREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff1 cg1 icpb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_n icpb2 ICP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p icpb2 ICP2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtg2_n cg2 ICP2 IREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_p cg2 icpb2 IREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff2 cg2 icpb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_n icpb3 ICP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p icpb3 ICP3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtg3_n cg3 ICP3 IREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg3_p cg3 icpb3 IREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff3 cg3 icpb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_n icpb4 ICP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p icpb4 ICP4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtg4_n cg4 ICP4 IREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg4_p cg4 icpb4 IREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff4 cg4 icpb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias

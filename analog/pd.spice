* pd: AND-type phase detector with its steered, cascoded converter

.subckt pd I Q REFL LOOP_EN IPD VCP VDDA VDDD VSS

* Q gated by LOOP_EN
xgq1 qe_b Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq2 qe_b LOOP_EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq3 qe_b Q gq_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq4 gq_x LOOP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq5 qe qe_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq6 qe qe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* UP = I and Q, active low
* I sets the stop edge through xup1 alone, Q the start edge through the NMOS stack
xup1 up_b I VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2 up_b qe VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup3 up_b qe up_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup4 up_x I VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup5 up up_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup6 up up_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DN = Q and not REFL, active high
* REFL sets the stop edge through xdn3 alone, matching xup1
xdn1 dn_x qe_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 dn REFL dn_x VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn3 dn REFL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn4 dn qe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn5 dn_b dn VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn6 dn_b dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Multi-finger devices share their inner diffusion strips as the kit's symbols do, with the
* drain on the fewer strips.

* PMOS mirror: reference at IPD, UP source, copy to the NMOS side
* main devices at 4 um for matching and output resistance; the short cascodes sit about 0.25 V
* lower in |Vgs|, which holds the main devices in saturation with the gates tied
xpr1 pr_s IPD VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpr2 pr_c VSS pr_s VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr3 IPD IPD pr_c VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpu1 pu_s IPD VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpu2 pu_c up_b pu_s VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu3 VCP IPD pu_c VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* dump path keeps pu_s at its operating point while UP is off
xpu4 pu_d up pu_s VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu5 VSS IPD pu_d VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpc1 pc_s IPD VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpc2 pc_c VSS pc_s VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc3 nc IPD pc_c VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* NMOS mirror: diode from the copy, DN sink
* LVT cascodes sit about 0.15 V below the long main devices, as on the PMOS side
xnr1 nr_s ng VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnr2 nr_c VDDA nr_s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3 ng nc nr_c VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xrn nc ng VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
xnd1 nd_s ng VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnd2 nd_c dn nd_s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3 VCP nc nd_c VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* dump path keeps nd_s at its operating point while DN is off
xnd4 nd_d dn_b nd_s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd5 VDDA nc nd_d VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

.ends pd

* stage, extracted by Magic, cut short (hand-written test input for esparl.merge)
.subckt stage IN OUT EN VDDA VSS
X0 OUT IN vn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.6 ps=4.6 w=2 l=0.15
X1 OUT b1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 vn IN OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X3 OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt ad=1.36 pd=8.68 as=0.68 ps=4.34 w=4 l=0.35
X4 OUT IN vn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=

* stage, extracted by Magic (hand-written test input for esparl.merge)
.subckt stage IN OUT EN VDDA VSS
X0 OUT IN vn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.6 ps=4.6 w=2 l=0.15
X1 OUT b1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 vn IN OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X3 OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt ad=1.36 pd=8.68 as=0.68 ps=4.34 w=4 l=0.35
X4 OUT IN vn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=0 ps=0 w=2 l=0.15
X5 VDDA IN OUT VDDA sky130_fd_pr__pfet_01v8_lvt ad=0.68 pd=4.34 as=0.68 ps=4.34 w=4 l=0.35
X6 b1 EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 OUT b1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 b1 EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 b1 EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X10 vn rs VSS sky130_fd_pr__res_high_po_0p69 l=4
X11 rs EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 OUT VSS 2.5e-15
Cw1 IN OUT 1.2e-15
Cw2 VSS b1 8e-16
Cw3 VSS vn 1.5e-15
.ends stage

* vco cut down to one stage and its mirrors (hand-written test input for the noise bench)
.subckt vco VCTRL EN BAND0 BAND1 BAND2 BAND3 OUT VDDA VSS
X10 pb VCTRL sd VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8
X11 nb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
X25 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
X2 VDDA pb vp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 m=8 mult=8
X43 vp1 r3 r1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=2 mult=2
X53 vn1 r3 r1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=2 mult=2
X9 vn1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.3 m=8 mult=8
X60 r2 r1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X61 r3 r2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X45 OUT r1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.03 l=0.15
.ends vco

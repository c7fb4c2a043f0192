* out_buffer: tapered inverter chain from the oscillator to CLKOUT

* Three stages with a taper of about 3.5 take the ring's 2 fF tap to 100 fF. CLKOUT is
* the inverse of the oscillator output, which no user of a free-running clock can see.

.subckt out_buffer IN CLKOUT VDDD VSS

* first stage
* small to keep the load on the ring node low
* The PMOS of stages 1 and 3 carry every rising edge of CLKOUT. At 2:1 to their NMOS the duty fell
* to 46% at ss and -40 C, so they are about 2.2 times the NMOS, which centres the duty between ss
* cold (48%) and ss hot (52.5%).
xm1 s1 IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xm2 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
xm3 s2 s1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage
* two fingers each; drives 100 fF with a 20 to 80% rise of about 80 ps at tt
xm5 CLKOUT s2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=2 ad=3.132 as=3.132 pd=22.76 ps=22.76
xm6 CLKOUT s2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* wire loads
cw_s1 s1 VSS 0.5f
cw_s2 s2 VSS 1f
.ends out_buffer

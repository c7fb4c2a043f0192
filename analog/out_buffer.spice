* out_buffer: tapered inverter chain from the oscillator to CLKOUT

* Four stages, so CLKOUT follows the oscillator output. Each stage's rise and fall delays
* drift apart with corner and temperature: the inverter table's 1/2 um stage at fan-out 4 gives
* tplh/tphl 107.7/80.0 ps at tt, 119.7/118.4 at ss and 95.3/56.7 at ff. A rising CLKOUT edge
* goes through the NMOS of stages 1 and 3 and the PMOS of stages 2 and 4, a falling one through
* the others, so in an even chain those drifts cancel in pairs. The three-stage chain kept
* about 4 points of duty spread over the corners, most of it with temperature.

.subckt out_buffer IN CLKOUT VDDD VSS

* first stage
* IN comes from the squaring inverter with edges of 110 to 150 ps, so this stage's threshold
* counts as much as its drive. Near VDD/2 (VGS 0.9 V, 0.85 V at ss) the gm/ID tables give NMOS
* against PMOS 46/8.8 uA/um at tt, 26/12 at ss and 82/6.6 at ff, so its threshold moves with
* process more than any later stage's. 1.27/0.70 um (about 2 fF on the oscillator output) sets
* that move against the rest of the chain.
xm1 s1 IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xm2 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* second stage
* about the size of the first, so s1 keeps sharp edges (40 ps at tt) and this stage's
* threshold hardly counts; PMOS 2.7 times the NMOS
xm3 s2 s1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4 s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7

* third stage
* fan-out of about 4 into the output stage
xm5 s3 s2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xm6 s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34

* output stage, two fingers each
* The PMOS sets the rise time: the table's 2/4 um inverter rises in 180 ps (10 to 90%, tt)
* into 50 fF, so 10.8 um into 100 fF and its own junctions gives about 80 ps from 20 to 80%.
* The NMOS at 7.87 um falls faster than the PMOS rises. That skew balances what the first
* three stages leave and holds CLKOUT within 1.1 points of a 50% input at every corner and
* crossing, driven by the lvt squaring inverter (within 0.51 with the older, equal-edged one).
* NMOS widths of 3 to 5 um are avoided, as that model bin fails its parameter check at ss.
xm7 CLKOUT s3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76
xm8 CLKOUT s3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.87 l=0.15 nf=2 ad=1.1411 as=2.2823 pd=8.45 ps=16.9

* wire loads
cw_s1 s1 VSS 0.5f
cw_s2 s2 VSS 1f
cw_s3 s3 VSS 1f
.ends out_buffer

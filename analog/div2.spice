* div2: TSPC divide-by-2 with complementary outputs OUT and OUTB

.subckt div2 CLK OUT OUTB VDDD VSS

* first stage, p-latch on CLK low
* state is both the flop's inverted output and its D input
* 1.5 um keeps the load on state low; 2 um gave no faster divider at ss
xm1 p1 state VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2 x CLK p1 VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3 x state VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, precharged on CLK low
xm4 y CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um like the precharge device; a 2 um stack failed at 3.5 GHz at ss
xm5 y x n2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6 n2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* third stage, evaluates on CLK high
* state rises two stages after CLK but falls after one, so the pull-up is 3x the stacked
* pull-down to bring the two delays within 10 ps at tt (OUT duty 50%)
xm7 state y VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 state y n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 n3 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* splitter, inverting path
* PMOS 3x NMOS: the gm/ID table gives 452 against 150 uA/um at VGS 1.8 V, L 0.15, tt
xm10 k state VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm11 k state VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* splitter, non-inverting path
* always-on transmission gate, same widths as the inverter so its delay matches
xm12 m VSS state VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm13 m VDDD state VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled keeper
* Through the transmission gate it also holds state while the third stage floats on CLK low,
* and it pulls the crossings of the two paths together. Minimum devices, about a third of
* the splitter drive, so state can still flip it.
xm14 k m VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 k m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 m k VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm17 m k VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers
* table point wn 1 um into 10 fF (div345 input and wire): 92/71 ps at tt, 102/106 ps at ss
xm18 OUTB k VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm19 OUTB k VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20 OUT m VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm21 OUT m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* floorplan of about 10 x 8 um, three stages in a row and the splitter beside them
cw_clk CLK VSS 1.5f
cw_x x VSS 0.6f
cw_y y VSS 0.6f
cw_state state VSS 1.5f
cw_k k VSS 1f
cw_m m VSS 1f
.ends div2

* qdiv2: TSPC master-slave quadrature divide-by-2 (I, IB, Q, QB at half the CLK rate)

.subckt qdiv2 CLK I IB Q QB VDDD VSS

* local clocks
* Both latches are the same N-type latch, each on its own clock phase, so I and Q come
* through identical paths and only the rises of clk_slave and clk_master set their
* spacing. The pass gate stands in for an inverter delay to line those rises up.
* The phases overlap by about 25 ps at tt. A race needs a whole latch delay (over 100 ps),
* so no non-overlap is built.
* n widened from 0.42 until clk_slave rises with clk_master at tt, ss and ff
xclk1n clk_inv CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xclk1p clk_inv CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum pass gate
xclk2n clk_pass VDDD CLK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk2p clk_pass VSS CLK VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* each phase drives two clocked gates and wire, about 4 fF
* (the inverter delay table gives 70/54 ps for 1.0/2.0 into 5 fF at tt)
xclk3n clk_slave clk_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk3p clk_slave clk_inv VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk4n clk_master clk_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk4p clk_master clk_pass VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master latch, open while clk_master is high
* 0.6 stacks under a 1.0 pull-up, near minimum to keep the clock load small
xm1 master_x slave VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 master_x clk_master master_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm3 master_n1 slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* stage 2, whose two-stage rise comes about 55 ps after its one-stage fall at tt
xm4 master master_x VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 master clk_master master_n2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm6 master_n2 master_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* slave latch, open while clk_slave is high, same sizes
xs1 slave_x master_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 slave_x clk_slave slave_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs3 slave_n1 master_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs4 slave slave_x VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 slave clk_slave slave_n2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs6 slave_n2 slave_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ring inversion
* 0.42/1 loads master like the master's own input loads slave (1.42 against 1.6 um of gate)
xfbn master_b master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfbp master_b master VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* I and IB from slave
* Same splitter as for Q and QB. A keeper pair across the outputs pulls them together.
* It must never sit across slave_inv and slave_pass, since the pass gate would let it
* drive the floating latch output during hold.
* minimum inverter and pass gate, the output drivers set the edges
xsi1n slave_inv slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi1p slave_inv slave VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2n slave_pass VDDD slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi2p slave_pass VSS slave VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* I into pd and wire, about 6 fF (70 to 92 ps rising for 1.0/2.0 into 5 to 10 fF at tt)
xin I slave_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip I slave_inv VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* IB into fd and wire, about 4 fF. n is widened to 1.1 so IB falls with I's rise at ss and -40 C
xibn IB slave_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xibp IB slave_pass VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* keepers at minimum width, under half of either driver
xik1n I IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xik1p I IB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xik2n IB I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xik2p IB I VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Q and QB from master, same splitter
xmi1n master_inv master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p master_inv master VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n master_pass VDDD master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p master_pass VSS master VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Q into pd, fd, ref_buffer and wire, about 10 fF, so 1.4 times I's driver for 1.5 times the load
xqn Q master_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xqp Q master_inv VDDD VDDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* QB has only its stub; 0.55/1 aligns it with Q
xqbn QB master_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xqbp QB master_pass VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqk1n Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqk1p Q QB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqk2n QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqk2p QB Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* The block is planned at about 12 by 8 um with the clocks down the middle.
cw_clk CLK VSS 1f
cw_clk_inv clk_inv VSS 0.5f
cw_clk_pass clk_pass VSS 0.5f
cw_clk_slave clk_slave VSS 1.5f
cw_clk_master clk_master VSS 1.5f
cw_master_x master_x VSS 0.5f
cw_slave_x slave_x VSS 0.5f
cw_master master VSS 1f
cw_slave slave VSS 1f
cw_master_b master_b VSS 1f
cw_slave_inv slave_inv VSS 0.5f
cw_slave_pass slave_pass VSS 0.5f
cw_master_inv master_inv VSS 0.5f
cw_master_pass master_pass VSS 0.5f

.ends qdiv2

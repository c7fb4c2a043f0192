* loop_filter, behavioural: ideal R and C, VSET forces VC1 and VCTRL through 1 kOhm
.subckt loop_filter VCP VC1 VCTRL VSET0 VSET1 VDDA VSS
r1 VCP VC1 20k
c1 VC1 VSS 32p
c2 VCP VSS 0.9p
r3 VCP VCTRL 18k
c3 VCTRL VSS 0.2p
bset1 VC1 VSS i=(u(v(VSET0,VSS)-0.5*{vdd})+u(v(VSET1,VSS)-0.5*{vdd})-u(v(VSET0,VSS)-0.5*{vdd})*u(v(VSET1,VSS)-0.5*{vdd}))*(v(VC1,VSS)-{vdd}*(0.25+0.125*(u(v(VSET0,VSS)-0.5*{vdd})+2*u(v(VSET1,VSS)-0.5*{vdd}))))/1k
bset2 VCTRL VSS i=(u(v(VSET0,VSS)-0.5*{vdd})+u(v(VSET1,VSS)-0.5*{vdd})-u(v(VSET0,VSS)-0.5*{vdd})*u(v(VSET1,VSS)-0.5*{vdd}))*(v(VCTRL,VSS)-{vdd}*(0.25+0.125*(u(v(VSET0,VSS)-0.5*{vdd})+2*u(v(VSET1,VSS)-0.5*{vdd}))))/1k
.ends loop_filter

* bias, behavioural: ideal DAC sinks of Icp and 2 Icp
.subckt bias IREF EN ICP0 ICP1 ICP2 ICP3 ICP4 IPD IFD VDDA VSS
riref IREF VSS 40k
bipd IPD VSS i=u(v(EN,VSS)-0.5*{vdd})*{iref_ua}*1e-7*(1+u(v(ICP0,VSS)-0.5*{vdd})+2*u(v(ICP1,VSS)-0.5*{vdd})+4*u(v(ICP2,VSS)-0.5*{vdd})+8*u(v(ICP3,VSS)-0.5*{vdd})+16*u(v(ICP4,VSS)-0.5*{vdd}))
bifd IFD VSS i=2*u(v(EN,VSS)-0.5*{vdd})*{iref_ua}*1e-7*(1+u(v(ICP0,VSS)-0.5*{vdd})+2*u(v(ICP1,VSS)-0.5*{vdd})+4*u(v(ICP2,VSS)-0.5*{vdd})+8*u(v(ICP3,VSS)-0.5*{vdd})+16*u(v(ICP4,VSS)-0.5*{vdd}))
.ends bias

* esparl_pll: top level of the Esparl clock multiplier
* The leaf subcircuits come from the netlist that the bench is given; none is included here.

.subckt esparl_pll VDDA VDDD VSS REF IREF EN BAND0 BAND1 BAND2 BAND3
+ ICP0 ICP1 ICP2 ICP3 ICP4 NSEL0 NSEL1 VSET0 VSET1 LOOP_EN
+ CLKOUT REFCLK DIVCLK PHOK

* bias and converter currents
xbias IREF EN ICP0 ICP1 ICP2 ICP3 ICP4 IPD IFD VDDA VSS bias

* reference
xref REF Q REFI REFL REFCLK VDDD VSS ref_buffer

* detectors into the filter
xpd I Q REFL LOOP_EN IPD VCP VDDA VDDD VSS pd
xfd REFI IB Q LOOP_EN IFD PHOK VC1 VDDA VDDD VSS fd
xlf VCP VC1 VCTRL VSET0 VSET1 VDDA VSS loop_filter

* oscillator and output
xvco VCTRL EN BAND0 BAND1 BAND2 BAND3 VCO VDDA VSS vco
xout VCO CLKOUT VDDD VSS out_buffer

* feedback dividers
xdiv2 VCO CK2 CK2B VDDD VSS div2
xdiv345 CK2 CK2B NSEL0 NSEL1 DIVCLK VDDD VSS div345
xqdiv DIVCLK I IB Q QB VDDD VSS qdiv2

* wire loads between blocks
cw_ipd IPD VSS 5f
cw_ifd IFD VSS 5f
cw_refi REFI VSS 4f
cw_refl REFL VSS 3f
cw_vcp VCP VSS 4f
cw_vc1 VC1 VSS 4f
cw_vctrl VCTRL VSS 6f
cw_vco VCO VSS 4f
cw_ck2 CK2 VSS 3f
cw_ck2b CK2B VSS 3f
cw_divclk DIVCLK VSS 6f
cw_i I VSS 4f
cw_ib IB VSS 3f
cw_q Q VSS 5f
cw_phok PHOK VSS 3f
.ends esparl_pll

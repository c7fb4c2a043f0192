* pd, behavioural: UP = I and Q, DN = Q and not REFL, ideal matched currents
.subckt pd I Q REFL LOOP_EN IPD VCP VDDA VDDD VSS
vsense VDDA IPD 0.9
ain [I Q REFL LOOP_EN] [i_d q_d refl_d en_d] beh_adc
arefln refl_d refl_n beh_inv
aup [i_d q_d] up_d beh_and
adn [q_d refl_n] dn_d beh_and
aout [up_d dn_d en_d] [up dn en] beh_dac
bcp VDDA VCP i=i(vsense)*v(en,VSS)/{vdd}*(v(up,VSS)-v(dn,VSS))/{vdd}
.ends pd

* fd, behavioural: tri-state PFD on REFI and IB, PHOK samples Q, current gated by PHOK low
.subckt fd REFI IB Q LOOP_EN IFD PHOK VC1 VDDA VDDD VSS
vsense VDDA IFD 0.9
ain [REFI IB Q LOOP_EN] [ref_d ib_d q_d en_d] beh_adc
ahigh high beh_high
aup high ref_d NULL rst up_d up_n beh_dff
adn high ib_d NULL rst dn_d dn_n beh_dff
aboth [up_d dn_d] both beh_and
arst both rst beh_delay
aphok q_d ref_d NULL NULL phok_d phok_n beh_dff
aout [up_d dn_d phok_n en_d phok_d] [up dn gate en PHOK] beh_dac
bfd VDDA VC1 i=i(vsense)*v(gate,VSS)/{vdd}*v(en,VSS)/{vdd}*(v(up,VSS)-v(dn,VSS))/{vdd}
.ends fd

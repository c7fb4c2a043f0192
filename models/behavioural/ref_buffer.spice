* ref_buffer, behavioural: REFI copies REF, REFL set by REF rising and cleared by Q falling
.subckt ref_buffer REF Q REFI REFL REFCLK VDDD VSS
aref [REF Q] [ref_d q_d] beh_adc
ahigh high beh_high
aqn q_d q_n beh_inv
aqd q_d q_late beh_delay
aclr [q_n q_late] clr beh_and
aff high ref_d NULL clr refl_d refl_n beh_dff
aout [ref_d refl_d ref_d] [REFI REFL REFCLK] beh_dac
.ends ref_buffer

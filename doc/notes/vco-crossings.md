# vco: crossings of the corner ranges

The range rows are read over the span of the forced VSET levels, in the `tuning` bench, at the corners and at the four crossings (slow and cold, fast and hot at low supply, and passives against transistors both ways). The results are in the crossing runs of the oscillator blocks. Every range row holds at every crossing, with the bottom band edge at most 0.534 GHz (ff, 125 C, 1.71 V) and the smallest overlap 27.7% (ss, -40 C).

One result is left open. At ss and -40 C band 0 gains 12.2% less over the lowest third of the span than at its middle in the bench's four levels, and 15.2% less over the lowest fifth in a run with five levels, against the plan's 15%. Every other band stays within 6.4% there, within 11% at the other crossings and within 6.1% at the corners. We have not traced its cause and did not resize the ring for this case.

Earlier crossing runs over a fixed window of 0.6 to 1.2 V also showed 6.7 uA of lvt subthreshold leakage with EN low at ff and 125 C. The largest single path is 2.3 uA through the stage 2 starving PMOS. Standard-threshold starving devices would leak far less but change the ring's speed, and they were not tried.

# vco: crossings of the corner ranges

The blocks bench was run on the schematic (with wire loads and junction areas) at the two crossings that the specification's ranges allow, with the default control window of 0.6 to 1.2 V. No locked row fails at either.

| Case | range_low_ghz | range_high_ghz | Smallest overlap (%) | vco_kvco_spread_pct | vco_off_ua |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 0.224 | 1.72 | 35 | 12.4 | 0.00002 |
| ff, 125 C, 1.71 V | 0.568 | 1.88 | 58 | 14.1 | 6.7 |

Three results are worse than the corners and are left open.

- At ss and -40 C, bands 0 and 1 overlap by 35%, under the 40% that the plan aims for (the limit is 15%). Every other pair overlaps by 61% or more.
- At ff, 125 C and 1.71 V, the slowest band starts at 0.568 GHz. This meets the specification's 0.6 GHz, and the plan's 0.55 GHz applies to the ff corner (-40 C), where the bench gives 0.543 GHz.
- At ff and 125 C the supply current with EN low is 6.7 uA of lvt subthreshold leakage. The largest single path is 2.3 uA through the stage 2 starving PMOS. Standard-threshold starving devices would leak far less but change the ring's speed, and they were not tried.

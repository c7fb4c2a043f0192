# Crossing runs

Each block's own bench was run once outside CI at the two crossings that the
specification's ranges allow beyond the three signoff corners: slow process at -40 C
(1.71 V), and fast process at 125 C with the low supply (1.71 V). The runs used
`esparl.dev` with `--temp` and `--vdd` on the schematic with wire loads, one block at a
time, while the blocks were designed; the figures below are the final ones of those runs.
They are not part of CI.

| Block | Figure | ss, -40 C | ff, 125 C, 1.71 V | Outcome |
|---|---|---|---|---|
| bias | bias_icp_error_pct | -0.37 | -0.13 | met |
| bias | bias_loaded_error_pct | -1.85 | -0.41 | met; IPD sits at 0.21 V at top code when cold |
| bias | bias_off_na | 0.04 | 5.7 | over "a few nA" when hot, listed as pending |
| ref_buffer | ref_skew_ps (30, 50, 70% duty) | 6.4 | 14.3 | met (20 ps) |
| ref_buffer | ref_clear_ok | 1 | 1 | met |
| vco | range_low_ghz / range_high_ghz | 0.224 / 1.721 | 0.568 / 1.877 | met |
| vco | smallest overlap_pct | 35.3 | 58.0 | met (15); under the plan's 40 when cold |
| vco | vco_kvco_spread_pct | 12.4 | 14.1 | met (15) |
| out_buffer | out_duty_pct | 46.2 | 50.0 | 46.2% when cold, below the stretch 47%; bench driver included |
| div2 | div2_fmax_ghz | 2.5 | 4.0 | met |
| div345 | div345_duty_pct (3, 4, 5) | 50.52, 50.43, 50.29 | 49.53, 50.09, 49.71 | met |
| div345 | div345_fmax_ghz | 1.38 | 2.12 | met |
| qdiv2 | qdiv2_quad_error_ps | 1.2 | 4.2 | met |
| pd | vctrl_low_v / vctrl_high_v | 0.25 / 1.405 | 0.355 / 1.32 | met |
| pd | pd_mismatch_pct | 0.82 | 0.66 | met (1) |
| pd | pd_lockpoint_shift_ps (30%, 70%) | 1347, 34 | 2, 5 | fails at 30% duty when cold, listed as pending |
| fd | fd_sign | 1 | 1 | met |
| fd | fd_leak_pa | 0.0014 | 2.4 | met (10) |
| loop_filter | lf_settle_ns | 135.6 | 80.3 | met (160) |
| loop_filter | lf_leak_pa | 0.02 | 238 | 238 pA at 1.2 V when hot, listed as pending |

The ref_buffer figures were taken again after its bench loads were set to the estimated
next stages (8 fF on REFI, 7 fF on REFL); with 8 and 5 fF the cold skew had read 19.4 ps.

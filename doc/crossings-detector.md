# Crossing runs of the detectors, converters, bias and reference buffer

Each block's own bench was run once outside CI at four crossings that the specification's ranges allow beyond the three signoff corners. Slow and cold is ss at -40 C (1.71 V, IREF 18 uA), and fast and hot is ff at 125 C with the low supply (1.71 V, IREF 22 uA), both set up with `esparl.dev` and `--temp` and `--vdd`. For passives against transistors we wrote the dev header by hand, as `esparl.dev` does, with the corner's own transistors, temperature and supply but the opposite resistor and capacitor corner: ss transistors with low R and C, and ff transistors with high R and C. Every figure is from the schematic with wire loads and junction areas, from the benches as they stand after the changes of this round (real bias block feeding the converters, real pd and fd inputs on ref_buffer, charge runs at `reltol=1e-4`).

## pd

Mid code (11) for the lock point and ripple, the bias block feeding IPD in the transients.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| vctrl_low_v / vctrl_high_v | 0.25 / 1.405 | 0.355 / 1.32 | 0.34 / 1.32 | 0.265 / 1.59 | met |
| pd_mismatch_pct | 0.82 | 0.66 | 0.67 | 0.44 | met (1) |
| pd_gain_ratio | 0.995 | 0.998 | 0.995 | 0.998 | met |
| pd_lockpoint_ps | -36 | 10 | -63 | 14 | within the plan's 100 ps for stop paths and converter mismatch together |
| pd_lockpoint_shift_ps (30%, 70%) | -2.9, -1.6 | -1.9, -2.1 | -1.3, -1.8 | -1.9, -2.9 | met; the 1347 ps seen before was the transient's tolerance (note on the cold duty case) |
| pd_mirror_settle_ns (codes 0, 4, 11, 16, 31) | 394, 102, 175, 394, 214 | 443, 134, 69, 91, 66 | 523, 152, 81, 105, 70 | 335, 105, 62, 73, 60 | over the 160 ns release at low codes, and at codes 11 to 31 when cold (note on mirror settling) |
| pd_ripple_uv | 793 | 2216 | 1812 | 1015 | no bound of its own; the spur row reads it at the signoff corners |

The ripple at ss and -40 C first read 7269 uV, with VCTRL jumping by 30 mV from one cycle to the next. That too was the transient's tolerance, and the ripple run now uses `reltol=1e-4` like the charge runs.

## bias

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| bias_icp_error_pct | -0.37 | -0.13 | -0.82 | -0.13 | met |
| bias_fd_ratio_error_pct | 0.19 | 0.12 | 0.43 | 0.09 | met |
| bias_loaded_error_pct | -1.85 | -0.41 | -0.35 | -0.17 | met; IPD sits at 0.21 V at top code when cold |
| bias_off_na | 0.04 | 5.72 | 4.14 | 0.05 | 5.7 nA (10 nW) when hot, left as it is (note on the off current) |
| bias_power_mw | 0.031 | 0.038 | 0.031 | 0.042 | met (0.2) |

## fd

ICP code 7, the bias block feeding IFD.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| fd_sign | 1 | 1 | 1 | 1 | met |
| fd_lead_charge_fc / fd_lag_charge_fc | 213 / -203 | 271 / -273 | 223 / -230 | 266 / -251 | met |
| fd_charge_error_pct | 11.8 | 3.8 | 3.3 | 10.9 | met (30) |
| fd_locked_charge_fc | 0.005 | 0.003 | 0.004 | 0.003 | met |
| fd_phok_ok | 1 | 1 | 1 | 1 | met |
| fd_leak_pa | 0.0014 | 2.4 | 0.39 | 0.016 | met (10) |

## ref_buffer

REFI into the fd and REFL into the pd, both with their converters off, plus the top's wires. These runs still had the bias block feeding the loads' converters. The bench now ties IPD and IFD to the loads' supply instead, which gives the same figures to the last digit at tt in 60% of the time.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| ref_skew_ps (30, 50, 70% duty) | 9.1, 9.1, 9.1 | 7.4, 7.4, 7.4 | 9.6, 9.6, 9.6 | 6.4, 6.4, 6.4 | met (20) |
| ref_clear_ok | 1 | 1 | 1 | 1 | met |
| ref_refclk_delay_ps | 288 | 216 | 293 | 177 | met |

## qdiv2

Loaded by the pd, fd and ref_buffer with the bias block feeding the converters at code 1.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| qdiv2_quad_error_ps | 1.2 | 4.2 | 16.5 | 7.6 | met |
| qdiv2_complement_skew_ps | 12.2 | 2.0 | 9.4 | 8.8 | met |
| qdiv2_duty_pct (I, Q) | 49.65, 49.66 | 49.86, 49.87 | 49.79, 49.76 | 49.76, 49.81 | met |
| qdiv2_fmin_mhz / qdiv2_fmax_mhz | 10 / 800 | 10 / 800 | 10 / 800 | 10 / 800 | met; both ends of the list tried |

qdiv2 holds no resistor or kit capacitor, so the passives crossings change only its loads and read as the plain corners do.

# Sizing tables

These tables are the starting point for every hand-sized device in `analog/`. Each CSV holds all three corners (tt at 27 C and 1.8 V, ss at 125 C and 1.71 V, ff at -40 C and 1.89 V), so filter on the `corner` column first.

## gm/ID

`gm_id_nfet_01v8.csv` and `gm_id_pfet_01v8.csv` come from a DC sweep of a 5 um wide device at L = 0.15, 0.3, 0.5, 1 and 2 um, with VDS at half the supply and the bulk tied to the source. For a PMOS, `vgs_v` and `vth_v` are magnitudes (VSG and |Vth|). The current density `id_per_w_ua_um` scales with width, so a device is sized by picking the gm/ID (or the overdrive) first and then dividing the wanted current by the density. For example, an NMOS at L = 1 um and 2 uA near gm/ID = 14 sits at VGS = 0.7 V and about 2 uA/um at tt, so W = 1 um.

gm and gds are numerical derivatives of the terminal current, so they include the series resistance of the source and drain. `gm_gds` is the intrinsic gain, `vth_v` is the model's threshold at that bias, and `ft_ghz` is gm over 2 pi times the gate capacitance (intrinsic plus both overlaps).

## Inverter delay

`inverter_delay.csv` gives an inverter with PMOS twice the NMOS width and L = 0.15 um, at NMOS widths of 0.42, 1 and 2 um. Its input is driven by an inverter of the same size, and it drives either a fan-out of 1, 2, 4 or 8 copies of itself (`fanout`) or a plain capacitor (`load_ff`). Delays are taken at half the supply, and `rise_ps` and `fall_ps` are 10 to 90% transition times of the output.

## Regenerating

    python3 scripts/sizing_tables.py

The script writes its decks under `build/sizing/` and takes about a minute of CPU on one core. `make tables` runs the same command.

# vco layout: the first drawing halved the top band

## Seen

The first drawing of the oscillator (one channel of twenty metal 3 rows shared by every net, the
three ring nodes on tracks about 40 um long, each inverter's gate and drain stubs side by side
across the channel, 0.44 um source and drain strips, single-finger inverters) passed drc and
lvs. On its extraction the ring nodes carried 34.6, 29.7 and 27.1 fF of wiring, 5.2 fF of it
between R1 and R2. `signoff sim signoff/esparl.toml tuning --corner ss` read band 0 at the VSET
high level at 0.737 GHz, against 1.535 GHz for the bare schematic of that time (ratio 0.48).

## Cause

Trials on the extracted netlist (ngspice, band 0 at 1.0689 V at ss; capacitors removed by
group): the devices alone, with no wiring, ran at 1.378 GHz, so the wide strips cost 10%;
removing every capacitor on the ring nodes gave 1.18 GHz, removing only the couplings between
ring nodes 0.89 GHz, and removing those of the bank's switch nodes 0.835 GHz. The coupling
between neighbouring ring nodes acts twice, since they swing in opposite senses.

## Fix

The second drawing: 0.34 um strips, two-finger inverters with one drain strip on the node, each
inverter's gate stub 2 um from its drain stub, and the ring nodes on rows three apart
(`doc/notes/vco-layout-channel.md`).

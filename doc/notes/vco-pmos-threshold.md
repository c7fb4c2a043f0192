# vco: ring did not starve with the standard PMOS

## Seen

The first netlist used sky130_fd_pr__pfet_01v8 at L = 0.3 um for the bias diode, the starving devices and the ring. At tt, band 0 ran at 0.31 GHz and moved by less than 5% over the control window. The operating point showed PB at 0.35 V, so the control NMOS sat in triode and the starving PMOS were fully on.

## Cause

At L = 0.3 um the standard pfet has a much higher threshold than at its minimum length. We measured Vsg at 1 uA/um of width:

| Device | L (um) | Vsg at tt (V) | Vsg at ss (V) |
|---|---|---|---|
| pfet_01v8 | 0.15 | 0.70 | 0.56 |
| pfet_01v8 | 0.30 | 0.96 | 0.81 |
| pfet_01v8_lvt | 0.35 | 0.38 | 0.33 |

With a diode near 1 V the drain of the control NMOS sits below its source at Vctrl = 1.2 V, and the 2 um diode at 100 uA dropped even more.

## Fix

Every PMOS in the bias path and the ring is pfet_01v8_lvt at its minimum L of 0.35 um. PB now sits near 1.1 V at tt and 0.96 V at ss with Vctrl = 1.2 V, which leaves the control NMOS about 0.35 V of drain headroom.

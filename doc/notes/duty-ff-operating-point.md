# Duty bench at ff: two seeds' operating point never converged

## Seen

The duty bench at ff did not finish within its 10 minutes in the clean-clone runs of 06b4de1,
fe176f8, 8bfa6be and d4e66f0. In the run of 8bfa6be every seed's chain run had finished but
those of seeds 4 and 8, whose logs ended at "Transient op started" after dynamic gmin, true gmin
and source stepping had all failed.

## Cause

The operating point, under the settings that signoff's runs load (its `.spiceinit`, with
`ngbehavior=hsa`). The same decks run without that file converged and finished in 2.6 and
2.7 s; with it, neither more iterations (`itl1=500`, 40 gmin and source steps) nor KLU left
out helped, and ngspice's pseudo-transient operating point ran past every time-out tried.

## Fix

The chain's runs set gmin to 1e-11 S (ngspice's default is 1e-12 S): seed 4 then converged
by dynamic gmin stepping and ran in 5 s. `tran ... uic`, which skips the operating point, also
ran, but would start every run from cold.

With the raised gmin, `signoff sim signoff/esparl.toml duty` read 49.45 to 50.77% at ff (all 8
seeds) and 49.013 to 50.677% at tt, against 49.0126 to 50.6767% at tt in the clean-clone run
of d4e66f0 at the default gmin.

* div345 stand-in with the real port order
.subckt div345 CLK CLKB NSEL0 NSEL1 DIVCLK VDDD VSS
r1 CLK VSS 1meg
.ends div345

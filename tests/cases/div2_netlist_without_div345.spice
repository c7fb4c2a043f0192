* leaf blocks for the div2 bench tests
.subckt div345_old CLK VSS
r1 CLK VSS 1meg
.ends div345_old

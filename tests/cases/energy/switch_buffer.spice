* Buffer of ideal switches for the energy checks: the output swings rail to rail through 10 kOhm,
* an inner 2 fF node charges from VDD on the rise only, and 1 MOhm leaks between the rails.
.subckt swbuf A X VDD VSS
sup VDD X A VSS on_high
sdown X VSS A VSS on_low
sinner VDD inner A VSS on_high
sdrain inner VSS A VSS on_low
cinner inner VSS 2f
rleak VDD VSS 1meg
.model on_high sw vt=0.6 vh=0 ron=10k roff=1e12
.model on_low sw vt=0.6 vh=0 ron=1e12 roff=10k
.ends

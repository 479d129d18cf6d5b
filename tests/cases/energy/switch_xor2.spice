* XOR2 of ideal switches for the energy-per-bit check of a combinational cell: 2 fF on each input and
* nothing inside, so the supply gives C V^2 for each rise of an input pin and of the load alone.
.subckt swxor A B X VDD VSS
ca A VSS 2f
cb B VSS 2f
supa VDD upa A VSS on_high
supab upa X B VSS on_low
supb VDD upb A VSS on_low
supbb upb X B VSS on_high
sdowna X downa A VSS on_high
sdownab downa VSS B VSS on_high
sdownb X downb A VSS on_low
sdownbb downb VSS B VSS on_low
.model on_high sw vt=0.6 vh=0 ron=1k roff=1e12
.model on_low sw vt=0.6 vh=0 ron=1e12 roff=1k
.ends

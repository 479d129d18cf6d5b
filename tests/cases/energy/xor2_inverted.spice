* Planted fault: the switch XOR2 under the library's name with its output inverted (an XNOR2)
.subckt npl_xor2_1 A B X VDD VSS
ca A VSS 2f
cb B VSS 2f
supa VDD upa A VSS on_high
supab upa X B VSS on_high
supb VDD upb A VSS on_low
supbb upb X B VSS on_low
sdowna X downa A VSS on_high
sdownab downa VSS B VSS on_low
sdownb X downb A VSS on_low
sdownbb downb VSS B VSS on_high
.model on_high sw vt=0.6 vh=0 ron=1k roff=1e12
.model on_low sw vt=0.6 vh=0 ron=1e12 roff=1k
.ends

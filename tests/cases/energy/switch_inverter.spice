* Inverter of ideal switches with no capacitance of its own, to drive the switch flip-flop's pins
.subckt swinv Y A VDD VSS
sup VDD Y A VSS on_low
sdown Y VSS A VSS on_high
.model on_high sw vt=0.6 vh=0 ron=1k roff=1e12
.model on_low sw vt=0.6 vh=0 ron=1e12 roff=1k
.ends

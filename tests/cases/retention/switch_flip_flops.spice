* Stand-ins that keep their bit far past the retention bench's bound: rising-edge flip-flops of ideal
* switches, whose storage nodes leak only through the switches' 1 Tohm off resistance (milliseconds)
.subckt npl_dff_c2mos_1 D CLK Q VDD VSS
xflop D CLK Q VDD VSS switch_flip_flop
.ends
.subckt npl_dff_tspc_1 D CLK Q VDD VSS
xflop D CLK Q VDD VSS switch_flip_flop
.ends
.subckt switch_flip_flop D CLK Q VDD VSS
smasterup VDD masterup D VSS on_high
smasterupclk masterup master CLK VSS on_low
smasterdownclk master masterdown CLK VSS on_low
smasterdown masterdown VSS D VSS on_low
cmaster master VSS 4f
sslaveup VDD slaveup master VSS on_high
sslaveupclk slaveup slave CLK VSS on_high
sslavedownclk slave slavedown CLK VSS on_high
sslavedown slavedown VSS master VSS on_low
cslave slave VSS 5f
squp VDD Q slave VSS on_high
sqdown Q VSS slave VSS on_low
.model on_high sw vt=0.66 vh=0 ron=1k roff=1e12
.model on_low sw vt=0.66 vh=0 ron=1e12 roff=1k
.ends

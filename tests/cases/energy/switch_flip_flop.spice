* Rising-edge flip-flop of ideal switches for the energy-per-bit check: the master node follows D while
* CLK is low, the slave follows the master while CLK is high, and Q follows the slave. Every node charges
* from VDD through switches alone, so the supply gives C V^2 for each rise of each capacitor.
.subckt swdff D CLK Q VDD VSS
cclk CLK VSS 3f
cd D VSS 2f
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
* The slave floats at the operating point, so a weak resistor starts it low; it leaks 12 pA when high.
rslave slave VSS 1e11
squp VDD Q slave VSS on_high
sqdown Q VSS slave VSS on_low
.model on_high sw vt=0.6 vh=0 ron=1k roff=1e12
.model on_low sw vt=0.6 vh=0 ron=1e12 roff=1k
.ends

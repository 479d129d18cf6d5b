* Stand-ins for the retention bench's failure path: flip-flops whose Q never leaves VSS
.subckt npl_dff_c2mos_1 D CLK Q VDD VSS
cd D VSS 1f
cclk CLK VSS 1f
rq Q VSS 1k
.ends
.subckt npl_dff_tspc_1 D CLK Q VDD VSS
cd D VSS 1f
cclk CLK VSS 1f
rq Q VSS 1k
.ends

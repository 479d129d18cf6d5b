* Stand-ins for the searches' failure paths: flip-flops whose Q never leaves VSS, and an XOR2 and a
* MUX2 that only load their inputs
.subckt npl_dff_tg_1 D CLK Q VDD VSS
cd D VSS 1f
cclk CLK VSS 1f
rq Q VSS 1k
.ends
.subckt npl_xor2_1 A B X VDD VSS
ca A VSS 1f
cb B VSS 1f
rx X VSS 1k
.ends
.subckt npl_mux2_1 A0 A1 S X VDD VSS
ca0 A0 VSS 1f
ca1 A1 VSS 1f
cs S VSS 1f
rx X VSS 1k
.ends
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

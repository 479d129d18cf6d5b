* Planted fault: an XOR2 under the library's name whose output is stuck at 0
.subckt npl_xor2_1 A B X VDD VSS
ca A VSS 2f
cb B VSS 2f
rstuck X VSS 1k
.ends

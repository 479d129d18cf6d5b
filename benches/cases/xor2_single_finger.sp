* npl_xor2_1 as 8 sites would hold it: NOR2 into AOI21, single fingers at the row's widest
* (PMOS 1.24 um, NMOS 0.96 um), with 1 fF of wire on X and 0.5 fF on n1 in place of extraction
.subckt npl_xor2_1 A B X VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.24u l=0.13u pre_layout=0 ad=0.42p as=0.42p pd=3.16u ps=3.16u
XMP2 n1 B p1 VDD sg13_lv_pmos w=1.24u l=0.13u pre_layout=0 ad=0.42p as=0.42p pd=3.16u ps=3.16u
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.96u l=0.13u pre_layout=0 ad=0.33p as=0.33p pd=2.60u ps=2.60u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.96u l=0.13u pre_layout=0 ad=0.33p as=0.33p pd=2.60u ps=2.60u
XMP3 p2 A VDD VDD sg13_lv_pmos w=1.24u l=0.13u pre_layout=0 ad=0.42p as=0.42p pd=3.16u ps=3.16u
XMP4 p2 B VDD VDD sg13_lv_pmos w=1.24u l=0.13u pre_layout=0 ad=0.42p as=0.42p pd=3.16u ps=3.16u
XMP5 X n1 p2 VDD sg13_lv_pmos w=1.24u l=0.13u pre_layout=0 ad=0.42p as=0.42p pd=3.16u ps=3.16u
XMN3 X A s1 VSS sg13_lv_nmos w=0.96u l=0.13u pre_layout=0 ad=0.33p as=0.33p pd=2.60u ps=2.60u
XMN4 s1 B VSS VSS sg13_lv_nmos w=0.96u l=0.13u pre_layout=0 ad=0.33p as=0.33p pd=2.60u ps=2.60u
XMN5 X n1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u pre_layout=0 ad=0.33p as=0.33p pd=2.60u ps=2.60u
Cx X 0 1f
Cn n1 0 0.5f
.ends

* Pass-gate MUX2 driven by sg13g2_inv_1 against X's load, tt 1.2 V 25 C
*
* Six copies run side by side with S = 0, so A0 is the selected input.
*   pg100, pg10   pass-gate MUX2, A0 from sg13g2_inv_1, X at 100 fF and 10 fF
*   id100, id10   pass-gate MUX2, A0 from an ideal ramp, X at 100 fF and 10 fF
*   st100, st10   npl_mux2_1 (schematic from spice/), A0 from sg13g2_inv_1
* Every ramp has a 50 ps slew from 20 % to 80 %, so it runs 0 to 100 % in 83.3 ps.
* A 0 V source in each driven A0 net gives the charge the driver delivers.

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/npl_mux2_1.spice

.param vdd=1.2 ramp=83.33p
.temp 25
.options temp=25 tnom=25

* two transmission gates and a select inverter, minimum sizes
.subckt pg_mux2 A0 A1 S X VDD VSS
XMPS sb S VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNS sb S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN0 X sb A0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP0 X S A0 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN1 X S A1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP1 X sb A1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ends

VDD vdd 0 {vdd}
VSEL sel 0 0
VA1 a1 0 0

* IN rises at 0.2 ns (A0 falls) and falls at 3.2 ns (A0 rises)
VIN in 0 PULSE(0 {vdd} 0.2n {ramp} {ramp} 2.9167n 6n)
VA0 a0_id 0 PULSE({vdd} 0 0.2n {ramp} {ramp} 2.9167n 6n)

* pass-gate MUX2 behind the kit's inverter
XDPG100 a0d_pg100 in vdd 0 sg13g2_inv_1
VSPG100 a0d_pg100 a0_pg100 0
XPG100 a0_pg100 a1 sel x_pg100 vdd 0 pg_mux2
CPG100 x_pg100 0 100f

XDPG10 a0d_pg10 in vdd 0 sg13g2_inv_1
VSPG10 a0d_pg10 a0_pg10 0
XPG10 a0_pg10 a1 sel x_pg10 vdd 0 pg_mux2
CPG10 x_pg10 0 10f

* pass-gate MUX2 from the ideal source
XID100 a0_id a1 sel x_id100 vdd 0 pg_mux2
CID100 x_id100 0 100f
XID10 a0_id a1 sel x_id10 vdd 0 pg_mux2
CID10 x_id10 0 10f

* static npl_mux2_1 behind the kit's inverter
XDST100 a0d_st100 in vdd 0 sg13g2_inv_1
VSST100 a0d_st100 a0_st100 0
XST100 a0_st100 a1 sel x_st100 vdd 0 npl_mux2_1
CST100 x_st100 0 100f

XDST10 a0d_st10 in vdd 0 sg13g2_inv_1
VSST10 a0d_st10 a0_st10 0
XST10 a0_st10 a1 sel x_st10 vdd 0 npl_mux2_1
CST10 x_st10 0 10f

.tran 0.5p 6n

* driver delay, IN to A0
.meas tran drv_fall_pg100 TRIG v(in) VAL=0.6 RISE=1 TARG v(a0_pg100) VAL=0.6 FALL=1
.meas tran drv_rise_pg100 TRIG v(in) VAL=0.6 FALL=1 TARG v(a0_pg100) VAL=0.6 RISE=1
.meas tran drv_fall_pg10 TRIG v(in) VAL=0.6 RISE=1 TARG v(a0_pg10) VAL=0.6 FALL=1
.meas tran drv_rise_pg10 TRIG v(in) VAL=0.6 FALL=1 TARG v(a0_pg10) VAL=0.6 RISE=1
.meas tran drv_fall_st100 TRIG v(in) VAL=0.6 RISE=1 TARG v(a0_st100) VAL=0.6 FALL=1
.meas tran drv_rise_st100 TRIG v(in) VAL=0.6 FALL=1 TARG v(a0_st100) VAL=0.6 RISE=1
.meas tran drv_fall_st10 TRIG v(in) VAL=0.6 RISE=1 TARG v(a0_st10) VAL=0.6 FALL=1
.meas tran drv_rise_st10 TRIG v(in) VAL=0.6 FALL=1 TARG v(a0_st10) VAL=0.6 RISE=1

* MUX2 delay, A0 to X
.meas tran mux_fall_pg100 TRIG v(a0_pg100) VAL=0.6 FALL=1 TARG v(x_pg100) VAL=0.6 FALL=1
.meas tran mux_rise_pg100 TRIG v(a0_pg100) VAL=0.6 RISE=1 TARG v(x_pg100) VAL=0.6 RISE=1
.meas tran mux_fall_pg10 TRIG v(a0_pg10) VAL=0.6 FALL=1 TARG v(x_pg10) VAL=0.6 FALL=1
.meas tran mux_rise_pg10 TRIG v(a0_pg10) VAL=0.6 RISE=1 TARG v(x_pg10) VAL=0.6 RISE=1
.meas tran mux_fall_id100 TRIG v(a0_id) VAL=0.6 FALL=1 TARG v(x_id100) VAL=0.6 FALL=1
.meas tran mux_rise_id100 TRIG v(a0_id) VAL=0.6 RISE=1 TARG v(x_id100) VAL=0.6 RISE=1
.meas tran mux_fall_id10 TRIG v(a0_id) VAL=0.6 FALL=1 TARG v(x_id10) VAL=0.6 FALL=1
.meas tran mux_rise_id10 TRIG v(a0_id) VAL=0.6 RISE=1 TARG v(x_id10) VAL=0.6 RISE=1
.meas tran mux_fall_st100 TRIG v(a0_st100) VAL=0.6 FALL=1 TARG v(x_st100) VAL=0.6 FALL=1
.meas tran mux_rise_st100 TRIG v(a0_st100) VAL=0.6 RISE=1 TARG v(x_st100) VAL=0.6 RISE=1
.meas tran mux_fall_st10 TRIG v(a0_st10) VAL=0.6 FALL=1 TARG v(x_st10) VAL=0.6 FALL=1
.meas tran mux_rise_st10 TRIG v(a0_st10) VAL=0.6 RISE=1 TARG v(x_st10) VAL=0.6 RISE=1

* whole path, IN to X
.meas tran path_fall_pg100 TRIG v(in) VAL=0.6 RISE=1 TARG v(x_pg100) VAL=0.6 FALL=1
.meas tran path_rise_pg100 TRIG v(in) VAL=0.6 FALL=1 TARG v(x_pg100) VAL=0.6 RISE=1
.meas tran path_fall_pg10 TRIG v(in) VAL=0.6 RISE=1 TARG v(x_pg10) VAL=0.6 FALL=1
.meas tran path_rise_pg10 TRIG v(in) VAL=0.6 FALL=1 TARG v(x_pg10) VAL=0.6 RISE=1
.meas tran path_fall_st100 TRIG v(in) VAL=0.6 RISE=1 TARG v(x_st100) VAL=0.6 FALL=1
.meas tran path_rise_st100 TRIG v(in) VAL=0.6 FALL=1 TARG v(x_st100) VAL=0.6 RISE=1
.meas tran path_fall_st10 TRIG v(in) VAL=0.6 RISE=1 TARG v(x_st10) VAL=0.6 FALL=1
.meas tran path_rise_st10 TRIG v(in) VAL=0.6 FALL=1 TARG v(x_st10) VAL=0.6 RISE=1

* A0 slew, 20 % to 80 %
.meas tran slew_fall_pg100 TRIG v(a0_pg100) VAL=0.96 FALL=1 TARG v(a0_pg100) VAL=0.24 FALL=1
.meas tran slew_rise_pg100 TRIG v(a0_pg100) VAL=0.24 RISE=1 TARG v(a0_pg100) VAL=0.96 RISE=1
.meas tran slew_fall_pg10 TRIG v(a0_pg10) VAL=0.96 FALL=1 TARG v(a0_pg10) VAL=0.24 FALL=1
.meas tran slew_rise_pg10 TRIG v(a0_pg10) VAL=0.24 RISE=1 TARG v(a0_pg10) VAL=0.96 RISE=1
.meas tran slew_fall_st100 TRIG v(a0_st100) VAL=0.96 FALL=1 TARG v(a0_st100) VAL=0.24 FALL=1
.meas tran slew_rise_st100 TRIG v(a0_st100) VAL=0.24 RISE=1 TARG v(a0_st100) VAL=0.96 RISE=1
.meas tran slew_fall_st10 TRIG v(a0_st10) VAL=0.96 FALL=1 TARG v(a0_st10) VAL=0.24 FALL=1
.meas tran slew_rise_st10 TRIG v(a0_st10) VAL=0.24 RISE=1 TARG v(a0_st10) VAL=0.96 RISE=1

* charge the driver moves through A0 on each edge, as an equivalent capacitance
.meas tran q_fall_pg100 INTEG i(vspg100) FROM=0.1n TO=3.1n
.meas tran q_rise_pg100 INTEG i(vspg100) FROM=3.1n TO=6n
.meas tran q_fall_pg10 INTEG i(vspg10) FROM=0.1n TO=3.1n
.meas tran q_rise_pg10 INTEG i(vspg10) FROM=3.1n TO=6n
.meas tran q_fall_st100 INTEG i(vsst100) FROM=0.1n TO=3.1n
.meas tran q_rise_st100 INTEG i(vsst100) FROM=3.1n TO=6n
.meas tran q_fall_st10 INTEG i(vsst10) FROM=0.1n TO=3.1n
.meas tran q_rise_st10 INTEG i(vsst10) FROM=3.1n TO=6n

* the same charges as equivalent capacitances at 1.2 V
.meas tran cin_fall_pg100 PARAM='abs(q_fall_pg100)/1.2'
.meas tran cin_rise_pg100 PARAM='abs(q_rise_pg100)/1.2'
.meas tran cin_fall_pg10 PARAM='abs(q_fall_pg10)/1.2'
.meas tran cin_rise_pg10 PARAM='abs(q_rise_pg10)/1.2'
.meas tran cin_fall_st100 PARAM='abs(q_fall_st100)/1.2'
.meas tran cin_rise_st100 PARAM='abs(q_rise_st100)/1.2'
.meas tran cin_fall_st10 PARAM='abs(q_fall_st10)/1.2'
.meas tran cin_rise_st10 PARAM='abs(q_rise_st10)/1.2'

.control
set num_threads=1
.endc

.end

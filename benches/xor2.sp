npl_xor2_1 worst data-arc delay, 50 ps input slew (20 % to 80 %), 10 fF load
* One cell for each arc and edge, so that every edge starts from its own DC operating point,
* the same start as the Liberty tables. The figure is the worst of the eight, 50 % to 50 %.

.param slew=50p
.param ramp={slew/0.6}
.param t0=100p
.param t1={t0+ramp}

* A moves, B low: X follows A
va1 a1 0 pwl(0 0 {t0} 0 {t1} {vdd})
vb1 b1 0 0
x1 a1 b1 x1 vdd vss npl_xor2_1
c1 x1 0 10f
va2 a2 0 pwl(0 {vdd} {t0} {vdd} {t1} 0)
vb2 b2 0 0
x2 a2 b2 x2 vdd vss npl_xor2_1
c2 x2 0 10f

* A moves, B high: X inverts A
va3 a3 0 pwl(0 {vdd} {t0} {vdd} {t1} 0)
vb3 b3 0 {vdd}
x3 a3 b3 x3 vdd vss npl_xor2_1
c3 x3 0 10f
va4 a4 0 pwl(0 0 {t0} 0 {t1} {vdd})
vb4 b4 0 {vdd}
x4 a4 b4 x4 vdd vss npl_xor2_1
c4 x4 0 10f

* B moves, A low
va5 a5 0 0
vb5 b5 0 pwl(0 0 {t0} 0 {t1} {vdd})
x5 a5 b5 x5 vdd vss npl_xor2_1
c5 x5 0 10f
va6 a6 0 0
vb6 b6 0 pwl(0 {vdd} {t0} {vdd} {t1} 0)
x6 a6 b6 x6 vdd vss npl_xor2_1
c6 x6 0 10f

* B moves, A high
va7 a7 0 {vdd}
vb7 b7 0 pwl(0 {vdd} {t0} {vdd} {t1} 0)
x7 a7 b7 x7 vdd vss npl_xor2_1
c7 x7 0 10f
va8 a8 0 {vdd}
vb8 b8 0 pwl(0 0 {t0} 0 {t1} {vdd})
x8 a8 b8 x8 vdd vss npl_xor2_1
c8 x8 0 10f

vvdd vdd 0 {vdd}
vvss vss 0 0

.tran 1p 3n 0 20p

.meas tran a_blo_rise trig v(a1) val='vdd/2' rise=1 targ v(x1) val='vdd/2' rise=1
.meas tran a_blo_fall trig v(a2) val='vdd/2' fall=1 targ v(x2) val='vdd/2' fall=1
.meas tran a_bhi_rise trig v(a3) val='vdd/2' fall=1 targ v(x3) val='vdd/2' rise=1
.meas tran a_bhi_fall trig v(a4) val='vdd/2' rise=1 targ v(x4) val='vdd/2' fall=1
.meas tran b_alo_rise trig v(b5) val='vdd/2' rise=1 targ v(x5) val='vdd/2' rise=1
.meas tran b_alo_fall trig v(b6) val='vdd/2' fall=1 targ v(x6) val='vdd/2' fall=1
.meas tran b_ahi_rise trig v(b7) val='vdd/2' fall=1 targ v(x7) val='vdd/2' rise=1
.meas tran b_ahi_fall trig v(b8) val='vdd/2' rise=1 targ v(x8) val='vdd/2' fall=1
.meas tran delay_ps param='1e12*max(max(max(a_blo_rise, a_blo_fall), max(a_bhi_rise, a_bhi_fall)), max(max(b_alo_rise, b_alo_fall), max(b_ahi_rise, b_ahi_fall)))'

.end

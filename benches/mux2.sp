npl_mux2_1 worst data-arc delay, 50 ps input slew (20 % to 80 %), 10 fF load
* One cell for each arc and edge, so that every edge starts from its own DC operating point,
* the same start as the Liberty tables. S selects the moving input, the other data input sits
* low or high, and the figure is the worst of the eight, 50 % to 50 %.

.param slew=50p
.param ramp={slew/0.6}
.param t0=100p
.param t1={t0+ramp}

* A0 moves, S low, A1 low
va01 a01 0 pwl(0 0 {t0} 0 {t1} {vdd})
va11 a11 0 0
vs1 s1 0 0
x1 a01 a11 s1 x1 vdd vss npl_mux2_1
c1 x1 0 10f
va02 a02 0 pwl(0 {vdd} {t0} {vdd} {t1} 0)
va12 a12 0 0
vs2 s2 0 0
x2 a02 a12 s2 x2 vdd vss npl_mux2_1
c2 x2 0 10f

* A0 moves, S low, A1 high
va03 a03 0 pwl(0 0 {t0} 0 {t1} {vdd})
va13 a13 0 {vdd}
vs3 s3 0 0
x3 a03 a13 s3 x3 vdd vss npl_mux2_1
c3 x3 0 10f
va04 a04 0 pwl(0 {vdd} {t0} {vdd} {t1} 0)
va14 a14 0 {vdd}
vs4 s4 0 0
x4 a04 a14 s4 x4 vdd vss npl_mux2_1
c4 x4 0 10f

* A1 moves, S high, A0 low
va05 a05 0 0
va15 a15 0 pwl(0 0 {t0} 0 {t1} {vdd})
vs5 s5 0 {vdd}
x5 a05 a15 s5 x5 vdd vss npl_mux2_1
c5 x5 0 10f
va06 a06 0 0
va16 a16 0 pwl(0 {vdd} {t0} {vdd} {t1} 0)
vs6 s6 0 {vdd}
x6 a06 a16 s6 x6 vdd vss npl_mux2_1
c6 x6 0 10f

* A1 moves, S high, A0 high
va07 a07 0 {vdd}
va17 a17 0 pwl(0 0 {t0} 0 {t1} {vdd})
vs7 s7 0 {vdd}
x7 a07 a17 s7 x7 vdd vss npl_mux2_1
c7 x7 0 10f
va08 a08 0 {vdd}
va18 a18 0 pwl(0 {vdd} {t0} {vdd} {t1} 0)
vs8 s8 0 {vdd}
x8 a08 a18 s8 x8 vdd vss npl_mux2_1
c8 x8 0 10f

vvdd vdd 0 {vdd}
vvss vss 0 0

.tran 1p 3n 0 20p

.meas tran a0_a1lo_rise trig v(a01) val='vdd/2' rise=1 targ v(x1) val='vdd/2' rise=1
.meas tran a0_a1lo_fall trig v(a02) val='vdd/2' fall=1 targ v(x2) val='vdd/2' fall=1
.meas tran a0_a1hi_rise trig v(a03) val='vdd/2' rise=1 targ v(x3) val='vdd/2' rise=1
.meas tran a0_a1hi_fall trig v(a04) val='vdd/2' fall=1 targ v(x4) val='vdd/2' fall=1
.meas tran a1_a0lo_rise trig v(a15) val='vdd/2' rise=1 targ v(x5) val='vdd/2' rise=1
.meas tran a1_a0lo_fall trig v(a16) val='vdd/2' fall=1 targ v(x6) val='vdd/2' fall=1
.meas tran a1_a0hi_rise trig v(a17) val='vdd/2' rise=1 targ v(x7) val='vdd/2' rise=1
.meas tran a1_a0hi_fall trig v(a18) val='vdd/2' fall=1 targ v(x8) val='vdd/2' fall=1
.meas tran delay_ps param='1e12*max(max(max(a0_a1lo_rise, a0_a1lo_fall), max(a0_a1hi_rise, a0_a1hi_fall)), max(max(a1_a0lo_rise, a1_a0lo_fall), max(a1_a0hi_rise, a1_a0hi_fall)))'

.end

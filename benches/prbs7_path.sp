PRBS7 feedback, npl_dff_tg_1 through npl_xor2_1 into npl_dff_tg_1, least clock period, 50 ps clock slews
* Each ring is two flip-flops and two XOR2s, one with its other input low and one with it high, so it
* counts 00 10 11 01 from any state and every Q edge goes through both senses. Ring a takes Q on the
* XOR2's A, ring b on B. Each capture launches the next cycle, so a capture pushed out near its
* set-up delays the next launch, as in the running loop. Each Q carries an XOR2 input, a MUX2 data
* input and 5 fF of wire, and each XOR2 output a flip-flop's D and 5 fF.
* The period is bisected between fixed bounds, which print first as "bisect LOWER UPPER RESOLUTION".
* Each trial prints as "trial PERIOD_PS MISMATCHES", or "unsettled" in place of the count where a Q
* was off the rails at the first edge. naplait.searches picks the figure.

.param slew=50p
.param ramp={slew/0.6}
.param lead=200p
.csparam supply={vdd}
.csparam ramp={ramp}
.csparam lead={lead}

vclk clk 0 pulse(0 {vdd} {lead} {ramp} {ramp} {1000p-ramp} 2000p)

* ring a: Q into A
xfa1 da1 clk qa1 vdd vss npl_dff_tg_1
xga1 qa1 vss da2 vdd vss npl_xor2_1
xma1 qa1 vss vss ma1 vdd vss npl_mux2_1
cqa1 qa1 0 5f
cda2 da2 0 5f
xfa2 da2 clk qa2 vdd vss npl_dff_tg_1
xga2 qa2 vdd da1 vdd vss npl_xor2_1
xma2 qa2 vss vss ma2 vdd vss npl_mux2_1
cqa2 qa2 0 5f
cda1 da1 0 5f

* ring b: Q into B
xfb1 db1 clk qb1 vdd vss npl_dff_tg_1
xgb1 vss qb1 db2 vdd vss npl_xor2_1
xmb1 qb1 vss vss mb1 vdd vss npl_mux2_1
cqb1 qb1 0 5f
cdb2 db2 0 5f
xfb2 db2 clk qb2 vdd vss npl_dff_tg_1
xgb2 vdd qb2 db1 vdd vss npl_xor2_1
xmb2 qb2 vss vss mb2 vdd vss npl_mux2_1
cqb2 qb2 0 5f
cdb1 db1 0 5f

vvdd vdd 0 {vdd}
vvss vss 0 0

.control
set num_threads=1
* times in ps
let lower = 200
let upper = 1000
let resolution = 1
let cycles = 16
let half = supply / 2
let ramp_ps = ramp * 1e12
let lead_ps = lead * 1e12
echo "bisect $&lower $&upper $&resolution"

* The lower bound is tried first, then the halves, on the premise that the upper bound passes. The
* upper bound itself is tried only if no trial below it passed.
let passed = upper
let failed = lower
let period = lower
let phase = 0
let width = 0
let stop = 0
let edge = 0
let mismatches = 0
let settled = 0
let qa1_old = 0
let qa2_old = 0
let qb1_old = 0
let qb2_old = 0
let k = 0

while phase ge 0

  * the clock, 50 % duty between the 50 % points, on a 0.01 ps grid
  let period = floor(period * 100 + 0.5) / 100
  let width = floor((period / 2 - ramp_ps) * 100 + 0.5) / 100
  let period_s = period * 1e-12
  let width_s = width * 1e-12
  alter @vclk[pulse] = [ 0 $&supply $&lead $&ramp $&ramp $&width_s $&period_s ]
  let stop = (lead_ps + ramp_ps / 2 + cycles * period + 1) * 1e-12
  * ngspice's default tolerances and 20 ps steps: the characterisation's tolerances and 10 ps steps give
  * 1.6 ps less at the slow corner and take seven times as long
  tran 1p $&stop 0 20p

  * Each Q is read at each clock edge's 50 % point, before that edge can move it, and must hold
  * what the edge before it captured.
  let mismatches = 0
  let settled = 1
  let k = 0
  while k le cycles
    let edge = (lead_ps + ramp_ps / 2 + k * period) * 1e-12
    meas tran qa1_now find v(qa1) at=$&edge
    meas tran qa2_now find v(qa2) at=$&edge
    meas tran qb1_now find v(qb1) at=$&edge
    meas tran qb2_now find v(qb2) at=$&edge
    if k eq 0
      if (abs(qa1_now - half) lt 0.4 * supply) or (abs(qa2_now - half) lt 0.4 * supply)
        let settled = 0
      end
      if (abs(qb1_now - half) lt 0.4 * supply) or (abs(qb2_now - half) lt 0.4 * supply)
        let settled = 0
      end
    else
      let mismatches = mismatches + abs((qa2_now gt half) - qa1_old) + abs((qa1_now gt half) - (1 - qa2_old))
      let mismatches = mismatches + abs((qb2_now gt half) - qb1_old) + abs((qb1_now gt half) - (1 - qb2_old))
    end
    let qa1_old = qa1_now gt half
    let qa2_old = qa2_now gt half
    let qb1_old = qb1_now gt half
    let qb2_old = qb2_now gt half
    let k = k + 1
  end
  destroy all

  * report, and choose the next period
  if settled eq 0
    echo "trial $&period unsettled"
    let phase = -1
  else
    echo "trial $&period $&mismatches"
    if phase eq 2
      let phase = -1
    end
    if phase eq 1
      if mismatches eq 0
        let passed = period
      else
        let failed = period
      end
      let period = (passed + failed) / 2
      if passed - failed le resolution
        let phase = -1
        if passed eq upper
          let period = upper
          let phase = 2
        end
      end
    end
    if phase eq 0
      let phase = 1
      let period = (passed + failed) / 2
      if mismatches eq 0
        let phase = -1
      end
    end
  end
end
.endc

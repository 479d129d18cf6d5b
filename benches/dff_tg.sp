npl_dff_tg_1 overhead, least D-to-Q delay over the data arrival, 50 ps input slews (20 % to 80 %), 10 fF load
* Written by python -m naplait.bench from benches/flop_overhead.spt; edit the template and rerun
* One flip-flop for each D edge, both on one clock. The clock's first edge at 50 ps stores the opposite
* of the new value, and the second, at 1300 ps (50 %), takes the new one. A coarse sweep of the set-up
* (clock 50 % less D 50 %) from -100 ps, as a dynamic flip-flop can capture a D that comes just after
* the edge, is followed by a golden-section search around the least delay of each edge, both edges in
* the same transients. Each point prints as "point EDGE SETUP_PS DQ_PS", or "missed" in place of the
* delay where Q did not end on the new value. naplait.searches picks the figures.

.param slew=50p
.param ramp={slew/0.6}
.csparam supply={vdd}
.csparam ramp={ramp}

vclk clk 0 pwl(0 0 50p 0 {50p+ramp} {vdd} 600p {vdd} {600p+ramp} 0 {1300p-ramp/2} 0 {1300p+ramp/2} {vdd})

* D rises, Q held low
vdrise drise 0 pwl(0 0 1000p 0 {1000p+ramp} {vdd})
xrise drise clk qrise vdd vss npl_dff_tg_1
crise qrise 0 10f

* D falls, Q held high
vdfall dfall 0 pwl(0 {vdd} 1000p {vdd} {1000p+ramp} 0)
xfall dfall clk qfall vdd vss npl_dff_tg_1
cfall qfall 0 10f

vvdd vdd 0 {vdd}
vvss vss 0 0

* the characterisation's tolerances, which keep each delay within 0.01 ps of a run at 1 ps steps
.options method=gear reltol=5e-4 trtol=0.15 chgtol=1e-16

.control
set num_threads=1
* times in ps
let edge = 1300
let first = -100
let last = 400
let step = 20
let coarse = (last - first) / step + 1
let refine = 12
let golden = 0.618033988749895
let missed = 1e6
let half = supply / 2
let ramp_ps = ramp * 1e12

* search state, index 0 for the rising D and 1 for the falling one
let setups = vector(coarse) * step + first
let rise_sweep = vector(coarse)
let fall_sweep = vector(coarse)
let lower = vector(2)
let upper = vector(2)
let left = vector(2)
let right = vector(2)
let left_delay = vector(2)
let right_delay = vector(2)
let side = vector(2)
let target = vector(2)
let start = vector(2)
let finish = vector(2)
let setup = vector(2)
let delay = vector(2)
let best = vector(2)
let j = 0
let i = 0
let n = 0

while n lt coarse + refine

  * where to look next
  if n lt coarse
    let target[0] = first + n * step
    let target[1] = target[0]
  else
    let j = 0
    while j lt 2
      if n eq coarse
        let best[j] = 0
        let i = 1
        while i lt coarse
          if j eq 0
            if rise_sweep[i] lt rise_sweep[best[j]]
              let best[j] = i
            end
          else
            if fall_sweep[i] lt fall_sweep[best[j]]
              let best[j] = i
            end
          end
          let i = i + 1
        end
        let lower[j] = setups[best[j]] - step
        let upper[j] = setups[best[j]] + step
        let left[j] = upper[j] - golden * (upper[j] - lower[j])
        let target[j] = left[j]
        let side[j] = 0
      end
      if n eq coarse + 1
        let right[j] = lower[j] + golden * (upper[j] - lower[j])
        let target[j] = right[j]
        let side[j] = 1
      end
      if n gt coarse + 1
        if left_delay[j] lt right_delay[j]
          let upper[j] = right[j]
          let right[j] = left[j]
          let right_delay[j] = left_delay[j]
          let left[j] = upper[j] - golden * (upper[j] - lower[j])
          let target[j] = left[j]
          let side[j] = 0
        else
          let lower[j] = left[j]
          let left[j] = right[j]
          let left_delay[j] = right_delay[j]
          let right[j] = lower[j] + golden * (upper[j] - lower[j])
          let target[j] = right[j]
          let side[j] = 1
        end
      end
      let j = j + 1
    end
  end

  * D edges on a 0.01 ps grid, so that the six digits that alter gets are exact
  let j = 0
  while j lt 2
    let start[j] = floor((edge - target[j] - ramp_ps / 2) * 100 + 0.5) / 100
    let finish[j] = floor((start[j] + ramp_ps) * 100 + 0.5) / 100
    let setup[j] = edge - (start[j] + finish[j]) / 2
    let j = j + 1
  end
  let rise_start = start[0] * 1e-12
  let rise_finish = finish[0] * 1e-12
  let fall_start = start[1] * 1e-12
  let fall_finish = finish[1] * 1e-12
  alter @vdrise[pwl] = [ 0 0 $&rise_start 0 $&rise_finish $&supply ]
  alter @vdfall[pwl] = [ 0 $&supply $&fall_start $&supply $&fall_finish 0 ]
  tran 1p 2300p 0 10p

  * Q must hold the old value before the D edge and end on the new one; only then is its last
  * crossing measured, so that no measure can fail and leave an old value behind
  meas tran rise_held find v(qrise) at=800p
  meas tran rise_end find v(qrise) at=2300p
  meas tran fall_held find v(qfall) at=800p
  meas tran fall_end find v(qfall) at=2300p
  let delay[0] = missed
  let delay[1] = missed
  if (rise_held lt 0.1 * supply) and (rise_end gt 0.9 * supply)
    meas tran rise_cross when v(qrise)=half rise=last td=800p
    let delay[0] = rise_cross * 1e12 - (edge - setup[0])
  end
  if (fall_held gt 0.9 * supply) and (fall_end lt 0.1 * supply)
    meas tran fall_cross when v(qfall)=half fall=last td=800p
    let delay[1] = fall_cross * 1e12 - (edge - setup[1])
  end

  * report and keep
  let rise_setup = setup[0]
  let rise_delay = delay[0]
  let fall_setup = setup[1]
  let fall_delay = delay[1]
  if delay[0] lt missed
    echo "point rise $&rise_setup $&rise_delay"
  else
    echo "point rise $&rise_setup missed"
  end
  if delay[1] lt missed
    echo "point fall $&fall_setup $&fall_delay"
  else
    echo "point fall $&fall_setup missed"
  end
  if n lt coarse
    let rise_sweep[n] = delay[0]
    let fall_sweep[n] = delay[1]
  else
    let j = 0
    while j lt 2
      if side[j] eq 0
        let left_delay[j] = delay[j]
      else
        let right_delay[j] = delay[j]
      end
      let j = j + 1
    end
  end
  destroy all
  let n = n + 1
end
.endc

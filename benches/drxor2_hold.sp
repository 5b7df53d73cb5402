* drxor2_hold: leakage droop of the held nodes and outputs of DRXOR2_DOM_X1
xdut a_t a_f b_t b_f en y_t y_f vdd vss DRXOR2_DOM_X1
vdd vdd 0 {vdd}
vss vss 0 0
cyt y_t 0 5f
cyf y_f 0 5f

* TIMING
* Only the first idle phase lasts a whole phase. Every later precharge is
* followed by a short idle before the next set, because the idle state is the
* same each time and the first one already holds it for 100 us.
.param phase=100u
.param ramp=60p
.param settle=10n
.param precharge=20n
.param idle=20n
.param period={2*phase+precharge+idle}
.param e1={precharge+phase}
.param e2={e1+period}
.param e3={e1+2*period}
.param e4={e1+3*period}
.csparam phase={phase}
.csparam settle={settle}
.csparam precharge={precharge}
.csparam idle={idle}
.csparam period={period}
.csparam first={e1}

* INPUT SETS
* 1: A true, B true (Y_F)
* 2: A true, B false (Y_T)
* 3: A false, B true (Y_T)
* 4: A false, B false (Y_F)
* Set k is applied at ek and released at ek + phase, and EN falls one phase
* later. Both inputs of a set move together, with 60 ps ramps. The held rail
* always has one top series device on, so it shares charge at evaluation.
va_t a_t 0 pwl(0 0 {e1} 0 {e1+ramp} {vdd} {e1+phase} {vdd} {e1+phase+ramp} 0
+ {e2} 0 {e2+ramp} {vdd} {e2+phase} {vdd} {e2+phase+ramp} 0)
va_f a_f 0 pwl(0 0 {e3} 0 {e3+ramp} {vdd} {e3+phase} {vdd} {e3+phase+ramp} 0
+ {e4} 0 {e4+ramp} {vdd} {e4+phase} {vdd} {e4+phase+ramp} 0)
vb_t b_t 0 pwl(0 0 {e1} 0 {e1+ramp} {vdd} {e1+phase} {vdd} {e1+phase+ramp} 0
+ {e3} 0 {e3+ramp} {vdd} {e3+phase} {vdd} {e3+phase+ramp} 0)
vb_f b_f 0 pwl(0 0 {e2} 0 {e2+ramp} {vdd} {e2+phase} {vdd} {e2+phase+ramp} 0
+ {e4} 0 {e4+ramp} {vdd} {e4+phase} {vdd} {e4+phase+ramp} 0)
ven en 0 pwl(0 0 {precharge} 0 {precharge+ramp} {vdd}
+ {e2-idle-precharge} {vdd} {e2-idle-precharge+ramp} 0 {e2-idle} 0 {e2-idle+ramp} {vdd}
+ {e3-idle-precharge} {vdd} {e3-idle-precharge+ramp} 0 {e3-idle} 0 {e3-idle+ramp} {vdd}
+ {e4-idle-precharge} {vdd} {e4-idle-precharge+ramp} 0 {e4-idle} 0 {e4-idle+ramp} {vdd})

.control
set num_threads=1

* Rail that each set evaluates, 1 for Y_T and 0 for Y_F
set sets = 4
compose true_rail values 0 1 1 0

* The edges get fine steps from the sources' breakpoints, and between them
* the largest step is 10 ns. On the extracted DRAND2_DOM_X1 this gave every
* figure within 0.3 mV of a run at 1 ns, at both corners and ten times faster.
save v(vdd) v(xdut.dt) v(xdut.df) v(y_t) v(y_f)
let stop = first + $sets * period - precharge - idle
tran 10n $&stop 0 10n

* A probe that is not there leaves probes at zero and stops the run.
let probes = 0
let probes = length(v(xdut.dt)) * length(v(xdut.df)) * length(v(y_t)) * length(v(y_f))
if probes eq 0
  echo "hold: the nodes dt and df of xdut are not there"
  quit 1
end

let vsup = v(vdd)[0]
let dt = v(xdut.dt)
let df = v(xdut.df)

* Points outside a window are moved 10 VDD away, so that vecmin and vecmax
* read the window alone.
let far = 10 * vsup

* WINDOWS
* Each phase is read from 10 ns after its edge to its end. The first 10 ns
* after every edge, EN's included, give the kick on the held high nodes
* instead. The EN edge before a set counts as that set's.
let thin = 0
let droop_eval = -1
let droop_release = -1
let droop_eval_set = 0
let droop_release_set = 0
let kick = -1
let kick_set = 0

* Idle, both nodes high and both outputs null
let inside = (time ge precharge + settle) and (time le first)
let thin = thin + (mean(inside) * length(inside) lt 10)
let droop_idle = vsup - vecmin(dt + (1 - inside) * far)
let fall_f = vsup - vecmin(df + (1 - inside) * far)
let rise_yt = vecmax(v(y_t) - (1 - inside) * far)
let rise_yf = vecmax(v(y_f) - (1 - inside) * far)
if fall_f gt droop_idle
  let droop_idle = fall_f
end
if rise_yt gt droop_idle
  let droop_idle = rise_yt
end
if rise_yf gt droop_idle
  let droop_idle = rise_yf
end

* Sets
let k = 0
while k lt $sets
  let edge = first + k * period
  let en_edge = edge - idle
  if k eq 0
    let en_edge = precharge
  end

  * Nodes by role
  let low = true_rail[k] * dt + (1 - true_rail[k]) * df
  let high = true_rail[k] * df + (1 - true_rail[k]) * dt
  let valid = true_rail[k] * v(y_t) + (1 - true_rail[k]) * v(y_f)
  let empty = true_rail[k] * v(y_f) + (1 - true_rail[k]) * v(y_t)

  * Kicks
  let inside = (time ge en_edge) and (time le en_edge + settle)
  let thin = thin + (mean(inside) * length(inside) lt 10)
  let dip_t = vsup - vecmin(dt + (1 - inside) * far)
  let dip_f = vsup - vecmin(df + (1 - inside) * far)
  let dip = dip_t
  if dip_f gt dip
    let dip = dip_f
  end
  foreach shift 0 1
    let inside = (time ge edge + $shift * phase) and (time le edge + $shift * phase + settle)
    let thin = thin + (mean(inside) * length(inside) lt 10)
    let dip_high = vsup - vecmin(high + (1 - inside) * far)
    if dip_high gt dip
      let dip = dip_high
    end
  end
  if dip gt kick
    let kick = dip
    let kick_set = k + 1
  end

  * Evaluation (shift 0) and release (shift 1)
  foreach shift 0 1
    let from = edge + $shift * phase + settle
    let to = edge + ($shift + 1) * phase
    let inside = (time ge from) and (time le to)
    let thin = thin + (mean(inside) * length(inside) lt 10)
    let worst = vsup - vecmin(high + (1 - inside) * far)
    let rise_low = vecmax(low - (1 - inside) * far)
    let rise_empty = vecmax(empty - (1 - inside) * far)
    let fall_valid = vsup - vecmin(valid + (1 - inside) * far)
    if rise_low gt worst
      let worst = rise_low
    end
    if rise_empty gt worst
      let worst = rise_empty
    end
    if fall_valid gt worst
      let worst = fall_valid
    end
    if $shift eq 0
      if worst gt droop_eval
        let droop_eval = worst
        let droop_eval_set = k + 1
      end
    else
      if worst gt droop_release
        let droop_release = worst
        let droop_release_set = k + 1
      end
    end
  end
  let k = k + 1
end

* A window of too few points would pass any node, so the run fails.
if thin gt 0
  echo "hold: $&thin windows hold too few points"
  quit 1
end

let droop = droop_idle
if droop_eval gt droop
  let droop = droop_eval
end
if droop_release gt droop
  let droop = droop_release
end
let droop_idle_mv = droop_idle * 1000
let droop_eval_mv = droop_eval * 1000
let droop_release_mv = droop_release * 1000
let droop_mv = droop * 1000
let kick_mv = kick * 1000
echo "droop_idle_mv = $&droop_idle_mv"
echo "droop_eval_mv = $&droop_eval_mv"
echo "droop_eval_set = $&droop_eval_set"
echo "droop_release_mv = $&droop_release_mv"
echo "droop_release_set = $&droop_release_set"
echo "droop_mv = $&droop_mv"
echo "kick_mv = $&kick_mv"
echo "kick_set = $&kick_set"
.endc
.end

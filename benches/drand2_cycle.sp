* drand2_cycle: DRAND2_DOM_X1 through precharge, evaluation, release and precharge for every legal input set
xdut a_t a_f b_t b_f en y_t y_f vdd vss DRAND2_DOM_X1
vdd vdd 0 {vdd}
vss vss 0 0
cyt y_t 0 5f
cyf y_f 0 5f

* TIMING
* An output must be valid 1 ns after the input's 50 % point and back under
* 10 % of VDD 1 ns after EN's. At the slow corner the extracted cell passed
* with late = 0.3 ns and failed with 0.25 ns, so the bound is more than three
* times what the cell needs.
.param late=1n
.param ramp=60p
.param precharge=2n
.param idle=1n
.param hold=2n
.param release=2n
.param slot={precharge+idle+hold+release}
.param in={precharge+idle}
.param out={in+hold}
.csparam late={late}
.csparam ramp={ramp}
.csparam precharge={precharge}
.csparam slot={slot}
.csparam in={in}
.csparam out={out}

* INPUT SETS
* Set k starts with EN low at (k - 1) slot. A counts in threes, B in ones:
* 1: A null, B null    4: A false, B null    7: A true, B null
* 2: A null, B false   5: A false, B false   8: A true, B false
* 3: A null, B true    6: A false, B true    9: A true, B true
ven en 0 pulse(0 {vdd} {precharge} {ramp} {ramp} {slot-precharge-ramp} {slot})
va_t a_t 0 pwl(0 0
+ {6*slot+in} 0 {6*slot+in+ramp} {vdd} {6*slot+out} {vdd} {6*slot+out+ramp} 0
+ {7*slot+in} 0 {7*slot+in+ramp} {vdd} {7*slot+out} {vdd} {7*slot+out+ramp} 0
+ {8*slot+in} 0 {8*slot+in+ramp} {vdd} {8*slot+out} {vdd} {8*slot+out+ramp} 0)
va_f a_f 0 pwl(0 0
+ {3*slot+in} 0 {3*slot+in+ramp} {vdd} {3*slot+out} {vdd} {3*slot+out+ramp} 0
+ {4*slot+in} 0 {4*slot+in+ramp} {vdd} {4*slot+out} {vdd} {4*slot+out+ramp} 0
+ {5*slot+in} 0 {5*slot+in+ramp} {vdd} {5*slot+out} {vdd} {5*slot+out+ramp} 0)
vb_t b_t 0 pwl(0 0
+ {2*slot+in} 0 {2*slot+in+ramp} {vdd} {2*slot+out} {vdd} {2*slot+out+ramp} 0
+ {5*slot+in} 0 {5*slot+in+ramp} {vdd} {5*slot+out} {vdd} {5*slot+out+ramp} 0
+ {8*slot+in} 0 {8*slot+in+ramp} {vdd} {8*slot+out} {vdd} {8*slot+out+ramp} 0)
vb_f b_f 0 pwl(0 0
+ {1*slot+in} 0 {1*slot+in+ramp} {vdd} {1*slot+out} {vdd} {1*slot+out+ramp} 0
+ {4*slot+in} 0 {4*slot+in+ramp} {vdd} {4*slot+out} {vdd} {4*slot+out+ramp} 0
+ {7*slot+in} 0 {7*slot+in+ramp} {vdd} {7*slot+out} {vdd} {7*slot+out+ramp} 0)

.control
set num_threads=1

* Truth table by set
set sets = 9
compose expect_t values 0 0 0 0 0 0 0 0 1
compose expect_f values 0 1 0 1 1 1 0 1 0

save v(vdd) v(y_t) v(y_f)
let stop = $sets * slot + precharge
tran 2p $&stop

let vsup = v(vdd)[0]

* Points outside a window are moved 10 VDD away, so that vecmin and vecmax
* read the window alone.
let far = 10 * vsup
let errors = 0
let thin = 0

* CHECKS
* Each output of each set counts once, however many of its checks fail:
* - both under VDD/2 from EN rising until the inputs rise;
* - an output that stays null never passes VDD/2 until 1 ns after EN falls;
* - an output that evaluates is over 90 % of VDD from the late bound until
*   the inputs return to null, and holds there until EN falls;
* - both are under 10 % of VDD from the late bound after EN falls until EN
*   rises again.
let k = 0
while k lt $sets
  let start = k * slot
  let rise = start + in
  let fall = start + out
  let en_fall = start + slot
  foreach rail 0 1
    let y = (1 - $rail) * v(y_t) + $rail * v(y_f)
    let expect = (1 - $rail) * expect_t[k] + $rail * expect_f[k]
    let wrong = 0

    let inside = (time ge start + precharge) and (time le rise)
    let thin = thin + (mean(inside) * length(inside) lt 10)
    if vecmax(y - (1 - inside) * far) gt vsup / 2
      let wrong = 1
    end

    if expect eq 0
      let inside = (time ge rise) and (time le en_fall + late)
      let thin = thin + (mean(inside) * length(inside) lt 10)
      if vecmax(y - (1 - inside) * far) gt vsup / 2
        let wrong = 1
      end
    else
      let inside = (time ge rise + ramp / 2 + late) and (time le fall)
      let thin = thin + (mean(inside) * length(inside) lt 10)
      if vecmin(y + (1 - inside) * far) lt 0.9 * vsup
        let wrong = 1
      end
      let inside = (time ge fall) and (time le en_fall)
      let thin = thin + (mean(inside) * length(inside) lt 10)
      if vecmin(y + (1 - inside) * far) lt 0.9 * vsup
        let wrong = 1
      end
    end

    let inside = (time ge en_fall + ramp / 2 + late) and (time le en_fall + precharge)
    let thin = thin + (mean(inside) * length(inside) lt 10)
    if vecmax(y - (1 - inside) * far) gt 0.1 * vsup
      let wrong = 1
    end

    if wrong eq 1
      let number = k + 1
      if $rail eq 0
        echo "cycle: Y_T of set $&number is wrong or late"
      else
        echo "cycle: Y_F of set $&number is wrong or late"
      end
    end
    let errors = errors + wrong
  end
  let k = k + 1
end

* A window of too few points would pass any output, so the run fails.
if thin gt 0
  echo "cycle: $&thin windows hold too few points"
  quit 1
end
echo "errors = $&errors"
.endc
.end

* cel3_flip: input levels at which CEL3_SS_X1 still flips its keeper
xdut a b c y vdd vss CEL3_SS_X1
vdd vdd 0 {vdd}
vss vss 0 0
cload y 0 5f

* A, B and C move together from start to level (shares of the supply) in 60 ps
.param start=0 level=1
va a 0 pwl(0 {start*vdd} 0.5n {start*vdd} 0.56n {level*vdd})
vb b 0 pwl(0 {start*vdd} 0.5n {start*vdd} 0.56n {level*vdd})
vc c 0 pwl(0 {start*vdd} 0.5n {start*vdd} 0.56n {level*vdd})

.control
set num_threads=1
set steps = 12
set resolution = 1e-3

* The rising side starts with Y low and asks for the least level at which Y
* has risen 2 ns after the inputs settle; the falling side starts with Y high
* and asks for the greatest level at which Y has fallen. Each side checks both
* ends of the range before it bisects.
foreach rising 1 0
  if $rising = 1
    set start = 0
    set good = 1
    set bad = 0
  else
    set start = 1
    set good = 0
    set bad = 1
  end
  alterparam start=$start
  set ends_ok = 1
  foreach end $good $bad
    alterparam level=$end
    reset
    tran 5p 2.56n
    let vsup = v(vdd)[0]
    let yend = v(y)[length(v(y)) - 1]
    if $rising = 1
      let flipped = yend gt vsup / 2
    else
      let flipped = yend lt vsup / 2
    end
    if $end eq $good
      if flipped = 0
        echo "flip: the side with rising = $rising does not flip at level $end"
        set ends_ok = 0
      end
    else
      if flipped = 1
        echo "flip: the side with rising = $rising flips at level $end"
        set ends_ok = 0
      end
    end
    set vsup = "$&vsup"
    destroy all
  end
  if $ends_ok = 0
    quit 1
  end
  repeat $steps
    let mid = ($good + $bad) / 2
    set mid = "$&mid"
    alterparam level=$mid
    reset
    tran 5p 2.56n
    let yend = v(y)[length(v(y)) - 1]
    if $rising = 1
      let flipped = yend gt $vsup / 2
    else
      let flipped = yend lt $vsup / 2
    end
    if flipped = 1
      set good = $mid
    else
      set bad = $mid
    end
    destroy all
  end
  let gap = abs($good - $bad) * $vsup
  if gap gt $resolution
    echo "flip: the side with rising = $rising still spans $&gap V after $steps steps"
    quit 1
  end
  let level_mv = $good * $vsup * 1000
  if $rising = 1
    set rise_mv = "$&level_mv"
  else
    set fall_mv = "$&level_mv"
  end
end

let rise_mv = $rise_mv
let fall_mv = $fall_mv
let headroom_mv = $vsup * 1000 - rise_mv
let margin_mv = fall_mv
if headroom_mv lt fall_mv
  let margin_mv = headroom_mv
end
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "margin_mv = $&margin_mv"
.endc
.end

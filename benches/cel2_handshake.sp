* cel2_handshake: energy of one four-phase handshake of CEL2_SS_X1 into 5 fF
xdut a b y vdd vss CEL2_SS_X1
vdd vdd 0 {vdd}
vss vss 0 0
cload y 0 5f

* A up, B up (Y rises), A down, B down (Y falls), 60 ps ramps
va a 0 pwl(0 0 1n 0 1.06n {vdd} 3n {vdd} 3.06n 0)
vb b 0 pwl(0 0 2n 0 2.06n {vdd} 4n {vdd} 4.06n 0)

.control
set num_threads=1
tran 1p 5.5n
let vsup = v(vdd)[0]
let half = vsup / 2

* An input source pays for the charge it delivers while it rises and stays high.
meas tran qdd integ i(vdd) from=0.5n to=5.5n
meas tran qa integ i(va) from=1n to=3n
meas tran qb integ i(vb) from=2n to=4n
meas tran trise trig v(b) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran tfall trig v(b) val=$&half fall=1 targ v(y) val=$&half fall=1

let supply_fj = -qdd * vsup * 1e15
let input_fj = -(qa + qb) * vsup * 1e15
let energy_fj = supply_fj + input_fj
let load_fj = 5e-15 * vsup * vsup * 1e15
let delay_rise_ps = trise * 1e12
let delay_fall_ps = tfall * 1e12
echo "energy_fj = $&energy_fj"
echo "supply_fj = $&supply_fj"
echo "input_fj = $&input_fj"
echo "load_fj = $&load_fj"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
.endc
.end

* Behavioural dual-rail domino cell with set currents, DT and DF as ports.
* Each output is a linear inverter of gain 4 behind 1k, so it equals its node
* at VMT or VMF. Keepers, precharge and branches are fixed currents scaled by
* their gate levels, so they reach their full value at the rails.
.subckt DRAND2_DOM_X1 A_T A_F B_T B_F EN Y_T Y_F VDD VSS DT DF
bout_t drive_t vss v = VMT - 4 * (v(dt) - VMT)
rout_t drive_t y_t 1k
bkp_t vdd dt i = IKPT * (v(vdd) - v(y_t)) / v(vdd)
bkn_t dt vss i = IKNT * v(y_t) / v(vdd)
bpre_t vdd dt i = IPRET * (v(vdd) - v(en)) / v(vdd)
bev_t dt vss i = IEVT * v(a_t) * v(b_t) * v(en) / v(vdd)**3

bout_f drive_f vss v = VMF - 4 * (v(df) - VMF)
rout_f drive_f y_f 1k
bkp_f vdd df i = IKPF * (v(vdd) - v(y_f)) / v(vdd)
bkn_f df vss i = IKNF * v(y_f) / v(vdd)
bpre_f vdd df i = IPREF * (v(vdd) - v(en)) / v(vdd)
bev_f df vss i = (IAF * v(a_f) + IBF * v(b_f)) * v(en) / v(vdd)**2
.ends

* fill_rails: DC current between the rails through FILL1
xfill vdd vss FILL1
vdd vdd 0 {vdd}
vss vss 0 0
.control
op
let current_pa = abs(vdd#branch) * 1e12
echo "rail_current_pa = $&current_pa"
.endc
.end

xdut a b y vdd vss CEL2_SS_X1
.end

* no title instance
xother a b y vdd vss OTHER
.end

* top
.subckt top in out vdd vss
Xamp in out vdd vss amp
Xbias vdd vss ib
+ bias
.ends

* spare: bias alone
Vdd vdd 0 {vdd}
Xbias vdd 0 ib bias
.end

* tone: amp and bias through top
.include cells/top.spice
Vdd vdd 0 {vdd}
Xdut in out vdd 0 top
.control
tran 1n 1u
wrdata tone.dat v(out)
rusage time
.endc
.end

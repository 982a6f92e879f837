* dc: amp alone
Vdd vdd 0 {vdd}
Xamp in out vdd 0 amp
.control
tran 1n 10n
meas tran rise_t when v(out)=0.5 rise=1
meas tran final_v avg v(out) from=8n to=9n
rusage time
.endc
.end

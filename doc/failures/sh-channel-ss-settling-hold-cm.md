# Settling at ss gets worse as the hold CM rises

With Vg raised to 0.22 vdd and xm1 at 1.1 um, channel at ss showed the settling error rising with the hold CM when only the CM-injection capacitor was changed.

| Corner | hold_cm_v | settling_error_pct |
|---|---|---|
| ss_cold | 0.504 | 0.081 |
| ss_cold | 0.523 | 0.096 |
| ss_cold | 0.556 | 0.131 |
| ss_hot | 0.529 | 0.098 |
| ss_hot | 0.548 | 0.111 |
| ss_hot | 0.577 | 0.137 |

The error is the first held value against the value after a 267 ns hold with the clock stopped, and the later value is the smaller one. The target hold CM at ss is 0.625 V, so correcting the CM with the present output stage would take ss settling past the 0.1% row. The mechanism was not isolated. The injection capacitor was sized to keep the ss hold CM near 0.50 to 0.53 V, as the first pass had it, and the CM goal is left open.

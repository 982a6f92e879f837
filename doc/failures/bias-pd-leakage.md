# Power-down leakage of lvt PMOS at ff_hot

In the first draft the lvt PMOS devices (ladder switch, buffer tail and output source, about 36 um in all) sat at VSG = 0 with their drains pulled to vss, and leaked 1.48 uA at ff_hot against 0.5 uA (startup at ff_hot, pd_current_ua).

Fix: every analog PMOS sits on a local rail behind one hvt header that is off in power-down, and the rail is pulled to vss. The same bench now reads 0.047 uA at ff_hot.

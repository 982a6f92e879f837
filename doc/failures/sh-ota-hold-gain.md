# OTA hold gain stuck near 45 dB

The operating point in loop at tt shows where the gain goes. Each output sees 242 kOhm through the NMOS sink (the cascode xkp has gm/gds of 54 over 4.5 kOhm of xsp and xcp) and only 85 kOhm through the PMOS source (xqp at l = 0.5 has gm/gds of 19, and xup at l = 0.35 has gds 226 uS at 0.25 V). With Gm = 2.7 mS that gives 45 dB. 60 dB needs about 370 kOhm per output over the whole swing, so the PMOS side needs some six times its present output resistance.

Three attempts did not get there. A 0.7 um PMOS cascode (140 um wide) gave +2.6 dB at every corner (48.1 dB at tt, 44.9 dB at ff_hot) with 61.5 degrees at ff_hot, but it moved the virtual grounds about 10 mV lower, the hold CM at ss_cold fell to 0.49 V, and channel read a settling error of 0.82% at ss_cold. Doubling the NMOS sinks and mirror inputs and giving the output cascodes their own lower gate bias lost gain (42.5 dB at tt), Gm and ff_hot margin (56.6 degrees). Lowering vbnc for all the NMOS cascodes starved the input flipped voltage followers, which share it, and Gm fell to 1.6 mS at tt.

A longer xup would help most, but it shares its gate with the PMOS mirror diode, and the mirror pole sets the ff_hot reset margin (62.7 degrees). Gain boosting the PMOS cascode needs an inverting amplifier from a node 0.25 V below vdd to one near 0.5 V, and at 1.25 V neither a PMOS nor an NMOS input stage fits without a level shift. This is left open.

# CMFB fast path: systematic offset and its gain limit

With the first CMFB the virtual grounds in the loop bench sat 28 mV below Vg in hold at tt. The error amplifier's operating point showed why: xm1 carried 3.2 uA at the cmc the OTA needs, while a balanced pair would leave it about 5.8 uA, and xm2 ran at the edge of triode (vds 0.16 V against a vdsat of 0.18 V). The pair split 12.3 against 7.4 uA to make up the difference.

Rebalancing (xm1 1.2 um, xm2 8 um with a 4 um xf2) only moved the spread between corners. loop then read -11 mV at tt, -24 mV at ss_cold and +35 mV at ff_hot, and channel moved the ff_hot hold CM to 0.829 V and the ss settling error to 0.19% (ss_cold) and 0.16% (ss_hot). The gain from the virtual-ground CM to cmc is gm of the reference-side PMOS over gm of xm1, about 2. Doubling the tail to 40 uA and the pair to 16 um cut the errors to between -11 and +25 mV but took cm_phase_margin_deg to 25 at ss_cold and 32 at tt. A narrower xm1 (0.5 um) did the same (24 degrees at tt). The CM crossover is close to the cmc and sp poles, so the fast path cannot carry more gain.

The version kept has xm1 at 1.1 um, which buys back the CM margin that the higher Vg costs in reset (47.9 degrees at ss_cold against 44.1 with 1 um).

# OTA input pair in triode at a 0.25 V virtual ground

The first sh_ota fed the PMOS pair straight into NMOS mirror diodes. The diodes sit near 0.6 V, and with the gates at Vg = 0.25 V the pair's source was only about 0.15 V above its drains, so the pair ran at the edge of triode (gds 0.16 mS against gm 0.68 mS at tt). The loop bench at tt read gm_ms = 1.06 and hold_gain_db = 26, and at ff_hot the pair was starved further.

Tying the pair's well to vdd lifted the tail node and gave gm_ms = 2.18 at tt, but ff_hot still had 0.13 V across the pair. The fix makes each mirror input a flipped voltage follower (xda with xca, biased by xia and with xka taking the bias back out), which holds the pair drains near 0.2 V at every corner while the mirror gates move. The pair's well went back to its source. loop then read gm_ms = 2.69 at tt and 2.44 at ss_hot.

# Vr buffer: follower output out of range

The first Vr buffer was a PMOS-input OTA driving an NMOS source follower. At 0.33 V out the follower's gate needs about 0.85 V, above the drain range of the input pair (gate plus |Vth|, about 0.8 V), so the OTA sat in triode and Vr stopped at 0.25 V at tt (operating point of the first bias_gen draft in a scratch deck).

Fix: a two-stage Miller buffer with a common-source NMOS output and a PMOS current source, so the first stage's output only has to reach one NMOS gate drop.

# CMFB slow trim path that averaged the wrong phase

We tried to give the CMFB its DC gain through a second, slow path. A small PMOS pair (1.6 uA tail, 4/1 devices) compared cms with vgref, integrated the error on a 0.8 pF node trim, and trim moved an NMOS (xm3, 12/2) that shared xc with xm1. In loop this worked well: the virtual grounds sat within 0.3 mV of Vg at tt and within 4 mV at every corner, with cm_phase_margin_deg between 58 and 74 once xm1 was widened to 1.5 um and xm2 removed.

Two problems showed up in the channel bench. First, trim starts from vss and the pair slewed it to its 0.55 V working level in about 400 ns. A capacitor from trim to en, sized to kick trim to 0.4 vdd at the enable edge, cut that to under 100 ns. Second, and fatal, the pair integrates cms over both phases, including the CM steps at the start of each phase. With the clock running the hold-phase virtual ground settled 10 to 16 mV above Vg at tt, while after the clock stopped in a long hold it went to Vg. The held CM then differed between the first and the final sample by about 40 mV, and settling_error_pct read 0.12 to 0.49% across corners. Running the pair only in hold made it worse (the hold average is dominated by the step at the start of hold). Sampling cms onto a 200 fF capacitor at the end of hold loaded cms, which has only 100 fF of sense capacitance, and the loop diverged at tt and ff_hot (hold CM 0.90 and 1.28 V).

The path needs its error taken late in hold only, which needs a sampling clock that phase_gen does not give, or a sampler on cms that is small against the sense capacitors and free of charge injection. It was not adopted.

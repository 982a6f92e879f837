# CMFB error amplifier out of range at ff_hot

The first SC CMFB drove a plain NMOS diode from its reference-side PMOS. The diode sits near 0.65 V, above what a PMOS with its gate at 0.27 V can take in saturation, so at ff_hot the pair split only 2:1 with 127 mV at its input and the virtual grounds settled 60 to 95 mV above Vg (loop at ff_hot, v(hddp) and v(rdop)).

The fix gives the CMFB the same flipped voltage follower as the OTA, and cascodes the OTA's NMOS turn-around and PMOS diodes so that their ratios no longer drift with drain voltage. With those, the loop bench's operating points put the virtual grounds 20 to 40 mV from Vg (0.222 V at tt, 0.191 V against 0.229 V at ss_cold, 0.279 V against 0.268 V at ff_hot). That is still the CMFB's low gain at work, and the channel bench shows errors of the same size, which are listed as open.

# Output CM of the third OTA did not settle within the reset

In the channel transient at tt (offset deck, mismatch off), the third attempt's channel ended each reset with its virtual-ground CM at 0.44 to 0.46 V against Vg = 0.31 V once the CM sinks were made small enough for 45 degrees of CM loop margin. The held value stayed correct, but the hold CM moved and the CM sinks' mismatch reached the held value.

Cause: the output CM moves by about 0.45 V between hold (mid-supply) and reset (Vg), and the output and next-stage capacitors dump their charge onto the virtual grounds at the start of each reset, which lifts their CM to about 0.7 V. With fixed sources and a mirror sink that does not follow the CM, only the CM sinks and the catch device can pull it back, at about 40 mV/ns, which takes most of the 12 ns reset.

Fix: not found within the attempt. A differential compensation capacitor (outp to outn with a series resistor) took the CM load off and brought the reset CM to 0.36 V, but cost CM margin at ss_cold (36 degrees). The cells were not adopted. A CMFB that also drives the PMOS sources would give the CM loop authority in both directions.

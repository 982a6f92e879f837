# Drawn channel loses its common mode to wiring

The first drawn sh_channel passed DRC and LVS, but its extracted netlist missed the settling row at tt by a wide margin (channel bench, extracted: -1.27% against 0.0009% on the schematic) and held its common mode at 0.34 V instead of 0.61 V. Every net that touched more than one row went to a met4 trunk at the left edge of the cell, and the CMFB's switches and PMOS sat at the bottom, about 250 um from their 50 fF capacitors at the top. That left 75 to 110 fF of wiring on cms and on the four refresh-capacitor plates, where the schematic assumes 3 fF, and long parallel tracks and trunks coupled the two plates of the same capacitors.

The fix puts each trunk next to the middle of its own stubs, spreads tracks and trunks apart (0.9 and 1.6 um pitch), and moves the switch row, the CMFB's NMOS and its PMOS to the rows just below the capacitor array, with the CMFB's PMOS under its capacitors. cms then carries about 20 fF to vss and the bench reads -0.076% at tt. The hold common mode is still 0.42 V on the extracted netlist (0.61 V on the schematic), and the slow corners still miss (-0.212% at ss_cold, -0.160% at ss_hot), so the CMFB remains sensitive to the wiring on its sense and refresh nodes. Moving the CMFB's switches under their capacitors halved the wiring on the refresh plates (to about 19 fF) but turned the ss_cold figure to +0.215%, which points at the common-mode operating point rather than at one capacitance.

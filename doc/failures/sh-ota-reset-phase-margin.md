# Reset-phase margin at ff_hot

With the flipped voltage followers in place, loop gave dm_phase_margin_reset_deg = 55.3 at ff_hot against the 60 degree row. bias_gen's constant-gm current is about 40% above nominal there and the MIM capacitors are at their low corner, so the reset crossover rose to 186 MHz, where the PMOS mirror path of the OTA adds about 36 degrees.

Shorter PMOS mirror devices, 400 fF on each output, a 90 uA tail and 32 um reset switches each gained one to three degrees and together reached 59.3. A faster follower bias gained 0.2 and a wider C2 reset switch lost 1.5. The step that worked is the opposite one: the C2 switches that close in reset were narrowed from 6 to 3 um, so their resistance puts a zero in the virtual-ground load. loop then read 62.7 degrees at ff_hot and at least 71 at the other corners.

# Folding cascode with a dead state

Before the flipped voltage follower, the pair drains were dropped with a common-gate NMOS between each pair drain and its mirror diode. That circuit has a second DC solution in which the pair drains sit at vdd, the tail has no voltage across it and nothing conducts, because the common-gate device sees only its gate bias minus the diode voltage, which is below threshold. Both the operating point in loop and a 200 ns transient from the idle state (scratch deck with the OTA alone, tt) landed there, and no nodeset or bleed current moved it out.

The flipped voltage follower has no such state, since its input node is pulled down by the mirror device whatever the pair does. It replaced the fold.

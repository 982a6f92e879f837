# Capacitor unit array coupled the two halves of the drawn channel

C1, C2 and C3 of both halves were split into two 0.25 pF units each (w = l = 11.03 um) and drawn as a common-centroid core of six by two units in a ring of 20 dummies, with each capacitor's units point-symmetric about the centre and p and n units in a checkerboard. DRC, LVS and the planted fault passed, but channel_settling on the extracted netlist failed at every corner in the first version (-0.145% at tt, -0.392% at ff_hot) and at ff_hot in the second (-0.190%, `signoff run signoff/channel.toml`).

Cause: the array's routing put p and n nets side by side. Against the landed layout the extraction showed outp to outn growing from 2.2 to 16.1 fF, ap to an from 0 to 8.1 fF and vxp to vxn from 0.5 to 7.7 fF, from adjacent tracks and from bottom-plate stubs that ran under a unit of the other half. Ordering the tracks as a mirror about vss (vxp ap bp vgp outp vss outn vgn bn an vxn) fixed tt and the slow corners but not ff_hot, and the held full-scale value stayed 10 to 18 mV below the landed layout's.

Fix: the array was redrawn so that no wire runs under a unit and no two capacitor nets run side by side. The p units fill the outer columns and the n units the inner ones (ABBA), every unit leaves sideways into met2 lanes beside its column with a vss lane between every two signal lanes, the tracks under the array have a vss shield between every two capacitor nets, and those nets' trunks keep a free slot between them. A draft without the shield lanes and the free trunk slots still held 9 mV less at tt, from about 12 fF across C3p. With them, outp to outn is 2.4 fF, ap to an 0.9 fF and vxp to vxn 1.3 fF, and channel_settling reads 0.023, 0.047, 0.019 and -0.049% at tt, ss_cold, ss_hot and ff_hot with the held value within 2.1 mV of the single-MIM layout's (`signoff run -j 2 signoff/channel.toml`, SIGNOFF PASS). layout/README.md describes the array.

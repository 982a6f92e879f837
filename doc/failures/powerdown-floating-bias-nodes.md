# Bias nodes left floating in power-down

The first whole-circuit powerdown run (tt, both cases) counted three nodes more than 50 mV from a rail: the channels' bias pins ib_a and ib_b (-67 mV with the clock running, 524 mV with it stopped) and nc, the cascode node under the core's n2 branch in bias_gen (-126 mV).

Cause: bias_gen leaves ib_a and ib_b high-impedance in power-down and expected the channels to hold them, while the channel cuts its own side of the pin when it is idle, so nothing held the net. nc sits between two devices that are both off in power-down, and its charge was coupled below ground when en fell.

Fix: an idle channel now pulls its ib pin to vss behind the cut, and bias_gen pulls nc to vss with the other core clamps. The floating-node check of the powerdown bench covers every node of the project's own cells, which is how these were found; a hand-made node list had missed them in the block benches.

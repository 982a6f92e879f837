# OTA with fixed output sources latched high in reset

The third offset attempt (runs/attempts/offset_mismatch-3.md) gave the OTA fixed cascoded PMOS sources and an NMOS mirror of the input current as the only signal sink. The loop bench's operating point then put the reset probe's outputs at 1.29 V with the tail at vdd.

Cause: in reset each output is tied to its own input. A high input CM cuts off the PMOS pair and with it the mirror sinks, while the fixed sources keep pulling the outputs up, so the state holds itself. The CM sinks could not beat the sources, because cmc cannot rise above the gate drop of the CMFB's output follower at about 14 uA.

Fix: a catch device (xgc), a small PMOS from the tail into cmc with its gate at about 0.55 V. Once the input CM comes within a threshold of that level, the tail current flows into cmc and turns the CM sinks hard on. The bench's operating point then found the reset outputs at 0.32 V. The catch also sped up the CM recovery at the start of each reset. It only exists in the attempt's cells, which were not adopted.

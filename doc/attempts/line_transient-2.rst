Line transient: clamp on drive A's gate
=======================================

A PMOS clamp on PGA, gated by the bias line, was added on the schematic and run with the linestep bench at the five corners. The line deviation did not change. Not kept.

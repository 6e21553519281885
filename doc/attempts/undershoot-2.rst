Undershoot: the Miller capacitor CP
===================================

CP slows the pass gate on the edge, so it was changed on the schematic core at slow_hot, 1.2 V, with the loadstep bench.

- rppd of 5 to 20 kOhm in series with CP raised the undershoot to 311 to 480 mV.
- CP cut from 12 to 6 pF gave 195 mV, with 25 degrees of phase margin at 1 mA, below the 45 degrees that the phase margin row needs.

CP stays at 12 pF.

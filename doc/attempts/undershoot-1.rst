Undershoot: extra sinks on V2
=============================

Three circuits were added that pull V2 down while VOUT falls, each on the schematic core at slow_hot and 1.2 V with the loadstep bench (0 to 20 mA, 100 ns edges, 100 pF).

- A PMOS whose gate follows VOUT, with a dead zone, drove an NMOS on V2. The undershoot fell from 267 to 213 mV, and with more gain the loop oscillated or the regulator latched off at start-up.
- A common-gate detector of VOUT's slope with a x20 mirror onto V2 gave 201 mV, but its output device held 3.5 V from gate to drain. Its oxide-safe form gained only 6 mV.
- A dynamic sink into SA through booster A gave 233 mV.

None was kept, because each either broke the gate-stress limit or the start-up, or stayed far above 150 mV.

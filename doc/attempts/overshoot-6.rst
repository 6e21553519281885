Overshoot: level detector with a dead zone
==========================================

The release pull-up that the design keeps senses VOUT's level through 6 pF onto the gate of an NMOS, whose node settles back to a replica's level in about 1 us, so that a climb back after an undershoot reads as no rise. Its drain current is compared with a fixed current (the dead zone), and the excess drives a bounded x18, x2 and x8 chain onto V2 and VFF. Variants were run on the schematic core with the loadstep bench at slow_hot, tt and fast_cold:

- dead zone 1.6 times the rest current (kept): 223 / 149 / 112 mV at 1.2 V (230 mV at slow_hot, 1.0 V). The dead zone fires 12 mV above the recent level at -40 C, 5.6 sigma of the pair's mismatch.
- dead zone 1.27 times, small devices: 113 mV at slow_hot, but 1.7 sigma of mismatch, and a sample whose dead zone closes pulls V2 up by up to 0.3 mA at rest.
- dead zone 1.3 times with cascoded, larger devices: 138 to 142 mV at slow_hot, but the pull-up then fired on the ringing inside the rising step at tt and fast_cold, which raised the undershoot to 175 mV and the settling to 8.7 us; an interlock from the pull-down's gate left the undershoot at 175 mV and the settling at 8.0 us.
- a temperature-stable offset by a resistor, or by degeneration: 120 to 150 mV at slow_hot, but the undershoot there rose to 150 to 155 mV with the resistor, and the loop limit-cycled after the release at tt and fast_cold (2 to 60 mV peak to peak in the last microsecond).

The early onset that slow_hot needs, about 10 mV above the recent level at nUT of 48 mV, is below what the mismatch allows at -40 C, and near it the two bounded paths fire in turn. Kept at 1.6 times.

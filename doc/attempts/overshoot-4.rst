Overshoot: slope-sensed release path at 6 pF
============================================

The slope-sensed release path (RC from VOUT into a diode-connected sense node, a mirror against a dead zone, and a x40 PMOS onto V2 with a x20 copy onto VFF) was kept with the new pull-down on V2 and run on the schematic core at slow_hot, 1.2 V, loadstep bench. With RC raised from 3 to 6 pF the overshoot was 185.6 mV at a third of the path's width, 164.0 mV at full width (7 uA more quiescent current), and 161.5 mV with the output mirror doubled. Probed waveforms showed why: the sense diode carries 1 to 3 uA, so its node has a time constant of about 200 ns against 6 pF, follows VOUT rather than its slope, and the x40 gate node then takes 40 ns to swing. The pull-up reached 20 uA only 60 ns after the edge began. Not kept.

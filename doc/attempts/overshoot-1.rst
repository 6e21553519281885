Overshoot: release path with a current-source load
==================================================

The first release path loaded its gate node D4 with a current source. Over the five corners on the schematic, loadstep bench, the worst overshoot was 149 mV, but VOUT rang at 30 MHz through the release and fell 250 mV below its setting about 100 ns after it. Not kept.

Overshoot: proportional release, 6 against 8 uA
===============================================

A proportional mirror with a dead zone of 6 uA against 8 uA gave 140 mV worst over the five corners on the schematic, loadstep bench. Mismatch turned it on during power-up, and the error bench read -181 to 83 mV at tt over 30 samples, against the 15 mV that the untrimmed error row allows. Not kept.

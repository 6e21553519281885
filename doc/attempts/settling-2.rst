Settling: Cm
============

Cm was cut from 12 to 8, 6 and 4 pF on the schematic at tt and slow_hot, loadstep bench, 1.2 V. VOUT's slow return after the rising edge moved by less than 5 mV, and the undershoot rose by up to 6 mV. Cm stays at 12 pF.

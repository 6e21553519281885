Settling: stage 1 current
=========================

Stage 1's tail and folding sinks were raised 1.5 and 2 times on the schematic at tt and slow_hot, loadstep bench, 1.2 V. VOUT at 5 us after the rising edge moved by 4 mV, and the settling time stayed above 3 us. Not kept.

Settling: drive A's memory
==========================

Drive A holds a V1 step on its gate for about 0.4 us, and the slow tail after the rising edge follows it. Its DC path was raised five times, its diode run at 1 uA and its sink tied to drive B's gate line, each on the schematic at tt and slow_hot with the loadstep bench. The five-times path raised the undershoot at tt from 165 to 236 mV. None of the three was kept.

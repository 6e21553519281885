Line transient: drive A's sink
==============================

Drive A's gate sink was raised three and five times, on the schematic at the five corners with the linestep bench (VIN to the other end of the input range and back in 10 us ramps). The line deviation fell to 85 to 195 mV, but the undershoot at slow_hot rose to 372 to 464 mV. Not kept.

Bias absent: follower on VL
===========================

The follower's gate was moved to VL. VOUT then read 99 to 278 mV with the bias absent over the corners, startup bench, but the pull-down's own gate stood 3.59 V above its drain at fast_cold. Not kept. With the pass gate at VIN, the 3.3 V oxide rating needs VOUT at least VIN - 3.3 V, which is 0.3 V at 3.6 V, so the row cannot hold above VIN = 3.4 V.

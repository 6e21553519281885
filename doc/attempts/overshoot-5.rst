Overshoot: slope current steered by VOUT's level
================================================

The release's slope current (6 pF from VOUT into the common source of a PMOS pair) was steered by a second, slow copy of VOUT's level on one gate: into the pull-up's mirror when VOUT stood above its recent level, and to ground during the climb back after an undershoot. Schematic core, loadstep bench: 349 mV at slow_hot, 268 mV at tt and 229 mV at fast_cold, 1.2 V. Probed waveforms showed the pair's common source following VOUT up, because a PMOS pair biased at 0.3 uA with its gates near ground is in weak inversion and cannot take the coupled current until its source has moved as far as VOUT. Widening the pair's devices 20 and 40 times in W/L gave 349, 262 and 217 mV. Not kept.

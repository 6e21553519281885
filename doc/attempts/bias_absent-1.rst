Bias absent: VOUT pulled to ground
==================================

While the bias is absent VOUT was pulled to ground. The row was met at every corner on the schematic, startup bench, but at fast_cold the pass device then held 3.60 V, above the kit's 3.3 V rating that the gate stress row enforces. Not kept.

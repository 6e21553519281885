Overshoot: dead zone of 6 against 9 uA
======================================

The dead zone was widened to 6 uA against 9 uA. With 1 uA of sense current the worst overshoot was 177 mV, but a 10 us supply ramp still fired the path at slow_cold and the error bench read 42 mV. With 3 uA of sense current, kept, the worst overshoot is 221 mV at slow_hot and 1.0 V on the extracted core. The path must tell a 100 ns release from a 10 us supply ramp by slope alone through one RC high-pass, and its dead zone must hold against three sigma of mismatch, so no setting of this path meets both.

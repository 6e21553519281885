Bias absent: follower on VF
===========================

VOUT is pulled down onto a follower whose gate is on VF, so the pass device stays within 3.3 V. It is kept, and on the extracted core VOUT reads 887 mV at fast_cold, 731 mV at tt and 106 mV at slow_cold with the bias absent, against 100 mV.

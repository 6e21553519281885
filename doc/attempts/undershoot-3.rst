Undershoot: pass device bias and drive A
========================================

Two levers on the speed of the first tens of nanoseconds were tried on the schematic core at slow_hot, 1.2 V, with ``signoff sim signoff/ldo.toml loadstep --corner slow_hot --at vset=1.2 --schematic``, where the unchanged design reads 280 mV.

- A standing pass current 2.5 to 5 times larger gave 227 to 220 mV for up to 40 uA more quiescent current.
- Drive A's gain was raised, which the model shows as the strongest lever (``make reach``, Behavioural model, section Reach of the undershoot row). RA at 60 and 100 kOhm gave 350 and 420 mV, twice DAS's current gave 330 mV, and twice DAS's current with DAL twice as wide gave 310 mV. Each raises GA's rest level and takes booster A's gate swing from the 0.96 V that VIN = 1.6 V leaves it.

None was kept.

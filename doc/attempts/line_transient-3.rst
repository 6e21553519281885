Line transient: supply-slope sink
=================================

A 4 pF capacitor from VIN into an NMOS on PGA sinks from drive A's gate while VIN falls, with a bleed and a clamp. On the schematic the line deviation fell to 65 to 142 mV over the corners, for 13 mV more undershoot at slow_hot. It is kept, and on the extracted core the worst line deviation is 144 mV at slow_hot, 0 mA and 1.2 V, against 60 mV.

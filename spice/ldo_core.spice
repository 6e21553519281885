* elevon-rail core: bias, error amplifier, second stage with boosters, compensation

.subckt ldo_core VIN VSS VREF IBIAS FB VOUT V2 VFF BVI GA GB
xbias VIN VSS IBIAS NSD NCAS PB BVI bias
xstage1 VIN VSS VREF FB V1 PB NCAS NSD stage1
xstage2 VIN VSS V1 V2 VFF SA SB GA GB PB IBIAS stage2

* tcfc network, also the booster coupling
xcm V1 VOUT cap_cmim w=89.4e-6 l=89.4e-6 m=1
xct SA VOUT cap_cmim w=89.4e-6 l=89.4e-6 m=1
xcb SB VOUT cap_cmim w=81.6e-6 l=81.6e-6 m=1
.ends

* elevon-rail core: bias, error amplifier, second stage with boosters, compensation

.subckt ldo_core VIN VSS VREF IBIAS FB VOUT V2 VFF BVI GA GB VL PDN
xbias VIN VSS IBIAS NSD NCAS PB BVI bias
xstage1 VIN VSS VREF FB V1 PB NCAS NSD stage1
xstage2 VIN VSS V1 V2 VFF SA SB GA GB PB IBIAS VOUT PDN stage2
xhold VIN VSS V1 V2 VOUT PB IBIAS VL NCAS hold
xpulldown VIN VSS VOUT V2 PB IBIAS pulldown
xrelease VIN VSS VOUT V2 VFF PB IBIAS V1 NCAS VL release
xstanding VIN VSS VREF VOUT PB standing

* tcfc network, also the booster coupling
* each capacitor is two equal units, since one mim device may not exceed 5,625 um2
xcm1 V1 VOUT cap_cmim w=63.2e-6 l=63.2e-6 m=1
xcm2 V1 VOUT cap_cmim w=63.2e-6 l=63.2e-6 m=1
xct1 SA VOUT cap_cmim w=63.2e-6 l=63.2e-6 m=1
xct2 SA VOUT cap_cmim w=63.2e-6 l=63.2e-6 m=1
xcb1 SB VOUT cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcb2 SB VOUT cap_cmim w=57.7e-6 l=57.7e-6 m=1
.ends

* elevon-rail regulator

.subckt ldo VIN VSS VREF IBIAS EN RANGE VOUT
xcore VIN VSS VREF IBIAS FB VOUT V2 VFF BVI GA GB VL PDN ldo_core
xoutput VIN VSS V2 VFF VOUT PUB VL VF PDN GB GA output
xdivider VOUT VSS FB SEL12 SEL10 divider
xcontrol VIN VSS EN RANGE BVI VL VF PDN PUB SEL12 SEL10 control
.ends

* elevon-rail behavioural model, a drop-in for ldo; the card ldo_va comes with the parameters

.subckt ldo VIN VSS VREF IBIAS EN RANGE VOUT
nmodel VIN VSS VREF IBIAS EN RANGE VOUT VOUT ldo_va
.ends

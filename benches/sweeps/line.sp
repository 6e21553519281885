sweeps: VIN from @low@ to @high@ V and back, @ramp@ s ramps, @load@ A, 100 pF

.param vset=1.2

* en and range follow vin through their pin resistors, so no pin rises above the supply
vin vin 0 pwl(0 @low@ 5u @low@ @rise_end@ @high@ 55u @high@ @fall_end@ @low@)
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ren vin en 1k
rrange vin range 1k
@regulator@
.nodeset v(vout)={vset}
iload vout 0 @load@
cload vout 0 100p

.control
@setup@
save v(vout) v(vin)
tran 2n @stop@
set wr_singlescale
set wr_vecnames
let output = v(vout)
let supply = v(vin)
wrdata @record@ output supply
.endc
.end

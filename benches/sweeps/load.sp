sweeps: load step of 0 to @step@ A and back, @edge@ s edges, @cload@ F

.param vset=@vset@
.param vrange={vset > 1.1 ? vdd : 0}

* pins
vin vin 0 {vdd}
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 {vdd}
ren ensource en 1k
vrange rangesource 0 {vrange}
rrange rangesource range 1k
@regulator@
.nodeset v(vout)={vset}

* step at 1 us, release at 22 us, each edge followed by 21 us at its load
iload vout 0 pwl(0 0 1u 0 @step_end@ @step@ 22u @step@ @release_end@ 0)
cload vout 0 @cload@

.control
@setup@
save v(vout) v(vin)
tran 1n @stop@
set wr_singlescale
set wr_vecnames
let output = v(vout)
let supply = v(vin)
wrdata @record@ output supply
.endc
.end

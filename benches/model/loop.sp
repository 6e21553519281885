model bench: loop gain of the model at the output, 1 mA and 100 pF

.param vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}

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

* the output side drives vout, the feedback side senses it through the probe
nmodel vin 0 vref ibias en range vout sense ldo_va
vprobe vout sense dc 0 ac 0
iprobe 0 vout dc 0 ac 0
iload vout 0 1m
cload vout 0 100p
.nodeset v(vout)={vset} v(sense)={vset}

.control
set wr_singlescale
set wr_vecnames
alter vprobe acmag = 1
ac dec 50 1m 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1m 1g
let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(vout)-ac1.v(vout)*ac2.i(vprobe))+ac1.v(vout)+ac2.i(vprobe)))
let re = real(loop)
let im = imag(loop)
wrdata loop.txt re im
.endc
.end

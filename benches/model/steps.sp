model bench: core steps with its ports held at the operating point, one copy a step

vin vin 0 {vdd}
vref refsource 0 0.5

* the floor rail that the control block would give, which is also PDN's level while enabled
vvlsteps vlsteps 0 {max(0, vdd - 3.0)}

* gate step on booster a, v2 and vout held
rrefg refsource vrefg 10k
ibiasg 0 ibiasg dc 2u
rbiasg ibiasg 0 20meg
cbiasg ibiasg 0 1p
xgate vin 0 vrefg ibiasg fbg voutg v2g vffg bvig gag gbg vlsteps vlsteps ldo_core
rbvig bvig 0 1meg
vfbg fbg 0 dc @fb_q@
vv2g v2g 0 dc @v2_q@
vvffg vffg 0 dc @vff_q@
vvoutg voutg 0 dc @vout_q@
vgag gag 0 pwl(0 @ga_q@ 100n @ga_q@ 101n @ga_step@)
vgbg gbg 0 dc @gb_q@

* vout drop with the booster gates free
rrefo refsource vrefo 10k
ibiaso 0 ibiaso dc 2u
rbiaso ibiaso 0 20meg
cbiaso ibiaso 0 1p
xdrop vin 0 vrefo ibiaso fbo vouto v2o vffo bvio gao gbo vlsteps vlsteps ldo_core
rbvio bvio 0 1meg
vfbo fbo 0 dc @fb_q@
vv2o v2o 0 dc @v2_q@
vvffo vffo 0 dc @vff_q@
vvouto vouto 0 pwl(0 @vout_q@ 100n @vout_q@ 110n @vout_drop@)

* fb steps down and up with the booster gates held
rrefd refsource vrefd 10k
ibiasd 0 ibiasd dc 2u
rbiasd ibiasd 0 20meg
cbiasd ibiasd 0 1p
xdown vin 0 vrefd ibiasd fbd voutd v2d vffd bvid gad gbd vlsteps vlsteps ldo_core
rbvid bvid 0 1meg
vfbd fbd 0 pwl(0 @fb_q@ 100n @fb_q@ 101n @fb_down@)
vv2d v2d 0 dc @v2_q@
vvffd vffd 0 dc @vff_q@
vvoutd voutd 0 dc @vout_q@
vgad gad 0 dc @ga_q@
vgbd gbd 0 dc @gb_q@

rrefu refsource vrefu 10k
ibiasu 0 ibiasu dc 2u
rbiasu ibiasu 0 20meg
cbiasu ibiasu 0 1p
xup vin 0 vrefu ibiasu fbu voutu v2u vffu bviu gau gbu vlsteps vlsteps ldo_core
rbviu bviu 0 1meg
vfbu fbu 0 pwl(0 @fb_q@ 100n @fb_q@ 101n @fb_up@)
vv2u v2u 0 dc @v2_q@
vvffu vffu 0 dc @vff_q@
vvoutu voutu 0 dc @vout_q@
vgau gau 0 dc @ga_q@
vgbu gbu 0 dc @gb_q@

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 310n 0 0.5n
let booster = -i(vv2g)
let drive = v(gao)
let dropv2 = -i(vv2o)
let down = i(vvoutd)
let up = i(vvoutu)
wrdata steps.txt booster drive dropv2 down up
.endc
.end

model bench: core, output block, divider and a lone cm pair with their ports held at the operating point

* pins
vin vin 0 {vdd}
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 {vdd}
ren ensource en 1k
vrange rangesource 0 {vdd}
rrange rangesource range 1k

* core: the booster gates are held through 1 mOhm, or left free with 1 TOhm
xcore vin 0 vref ibias fb voutc v2c vffc bvi ga gb vl pdn ldo_core
vfb fb 0 dc @fb_q@ ac 0
vv2c v2c 0 dc @v2_q@ ac 0
vvffc vffc 0 dc @vff_q@
vvoutc voutc 0 dc @vout_q@ ac 0
vga gasource 0 dc @ga_q@ ac 0
rga gasource ga 1m
vgb gbsource 0 dc @gb_q@ ac 0
rgb gbsource gb 1m
xcontrol vin 0 en range bvi vl vf pdn pub sel12 sel10 control

* output block
xoutput vin 0 v2o vffo vouto pub vl vf pdn gb ga output
vv2o v2o 0 dc @v2_q@ ac 0
vvffo vffo 0 dc @vff_q@
vvouto vouto 0 dc @vout_q@ ac 0

* divider
xdivider voutd 0 fbd sel12 sel10 divider
vvoutd voutd 0 dc @vout_q@

* cm and ct as drawn, each two mim units
@reference_devices@
vcm cmref 0 dc 0 ac 0
vct ctref 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* standing currents, and with each booster pair turned off
op
let i2_rest = i(vv2c)
let ivff_rest = i(vvffc)
let divider_current = -i(vvoutd)
let core_vout_current = -i(vvoutc)
echo core_vout_current = $&core_vout_current
let divider_tap = v(fbd)
echo i2_rest = $&i2_rest
echo ivff_rest = $&ivff_rest
echo divider_current = $&divider_current
echo divider_tap = $&divider_tap
alter vga dc = 0
op
let i2_a_off = i(vv2c)
echo i2_a_off = $&i2_a_off
alter vga dc = @ga_q@
alter vgb dc = @vdd@
op
let i2_b_off = i(vv2c)
let ivff_b_off = i(vvffc)
echo i2_b_off = $&i2_b_off
echo ivff_b_off = $&ivff_b_off
alter vgb dc = @gb_q@

* stage 2 over its whole range
dc vfb @fb_low@ @fb_high@ 100u
let fb_volts = v(fb)
let v2_current = i(vv2c)
let vff_current = i(vvffc)
wrdata stage2.txt fb_volts v2_current vff_current

* pass device with the feed-forward nmos off
alter vvffo dc = 0
dc vv2o @v2_low@ @vdd@ 2m
let gate = @vdd@ - v(v2o)
let current = i(vvouto)
wrdata pass.txt gate current
meas dc v2_full find v(v2o) when current = 20m cross = 1
echo v2_full = $&v2_full
set full_gate = $&v2_full
alter vvffo dc = @vff_q@

* drain dependence at the full-load gate
alter vv2o dc = $full_gate
dc vvouto @drain_low@ @vout_q@ 5m
let drain = @vdd@ - v(vouto)
let current = i(vvouto)
wrdata drain.txt drain current

* feed-forward diode and mirror with the pass device off
alter vv2o dc = @vdd@
dc vvffo 0 1.2 2m
let gate = v(vffo)
let diode = -i(vvffo)
let mirror = -i(vvouto)
wrdata feedforward.txt gate diode mirror
alter vv2o dc = @v2_q@

* small signal, booster gates held
alter vfb acmag = 1
ac dec 20 1m 100meg
let fbv2_re = real(i(vv2c))
let fbv2_im = imag(i(vv2c))
let fbout_re = real(i(vvoutc))
let fbout_im = imag(i(vvoutc))
wrdata ac_fb.txt fbv2_re fbv2_im fbout_re fbout_im
alter vfb acmag = 0

alter vga acmag = 1
ac dec 20 1m 100meg
let gav2_re = real(-i(vv2c))
let gav2_im = imag(-i(vv2c))
wrdata ac_ga.txt gav2_re gav2_im
alter vga acmag = 0

alter vgb acmag = 1
ac dec 20 1m 100meg
let gbboost_re = real(-i(vv2c) - i(vvffc))
let gbboost_im = imag(-i(vv2c) - i(vvffc))
wrdata ac_gb.txt gbboost_re gbboost_im
alter vgb acmag = 0

alter vv2c acmag = 1
ac dec 20 1m 100meg
let v2core_re = real(-i(vv2c))
let v2core_im = imag(-i(vv2c))
wrdata ac_v2.txt v2core_re v2core_im
alter vv2c acmag = 0

alter vcm acmag = 1
alter vct acmag = 1
ac dec 20 1m 100meg
let cm_re = real(-i(vcm))
let cm_im = imag(-i(vcm))
let ct_re = real(-i(vct))
let ct_im = imag(-i(vct))
wrdata ac_cm.txt cm_re cm_im ct_re ct_im
alter vcm acmag = 0
alter vct acmag = 0

* output block gate at no load and at full load
alter vv2o acmag = 1
ac dec 20 1m 100meg
let gate_re = real(-i(vv2o))
let gate_im = imag(-i(vv2o))
wrdata ac_gate_rest.txt gate_re gate_im
alter vv2o acmag = 0
alter vvouto acmag = 1
ac dec 20 1m 100meg
let miller_re = real(i(vv2o))
let miller_im = imag(i(vv2o))
let vout_re = real(-i(vvouto))
let vout_im = imag(-i(vvouto))
wrdata ac_miller_rest.txt miller_re miller_im vout_re vout_im
alter vvouto acmag = 0
alter vv2o dc = $full_gate
alter vv2o acmag = 1
ac dec 20 1m 100meg
let gate_re = real(-i(vv2o))
let gate_im = imag(-i(vv2o))
wrdata ac_gate_full.txt gate_re gate_im
alter vv2o acmag = 0
alter vvouto acmag = 1
ac dec 20 1m 100meg
let miller_re = real(i(vv2o))
let miller_im = imag(i(vv2o))
let vout_re = real(-i(vvouto))
let vout_im = imag(-i(vvouto))
wrdata ac_miller_full.txt miller_re miller_im vout_re vout_im
alter vvouto acmag = 0
alter vv2o dc = @v2_q@

* drives, booster gates free
alter rga 1e12
alter rgb 1e12
alter vfb acmag = 1
ac dec 20 1m 100meg
let gafb_re = real(v(ga))
let gafb_im = imag(v(ga))
wrdata ac_fb_free.txt gafb_re gafb_im
alter vfb acmag = 0
alter vvoutc acmag = 1
ac dec 20 1m 100meg
let gaout_re = real(v(ga))
let gaout_im = imag(v(ga))
let gbout_re = real(v(gb))
let gbout_im = imag(v(gb))
wrdata ac_out_free.txt gaout_re gaout_im gbout_re gbout_im
.endc
.end

Lilbeat common-mode rejection at 50 Hz

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* differential source on each side, common-mode source below both
* The 10 mV differential step comes after the common-mode window.
VCMDC cmdc 0 {vdd/2}
VCMAC cm cmdc sin(0 0.1 50)
VDP inps cm pwl(0 0 30m 0 30.01m 5m)
VDN inns cm pwl(0 0 30m 0 30.01m -5m)

* awake and released
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

* start the level shifters powered down
* The operating-point transient starts from the nodesets. Y of each level shifter is low when
* its output is high, so these start both shifters off, as before a wake (design review R16).
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}

* KLU factors the 7,800 equations faster than the default solver, for the same figures
.options klu

.control
set num_threads=1

* settle awake through a transient
* Newton and gmin stepping fail on the awake amplifier, so the operating point comes from a
* 100 us transient in steps of at most 0.1 us. OUT is then within 2 uV of where 200 us would
* leave it. At 50 us it is still up to 2.2 mV short, so the transient is not cut further.
optran 0 0 0 0.1u 100u 0

* common-mode gain from a 50 Hz transient, not from .ac
* After a transient operating point, ngspice's .ac keeps each npn13G2 junction's C/h from the last
* step (0.1 us) in its conductances: 0.66 uS across the base-emitter junction of an idle lower-pair
* device that carries 1 pA. That moved A1's error by up to 3.6 mV per volt of CM in .ac, where a
* transient finds 3 uV/V, so the CM tone runs in the time domain: 100 mV at 50 Hz, one period to
* settle, one period measured.
tran 50u 32m 0 50u
let w = 2 * pi * 50
let out_ref = v(out) - v(ref)
let e1 = v(inp) - v(xcore.fb1)
let e2 = v(inn) - v(xcore.fb2)
let out_sin = out_ref * sin(w * time)
let out_cos = out_ref * cos(w * time)
let e1_sin = e1 * sin(w * time)
let e1_cos = e1 * cos(w * time)
let e2_sin = e2 * sin(w * time)
let e2_cos = e2 * cos(w * time)
meas tran offset avg out_ref from=10m to=30m
meas tran out_s integ out_sin from=10m to=30m
meas tran out_c integ out_cos from=10m to=30m
meas tran e1_s integ e1_sin from=10m to=30m
meas tran e1_c integ e1_cos from=10m to=30m
meas tran e2_s integ e2_sin from=10m to=30m
meas tran e2_c integ e2_cos from=10m to=30m
meas tran out_before integ out_ref from=11m to=12m
meas tran out_after integ out_ref from=31m to=32m
let offset_mv = 1000 * offset
echo "out_offset_mv = $&offset_mv"

* Fourier components at 50 Hz per volt of CM
let scale = 2 / 20m / 0.1
let acm = scale * sqrt(out_s^2 + out_c^2)

* split the common-mode gain between the input op-amps and the network
* Each input op-amp's error (INP - FB) per volt of CM is its offset slope. Through stage 1
* and the unity stage 2 their difference reaches OUT as -5 (e1 - e2); the rest is the network's.
let a1_slope = 1000 * scale * sqrt(e1_s^2 + e1_c^2)
let a2_slope = 1000 * scale * sqrt(e2_s^2 + e2_c^2)
let opamp_cm = 5 * scale * sqrt((e1_s - e2_s)^2 + (e1_c - e2_c)^2)
let network_cm = scale * sqrt((out_s + 5 * (e1_s - e2_s))^2 + (out_c + 5 * (e1_c - e2_c))^2)
echo "cm_gain = $&acm"
echo "a1_offset_slope_mv_per_v = $&a1_slope"
echo "a2_offset_slope_mv_per_v = $&a2_slope"

* differential gain from the step
* The closed loop is flat to about 23 kHz, so the step's gain is the gain at 50 Hz. Both 1 ms
* averages are taken exactly one period of the CM tone apart, so its ripple drops out of the
* difference. They are integrals over the window, because meas avg ends its window on the next
* time step after it (12.014 ms for 12 ms), which leaves part of the ripple in.
let ad = (out_after - out_before) / 1m / 10m
echo "diff_gain = $&ad"

if abs(offset_mv) < 300
  let cmrr = 20 * log10(abs(ad) / acm)
  let opamp_db = 20 * log10(abs(ad) / opamp_cm)
  let network_db = 20 * log10(abs(ad) / network_cm)
  echo "cmrr_50hz_db = $&cmrr"
  echo "cmrr_opamps_db = $&opamp_db"
  echo "cmrr_network_db = $&network_db"
else
  echo "error: amplifier not at its operating point"
end
.endc
.end

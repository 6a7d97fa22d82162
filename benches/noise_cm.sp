Lilbeat input-referred noise against common mode, 0.5 to 150 Hz

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* differential source in series with INP
VCM cm 0 {vdd/2}
VD inps cm dc 0 ac 1
VZ inns cm dc 0

* awake and released
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

* start the level shifters powered down
* The operating-point transient starts from the nodesets. Y of each level shifter is low when
* its output is high, so these start both shifters off, as before a wake (design review R16).
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}

* common-mode points from 0.2 V to AVDD - 0.2 V
.csparam cm_low=0.2
.csparam cm_high={vdd-0.2}
.csparam cm_step=0.3

.control
set num_threads=1

* settle awake through a transient for every point
* Each noise analysis runs its own 200 us operating-point transient in steps of at most 0.1 us,
* as in the noise bench: the points near ground settle slowly.
option keepopinfo
optran 0 0 0 0.1u 200u 0

* step the common mode, ending with AVDD - 0.2 V
let cm_now = cm_low
let cm_done = 0
while cm_done = 0
  if cm_now > cm_high - 1e-6
    let cm_now = cm_high
    let cm_done = 1
  end
  alter vcm dc = $&cm_now
  noise v(out) vd lin 300 0.5 150
  let vin = 1e6 * inoise_total
  set vin_now = "$&vin"
  setplot previous
  setplot previous
  let offset_mv = 1000 * (v(out) - v(ref))
  echo "noise against common mode: CM $&const.cm_now V, $vin_now uVrms, OUT - REF $&offset_mv mV"
  setplot const
  let cm_now = cm_now + cm_step
end
.endc
.end

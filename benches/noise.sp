Lilbeat input-referred noise, 0.5 to 150 Hz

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

* default sparse solver, because ngspice 45 runs no noise analysis with KLU

.control
set num_threads=1

* settle awake through a transient
* Newton and gmin stepping fail on the awake amplifier, so each operating point comes from a
* transient in steps of at most 0.1 us. ngspice runs that transient again from the nodesets for
* every analysis, so each noise run keeps its own operating point (keepopinfo) for its check
* instead of paying for a separate op.
option keepopinfo
optran 0 0 0 0.1u 100u 0

* mid-supply common mode
noise v(out) vd lin 300 0.5 150 1
let vin = 1e6 * inoise_total
set vin_mid = "$&vin"
write noise_mid.raw
setplot previous
write noise_density.raw
let f_first = frequency[0]
let f_last = frequency[length(frequency) - 1]
set band_low = "$&f_first"
set band_high = "$&f_last"
setplot previous
let offset_mv = 1000 * (v(out) - v(ref))
echo "out_offset_mv = $&offset_mv"
if abs(offset_mv) < 100
  echo "vin_rms_uv = $vin_mid"
  echo "band_low_hz = $band_low"
  echo "band_high_hz = $band_high"
else
  echo "error: amplifier not at its operating point, OUT - REF = $&offset_mv mV"
end

* common mode near ground
* At 0 V both input op-amps saturate at the bottom rail, and the figure is the saturated
* amplifier's. These points settle slowly, so their transients run for 200 us. At the slow corner
* 100 us moved the noise at CM 0 V from 4637 to 480 uVrms, and at CM 0.1 V from 29.21 to 29.61.
optran 0 0 0 0.1u 200u 0
setplot const
let worst = 0
foreach cm 0.1 0.2 0
  alter vcm dc = $cm
  noise v(out) vd lin 300 0.5 150
  let vin = 1e6 * inoise_total
  echo "vin_rms_uv at cm $cm V: $&vin"
  if vin > const.worst
    let const.worst = vin
  end
end
setplot const
echo "vin_rms_low_cm_uv = $&worst"

* common mode 0.8 V, below the handover
* Run last, because each operating-point transient keeps a trace of the analysis before it
* (0.02 % of the noise at CM 0.1 V), and this point must not move the ones near ground.
alter vcm dc = 0.8
optran 0 0 0 0.1u 100u 0
noise v(out) vd lin 300 0.5 150
let vin = 1e6 * inoise_total
set vin_cm08 = "$&vin"
setplot previous
setplot previous
let offset_mv = 1000 * (v(out) - v(ref))
echo "out_offset_cm08_mv = $&offset_mv"
if abs(offset_mv) < 100
  echo "vin_rms_cm08_uv = $vin_cm08"
else
  echo "error: amplifier not at its operating point at CM 0.8 V, OUT - REF = $&offset_mv mV"
end
.endc
.end

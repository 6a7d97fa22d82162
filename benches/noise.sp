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

* start Newton powered down
* Y of each level shifter is low when its output is high, and Newton starts every node at 0 V, so
* without these nodesets it starts awake with A1 and A2 in closed loops and fails (design review R16).
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}

.control
set num_threads=1

* settle powered down, then wake
* Newton and gmin stepping fail on the awake amplifier, and a transient from 0 V with every
* source on at once ends in NaN at some corners, so the awake operating point comes from a
* 200 us transient that starts from the power-down solution, as the amplifier wakes.
alter vben dc = 0
alter vrel dc = 0
optran 1 1 1 0.1u 200u 0
op
let dv = @vdvdd[dc]
alter vben dc = $&dv
alter vrel dc = $&dv
optran 0 0 0 0.1u 200u 0

* mid-supply common mode
op
let offset_mv = 1000 * (v(out) - v(ref))
echo "out_offset_mv = $&offset_mv"
if abs(offset_mv) < 100
  noise v(out) vd lin 300 0.5 150 1
  write noise_mid.raw
  let vin = 1e6 * inoise_total
  echo "vin_rms_uv = $&vin"
  setplot previous
  write noise_density.raw
  let f_first = frequency[0]
  let f_last = frequency[length(frequency) - 1]
  echo "band_low_hz = $&f_first"
  echo "band_high_hz = $&f_last"
else
  echo "error: amplifier not at its operating point"
end

* common mode near ground
* At 0 V both input op-amps saturate at the bottom rail, and the figure is the saturated
* amplifier's.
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
.endc
.end

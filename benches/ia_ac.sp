Lilbeat differential gain at 10 Hz

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* differential input at mid-supply common mode
VCM cm 0 {vdd/2}
VDP inps cm dc 0 ac 0.5
VDN inns cm dc 0 ac 0.5 180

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
* leave it, and the last step, whose C/h the npn13G2 keep in .ac, is the same.
* ngspice runs that transient again from the nodesets for every analysis, so the ac run keeps
* its own operating point (keepopinfo) for the check instead of paying for a separate op.
option keepopinfo
optran 0 0 0 0.1u 100u 0

* gain and phase at 10 Hz
ac lin 1 10 10
let g = real(v(out))
let ph = 180 / pi * cph(v(out))
set gain = "$&g"
set phase = "$&ph"

* check the operating point that the gain was taken at
setplot previous
let offset_mv = 1000 * (v(out) - v(ref))
echo "out_offset_mv = $&offset_mv"
if abs(offset_mv) < 100
  echo "gain = $gain"
  echo "phase_deg = $phase"
else
  echo "error: amplifier not at its operating point, OUT - REF = $&offset_mv mV"
end
.endc
.end

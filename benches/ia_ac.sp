Lilbeat differential gain at 10 Hz
* Row gain. Prints the signed gain: negative when OUT is in antiphase with INP - INN.
.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* differential input at mid-supply common mode
VCM cm 0 {vdd/2}
VDP inps cm dc 0 ac 0.5
VDN inns cm dc 0 ac 0.5 180

* awake and released
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

.control
set num_threads=1
* Newton and gmin stepping fail on the op-amps' closed common-mode loops, so the operating
* point comes from a 200 us transient from the DC sources, in steps of at most 0.1 us (ngspice's
* default of 10 us ends unsettled, and 0.2 us steps stall in the PTAT start-up).
optran 0 0 0 0.1u 200u 0
op
let offset_mv = 1000 * (v(out) - v(ref))
echo "out_offset_mv = $&offset_mv"
let live = abs(offset_mv) lt 100
if live
  ac lin 1 10 10
  let g = real(v(out))
  let ph = 180 / pi * cph(v(out))
  echo "gain = $&g"
  echo "phase_deg = $&ph"
else
  echo "error: amplifier not at its operating point, OUT - REF = $&offset_mv mV"
end
.endc
.end

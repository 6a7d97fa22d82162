Lilbeat common-mode rejection at 50 Hz
* Row cmrr, one mismatch sample a run. Differential gain and common-mode gain at 50 Hz through
* the 10 kOhm sources, REF through 10 ohm.
.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* differential source on each side, common-mode source below both
VCMDC cmdc 0 {vdd/2}
VCMAC cm cmdc dc 0 ac 0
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
if abs(offset_mv) < 300
  ac lin 1 50 50
  let ad = mag(v(out))
  alter @vdp[acmag] = 0
  alter @vdn[acmag] = 0
  alter @vcmac[acmag] = 1
  ac lin 1 50 50
  let acm = mag(v(out))
  let cmrr = 20 * log10(ac1.ad / acm)
  echo "diff_gain = $&ac1.ad"
  echo "cm_gain = $&acm"
  echo "cmrr_50hz_db = $&cmrr"
else
  echo "error: amplifier not at its operating point"
end
.endc
.end

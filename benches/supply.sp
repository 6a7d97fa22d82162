Lilbeat supply current, awake
* Row supply_current: AVDD pin current averaged over 1 ms of a transient with no signal, after
* 1 ms from the operating point. Also prints A3's output-stage quiescent current (design review R7).
.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* inputs at mid-supply, awake and released
VCM cm 0 {vdd/2}
VDP inps cm 0
VDN inns cm 0
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

.save i(vavdd) i(vdvdd) v(out)
.control
set num_threads=1
tran 10u 2m 0 10u
meas tran iavdd avg i(vavdd) from=1m to=2m
meas tran idvdd avg i(vdvdd) from=1m to=2m
let idd_ua = -1e6 * iavdd
let idvdd_ua = -1e6 * idvdd
echo "idd_ua = $&idd_ua"
echo "idvdd_ua = $&idvdd_ua"
.endc
.end

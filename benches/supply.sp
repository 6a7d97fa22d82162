Lilbeat supply current, awake

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* inputs at mid-supply, awake and released
VCM cm 0 {vdd/2}
VDP inps cm 0
VDN inns cm 0
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

* start the level shifters powered down
* The operating-point transient starts from the nodesets. Y of each level shifter is low when
* its output is high, so these start both shifters off, as before a wake (design review R16).
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}

* KLU factors the 7,800 equations faster than the default solver, for the same figures
.options klu

.save i(vavdd) i(vdvdd) v(out)
.control
set num_threads=1

* settle awake through a transient
* Newton and gmin stepping fail on the awake amplifier, so the operating point comes from a
* 100 us transient in steps of at most 0.1 us. The transient after it settles for milliseconds
* before anything is measured.
optran 0 0 0 0.1u 100u 0
tran 10u 2m 0 50u
meas tran iavdd avg i(vavdd) from=1m to=2m
meas tran idvdd avg i(vdvdd) from=1m to=2m
let idd_ua = -1e6 * iavdd
let idvdd_ua = -1e6 * idvdd
echo "idd_ua = $&idd_ua"
echo "idvdd_ua = $&idvdd_ua"
.endc
.end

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

.save i(vavdd) i(vdvdd) v(out) @n.xcore.xa3.xmno.nsg13_hv_nmos[ids] @n.xcore.xa3.xmpo.nsg13_hv_pmos[ids]
.control
set num_threads=1
* Newton and gmin stepping fail on the op-amps' closed common-mode loops, so the operating
* point comes from a 200 us transient from the DC sources, in steps of at most 0.1 us (ngspice's
* default of 10 us ends unsettled, and 0.2 us steps stall in the PTAT start-up).
optran 0 0 0 0.1u 200u 0
tran 10u 2m 0 10u
meas tran iavdd avg i(vavdd) from=1m to=2m
meas tran idvdd avg i(vdvdd) from=1m to=2m
let idd_ua = -1e6 * iavdd
let idvdd_ua = -1e6 * idvdd
* A3's output stage: the smaller of its two device currents is the quiescent current; the rest
* of the larger one flows into the 1 MOhm load (design review R7)
meas tran inout avg @n.xcore.xa3.xmno.nsg13_hv_nmos[ids] from=1m to=2m
meas tran ipout avg @n.xcore.xa3.xmpo.nsg13_hv_pmos[ids] from=1m to=2m
let iq_out_ua = 1e6 * min(abs(inout), abs(ipout))
echo "idd_ua = $&idd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "a3_output_quiescent_ua = $&iq_out_ua"
.endc
.end

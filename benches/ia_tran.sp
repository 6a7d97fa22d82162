Lilbeat differential gain from a transient
* Row gain_typical: 2 mVpp, 10 Hz differential sine at mid-supply common mode. The post script
* fits the 10 Hz component of OUT - REF and of INP - INN over the last two periods.
.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* differential sine, 1 mV peak on each side of the common mode
VCM cm 0 {vdd/2}
VDP inps cm sin(0 0.5m 10 0 0 0)
VDN inns cm sin(0 0.5m 10 0 0 180)

* awake and released
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

.save v(out) v(ref) v(inps) v(inns)
.control
set num_threads=1
* Newton and gmin stepping fail on the op-amps' closed common-mode loops, so the operating
* point comes from a 200 us transient from the DC sources, in steps of at most 0.1 us (ngspice's
* default of 10 us ends unsettled, and 0.2 us steps stall in the PTAT start-up).
optran 0 0 0 0.1u 200u 0
set wr_singlescale
set wr_vecnames
tran 50u 250m 0 100u
wrdata ia_tran.dat v(inps) v(inns) v(out) v(ref)
.endc
.end

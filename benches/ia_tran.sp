Lilbeat differential gain from a transient

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* differential sine, 1 mV peak on each side of the common mode
VCM cm 0 {vdd/2}
VDP inps cm sin(0 0.5m 10 0 0 0)
VDN inns cm sin(0 0.5m 10 0 0 180)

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

.save v(out) v(ref) v(inps) v(inns)
.control
set num_threads=1

* settle awake through a transient
* Newton and gmin stepping fail on the awake amplifier, so the operating point comes from a
* 100 us transient in steps of at most 0.1 us. The transient after it settles for milliseconds
* before anything is measured.
optran 0 0 0 0.1u 100u 0
set wr_singlescale
set wr_vecnames

* 200 steps a period of the 10 Hz sine
* The closed loop follows the input quasi-statically, so 500 us steps give the same gain as 100 us
* steps (4.9999862 at tt) for a fifth of the points.
tran 50u 250m 0 500u
wrdata ia_tran.dat v(inps) v(inns) v(out) v(ref)
.endc
.end

Lilbeat common-mode ramps and steps: junctions while the input pairs hand over under a moving common mode

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* both inputs together, no differential: from AVDD/2 down to AVSS in 50 us (at 3.6 V, 36 mV/us),
* 50 us at AVSS, back to AVDD/2 in 50 us, so the lower pair takes the tail on the way down and
* hands it back on the way up; then a common-mode step of 1.45 V down in 1 us, held for 100 us,
* and back up in 1 us
VINP inps 0 pwl(0 {vdd/2} 20u {vdd/2} 70u 0 120u 0 170u {vdd/2}
+ 220u {vdd/2} 221u {vdd/2-1.45} 320u {vdd/2-1.45} 321u {vdd/2} 400u {vdd/2})
VINN inns 0 pwl(0 {vdd/2} 20u {vdd/2} 70u 0 120u 0 170u {vdd/2}
+ 220u {vdd/2} 221u {vdd/2-1.45} 320u {vdd/2-1.45} 321u {vdd/2} 400u {vdd/2})

* awake and released
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

* start the level shifters powered down, as the overload bench does (design review R16)
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}

* KLU factors the 7,800 equations faster than the default solver
.options klu

.control
set num_threads=1

* settle awake through a transient: Newton and gmin stepping fail on the awake amplifier
optran 0 0 0 0.1u 100u 0

* every node through the ramps and steps, steps of at most 0.1 us: the handover moves the lower
* pair's emitters by over a volt in under a microsecond
save all
tran 0.1u 400u 0 0.1u
write cm_ramp.raw
.endc
.end

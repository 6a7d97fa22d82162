Lilbeat overload: junctions with the output at a rail, and recovery

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* input overloads, 200 us each with 250 us at mid-supply after it, edges of 10 us
* +/-0.6 V differential at CM 0.2 V, AVDD/2 and AVDD - 0.2 V, then each input alone at AVSS and
* at AVDD with the other at mid-supply (an electrode off)
VINP inps 0 pwl(0 {vdd/2}
+ 100u {vdd/2} 110u 0.5 300u 0.5 310u {vdd/2}
+ 550u {vdd/2} 560u -0.1 750u -0.1 760u {vdd/2}
+ 1000u {vdd/2} 1010u {vdd/2+0.3} 1200u {vdd/2+0.3} 1210u {vdd/2}
+ 1450u {vdd/2} 1460u {vdd/2-0.3} 1650u {vdd/2-0.3} 1660u {vdd/2}
+ 1900u {vdd/2} 1910u {vdd+0.1} 2100u {vdd+0.1} 2110u {vdd/2}
+ 2350u {vdd/2} 2360u {vdd-0.5} 2550u {vdd-0.5} 2560u {vdd/2}
+ 2800u {vdd/2} 2810u 0 3000u 0 3010u {vdd/2}
+ 3250u {vdd/2} 3260u {vdd} 3450u {vdd} 3460u {vdd/2}
+ 4600u {vdd/2})
VINN inns 0 pwl(0 {vdd/2}
+ 100u {vdd/2} 110u -0.1 300u -0.1 310u {vdd/2}
+ 550u {vdd/2} 560u 0.5 750u 0.5 760u {vdd/2}
+ 1000u {vdd/2} 1010u {vdd/2-0.3} 1200u {vdd/2-0.3} 1210u {vdd/2}
+ 1450u {vdd/2} 1460u {vdd/2+0.3} 1650u {vdd/2+0.3} 1660u {vdd/2}
+ 1900u {vdd/2} 1910u {vdd-0.5} 2100u {vdd-0.5} 2110u {vdd/2}
+ 2350u {vdd/2} 2360u {vdd+0.1} 2550u {vdd+0.1} 2560u {vdd/2}
+ 3700u {vdd/2} 3710u 0 3900u 0 3910u {vdd/2}
+ 4150u {vdd/2} 4160u {vdd} 4350u {vdd} 4360u {vdd/2}
+ 4600u {vdd/2})

* awake and released
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

* start the level shifters powered down
* The operating-point transient starts from the nodesets. Y of each level shifter is low when
* its output is high, so these start both shifters off, as before a wake (design review R16).
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}

* KLU factors the 7,800 equations faster than the default solver
.options klu

.control
set num_threads=1

* settle awake through a transient
* Newton and gmin stepping fail on the awake amplifier, so the operating point comes from a
* 100 us transient in steps of at most 0.1 us.
optran 0 0 0 0.1u 100u 0

* every node through the overloads
* Each step is kept, not resampled, so a peak of VCE between two grid points still counts.
save all
tran 1u 4.6m 0 2u
write overload.raw
.endc
.end

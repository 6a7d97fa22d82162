Lilbeat loop gain of each op-amp in the amplifier
* Rows pm_a1, pm_a2, pm_a3. The amplifier is built from its blocks so that a voltage source can
* break each op-amp's output from the gain network (Middlebrook voltage injection; the network's
* 100 kOhm and more is far above the op-amps' output impedance). A1 and A2 are also broken
* together, in phase (common-mode loop, feedback factor 1) and in antiphase (differential loop),
* because probing one alone hides the common-mode loop. The post script takes the lowest margin.

* supplies, reference, electrodes
VAVDD avdd 0 {vdd}
VREF refs 0 {vdd/2}
RREF refs ref 10
VCM cm 0 {vdd/2}
RSP cm inp 10k
RSN cm inn 10k

* enables
VENH enh 0 {vdd}
VENHB enhb 0 0

* bias
XPTAT avdd 0 enh enhb ib1 ib2 ib3 ib4 lb_ptat
XSWB avdd 0 ib4 enh enhb vsw vcq lb_swbias

* op-amps, each output through an injection source
XA1 inp fb1 a1o avdd 0 ib1 vsw vcq enh enhb lb_opamp
XA2 inn fb2 a2o avdd 0 ib2 vsw vcq enh enhb lb_opamp
XA3 p3 n3 a3o avdd 0 ib3 vsw vcq enh enhb lb_opamp
VINJ1 o1 a1o dc 0 ac 0
VINJ2 o2 a2o dc 0 ac 0
VINJ3 outn a3o dc 0 ac 0

* gain network, open clamp and load on A3's side of the break
XRN o1 fb1 fb2 o2 n3 p3 outn ref 0 lb_rnet
XCLP a3o ref avdd 0 0 avdd lb_clamp
CLOAD a3o 0 20p
RLOAD a3o 0 1meg

.control
set num_threads=1
* Newton and gmin stepping fail on the op-amps' closed common-mode loops, so the operating
* point comes from a 200 us transient from the DC sources, in steps of at most 0.1 us (ngspice's
* default of 10 us ends unsettled, and 0.2 us steps stall in the PTAT start-up).
optran 0 0 0 0.1u 200u 0
set wr_singlescale
set wr_vecnames
op
let offset_mv = 1000 * (v(a3o) - v(ref))
echo "out_offset_mv = $&offset_mv"

* A1 alone
alter @vinj1[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a1.dat v(a1o) v(o1)

* A2 alone
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a2.dat v(a2o) v(o2)

* A1 and A2 in common mode
alter @vinj1[acmag] = 1
ac dec 40 10 100meg
wrdata stab_cm.dat v(a1o) v(a2o) v(o1) v(o2)

* A1 and A2 in differential mode
alter @vinj2[acphase] = 180
ac dec 40 10 100meg
wrdata stab_dm.dat v(a1o) v(a2o) v(o1) v(o2)

* A3
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 0
alter @vinj3[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a3.dat v(a3o) v(outn)
.endc
.end

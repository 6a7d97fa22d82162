Lilbeat loop gain of each op-amp in the amplifier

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

* op-amps
XA1 inp fb1 a1o avdd 0 ib1 vsw vcq enh enhb lb_opamp
XA2 inn fb2 a2o avdd 0 ib2 vsw vcq enh enhb lb_opamp
XA3 p3 n3 a3o avdd 0 ib3 vsw vcq enh enhb lb_opamp

* loop breaks: voltage injection, current injection, network current sense
* Both injections are needed: a voltage injection alone over-reads the loop gain wherever the
* op-amp's output impedance is not small against the network (design review R18).
VINJ1 o1x a1o dc 0 ac 0
IINJ1 0 o1x dc 0 ac 0
VSNS1 o1x o1 dc 0
VINJ2 o2x a2o dc 0 ac 0
IINJ2 0 o2x dc 0 ac 0
VSNS2 o2x o2 dc 0
VINJ3 outx a3o dc 0 ac 0
IINJ3 0 outx dc 0 ac 0
VSNS3 outx outn dc 0

* gain network, open clamp and load on A3's side of the break
XRN o1 fb1 fb2 o2 n3 p3 outn ref 0 lb_rnet
XCLP a3o ref avdd 0 0 avdd lb_clamp
CLOAD a3o 0 20p
RLOAD a3o 0 1meg

* KLU factors this matrix faster than the default solver, with margins within 0.02 deg
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settle through a transient
* Newton and gmin stepping fail on the op-amps' closed common-mode loops, so the operating
* point comes from a 100 us transient from the DC sources, in steps of at most 0.1 us (ngspice's
* default of 10 us ends unsettled, and 0.2 us steps stall in the PTAT start-up). 100 us leaves
* A3's output within 2 uV of where 200 us would, with the same last step, whose C/h the npn13G2
* keep in .ac. ngspice runs that transient again for every ac run, so the offset is read from
* the first run's own operating point (keepopinfo) instead of a separate op.
option keepopinfo
optran 0 0 0 0.1u 100u 0

* Each analysis starts from an empty plot list and writes its own file. A failed analysis then
* leaves no vectors to write, wrdata stops with an error, and no earlier result is reused.
* The breaks of A1 and A2 together are not run: the small-signal circuit is linear, so the post
* script takes the common-mode and differential runs as the sum and the difference of A1's and
* A2's own, and each of those also writes the other op-amp's nodes. That saves four operating
* points.

* A1 alone, voltage then current
destroy all
alter @vinj1[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a1_v.dat v(a1o) v(o1x) v(inp) v(fb1) v(a2o) v(o2x)
setplot previous
let offset_mv = 1000 * (v(a3o) - v(ref))
echo "out_offset_mv = $&offset_mv"
destroy all
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a1_i.dat i(vinj1) i(vsns1) i(vinj2) i(vsns2)

* A2 alone
destroy all
alter @iinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a2_v.dat v(a2o) v(o2x) v(inn) v(fb2) v(a1o) v(o1x)
destroy all
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a2_i.dat i(vinj2) i(vsns2) i(vinj1) i(vsns1)

* A3
destroy all
alter @iinj2[acmag] = 0
alter @vinj3[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a3_v.dat v(a3o) v(outx) v(p3) v(n3)
destroy all
alter @vinj3[acmag] = 0
alter @iinj3[acmag] = 1
ac dec 40 10 100meg
wrdata stab_a3_i.dat i(vinj3) i(vsns3)
.endc
.end

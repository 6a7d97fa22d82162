Lilbeat drawn op-amp in a unity-gain loop

* supplies and mid-supply
VAVDD avdd 0 {vdd}
VMID mid 0 {vdd/2}

* enables
VENH enh 0 {vdd}
VENHB enhb 0 0

* bias
XPTAT avdd 0 enh enhb ib1 ib2 ib3 ib4 lb_ptat
XSWB avdd 0 ib4 enh enhb vsw vcq lb_swbias
RIB2 ib2 0 1k
RIB3 ib3 0 1k

* op-amp, loop broken between OUT and INN by both injections
XDUT mid inn out avdd 0 ib1 vsw vcq enh enhb lb_opamp
VINJ inn out dc 0 ac 0
IINJ 0 inn dc 0 ac 0

* load
RLOAD out mid 100k
CLOAD out 0 2p

.control
set num_threads=1
* Newton and gmin stepping fail on the awake op-amp in a closed loop, so the operating point
* comes from a 100 us transient from the DC sources in steps of at most 0.1 us. That leaves OUT
* within 1 uV of where 200 us would, with the same last step, whose C/h the npn13G2 keep in .ac. ngspice runs that transient again for every ac run, so the offset is read
* from the first run's own operating point (keepopinfo) instead of a separate op.
option keepopinfo
optran 0 0 0 0.1u 100u 0
set wr_singlescale
set wr_vecnames

* inject a voltage
alter @vinj[acmag] = 1
ac dec 40 10 100meg
wrdata loop_v.dat v(out) v(inn)
setplot previous
let offset_mv = 1000 * (v(out) - v(mid))
echo "out_offset_mv = $&offset_mv"

* inject a current
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
wrdata loop_i.dat i(vinj)
.endc
.end

Lilbeat op-amp input transconductance over common mode

* supplies and enables
VAVDD avdd 0 {vdd}
VMID mid 0 {vdd/2}
VENH enh 0 {vdd}
VENHB enhb 0 0

* bias as in the amplifier; the spare outputs into op-amp input diodes
XPTAT avdd 0 enh enhb ib1 ib2 ib3 ib4 lb_ptat
XSWB avdd 0 ib4 enh enhb vsw vcq lb_swbias
XMD2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMD3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* device under test
* A fresh operating point fails above about 1 V of CM, so the loop gain at 10 kHz comes from one
* slow CM ramp under the injection, fitted in windows by the post script (|A| = gm / 2 pi f Cc).
VCM cm 0 dc 0 pwl(0 0 0.5m 0 14.1m {vdd})
XDUT cm inn aout avdd 0 ib1 vsw vcq enh enhb lb_opamp

* feedback: OUT -400k- INN -100k- SRC, SRC = CM - (MID - CM) / 4 puts INN at CM and OUT at MID
VINJ out aout dc 0 sin(0 20m 10k 0.3m)
RF out inn 400k
RG inn src 100k
ESRC src mid cm mid 1.25

* load as seen by an input op-amp
RLOAD aout mid 100k
CLOAD aout 0 2p

* default sparse solver, because with KLU the operating point at the fast corner ended in
* "timestep too small"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Newton first (the loop has a gain of 5, and CM starts at 0 V, where it converges); a
* settled 200 us transient in steps of at most 0.1 us stands in where it fails.
optran 1 1 1 0.1u 200u 0
let vmax = @vavdd[dc]

* junctions and offset over the whole sweep
dc vcm 0 $&vmax 0.01
write gm_flat_dc.raw

* loop gain at 10 kHz while CM ramps
tran 2u 14.6m 0 2u
wrdata gm_flat_tran.dat v(cm) v(aout) v(out)
.endc
.end

Lilbeat PTAT generator start-up

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VMID mid 0 {vdd/2}

* enable: 1.2 V logic edge at 20 us
VEN en 0 pwl(0 0 20u 0 20.01u {dvdd})
XBUF enb en dvdd 0 sg13g2_buf_1
XLS dvdd avdd 0 enb enh enhb lb_lvlshift

* generator under test
XPTAT avdd 0 enh enhb io1 io2 io3 io4 lb_ptat
VAM1 io1 ib1 0
VAM2 io2 ib2 0
VAM3 io3 ib3 0
VAM4 io4 ib4 0

* its loads: switch bias and three op-amps as followers at mid-supply
XSWB avdd 0 ib4 enh enhb vsw vcq lb_swbias
XA1 mid o1 o1 avdd 0 ib1 vsw vcq enh enhb lb_opamp
XA2 mid o2 o2 avdd 0 ib2 vsw vcq enh enhb lb_opamp
XA3 mid o3 o3 avdd 0 ib3 vsw vcq enh enhb lb_opamp
* loads like the gain network's; they also hold each output while its op-amp is off
RL1 o1 mid 100k
RL2 o2 mid 100k
RL3 o3 mid 100k

* start Newton powered down
* Y of the level shifter is low when its output is high, and Newton starts every node at 0 V, so
* without this nodeset it starts with the generator awake (design review R16).
.nodeset v(xls.y)={vdd} v(xls.x)=0 v(enh)=0 v(enhb)={vdd}

* KLU factors this matrix faster than the default solver, for the same figures
.options klu

.save i(vam1) i(vam2) i(vam3) i(vam4) v(enh)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* enable at 20 us, then 400 us to settle
* Steps of at most 1 us: the enable edge is a breakpoint and the truncation error holds the
* start-up itself to steps of 20 ps to 0.16 us. It reads the same as with 0.2 us steps, in a third
* of the points.
tran 0.1u 420u 0 1u

* off current from the transient's first point, its operating point
let i_off = abs(i(vam1)[0]) + abs(i(vam2)[0]) + abs(i(vam3)[0]) + abs(i(vam4)[0])
let i_off_na = 1e9 * i_off
echo "off current of the four outputs: $&i_off_na nA"
wrdata startup.dat i(vam1) i(vam2) i(vam3) i(vam4) v(enh)
.endc
.end

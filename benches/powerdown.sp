Lilbeat power-down current and junctions

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/build/seq/lb_seq.spice
.include $ROOT/src/lb_seqpwr.sp
.include $ROOT/benches/fixture_ia.inc

* inputs at mid-supply
VCM cm 0 {vdd/2}
VDP inps cm 0
VDN inns cm 0

* sequencer on DVDD: EN low, out of reset, bench clock running
* The clock runs for the last four cycles of the averaging window only, because every edge
* costs the whole macro about 30 time points. VSEQ measures the sequencer's share of DVDD.
VCLK clk 0 pulse(0 {dvdd} 877.9u 10n 10n 15.249u 30.518u)
VRST rst_n 0 {dvdd}
VEN en 0 0
VSEQ dvdd dvdd_seq 0
XSEQ dvdd_seq 0 clk rst_n en bias_en rel valid lb_seqpwr

* start Newton powered down
* Y of each level shifter is low when its output is high, and Newton starts every node at 0 V, so
* without these nodesets it starts awake with A1 and A2 in closed loops and fails (design review R16).
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}
* The sequencer asleep: header off, its rail, reset and clock low. Without these Newton fell back
* to a transient operating point, which stopped at its first time point at ss, -20 C.
.nodeset v(xseq.sleep)={dvdd} v(xseq.xaon.rail_low)={dvdd} v(xseq.vdds)=0 v(xseq.drst_n)=0
.nodeset v(xseq.dclk)=0 v(bias_en)=0 v(rel)=0 v(valid)=0

.control
set num_threads=1

* pin currents, and every node at the operating point
* The transient's first point is the power-down operating point, so the junctions at mid-supply
* come from it and no separate op is run.
save all
tran 10u 1m 0 10u
meas tran iavdd avg i(vavdd) from=0.5m to=1m
meas tran idvdd avg i(vdvdd) from=0.5m to=1m
meas tran iseq avg i(vseq) from=0.5m to=1m
let ipd_na = -1e9 * (iavdd + idvdd)
let idvdd_na = -1e9 * idvdd
let iseq_na = 1e9 * iseq
let clamp_mv = 1000 * abs(v(out)[length(v(out)) - 1] - v(ref)[length(v(ref)) - 1])
echo "ipd_na = $&ipd_na"
echo "idvdd_na = $&idvdd_na"
echo "iseq_na = $&iseq_na"
echo "out_minus_ref_mv = $&clamp_mv"

write powerdown_mid.raw

* junctions over the input common mode
let vmax = v(avdd)[0]
dc vcm 0 $&vmax 0.05
write powerdown_cm.raw
.endc
.end

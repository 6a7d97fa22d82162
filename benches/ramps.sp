Lilbeat supply ramps in either order

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/build/seq/lb_seq.spice
.include $ROOT/src/lb_seqpwr.sp

* AVDD first, DVDD absent
VAA avdd_a 0 pwl(0 0 50u 0 150u {vdd})
VRA refs_a 0 pwl(0 0 50u 0 150u {vdd/2})
RRA refs_a ref_a 10
RDA dvdd_a 0 1meg
VCA cm_a 0 pwl(0 0 50u 0 150u {vdd/2})
RPA cm_a inp_a 10k
RNA cm_a inn_a 10k
CLA out_a 0 20p
RLA out_a 0 1meg
XCA avdd_a 0 dvdd_a inp_a inn_a ref_a out_a ben_a rel_a lilbeat_core
* The logic that drives EN, RST_N and CLK has no supply either, so they sit at 0 V.
XSA dvdd_a 0 0 0 0 ben_a rel_a valid_a lb_seqpwr

* DVDD first, EN low, sequencer out of reset on the bench clock
VAB avdd_b 0 pwl(0 0 50u 0 150u {vdd})
VRB refs_b 0 pwl(0 0 50u 0 150u {vdd/2})
RRB refs_b ref_b 10
* The run starts from 0 V on every node, so DVDD ramps too, ahead of AVDD.
VDB dvdd_b 0 pwl(0 0 10u 0 20u {dvdd})
VCB cm_b 0 pwl(0 0 50u 0 150u {vdd/2})
RPB cm_b inp_b 10k
RNB cm_b inn_b 10k
CLB out_b 0 20p
RLB out_b 0 1meg
XCB avdd_b 0 dvdd_b inp_b inn_b ref_b out_b ben_b rel_b lilbeat_core
* The clock starts shortly before the averaging window, because every edge costs both macros
* about 20 time points.
VCLB clk_b 0 pulse(0 {dvdd} 290u 10n 10n 15.249u 30.518u)
VRSTB rst_b 0 pwl(0 0 10u 0 20u {dvdd})
XSB dvdd_b 0 clk_b rst_b 0 ben_b rel_b valid_b lb_seqpwr

* KLU factors the two macros' equations faster than the default solver. The currents it gives
* differ by under 0.1 pA, inside Newton's 1 pA current tolerance (abstol).
.options klu

.save i(vaa) i(vab) i(vdb) v(out_a) v(ref_a) v(out_b) v(ref_b)
.control
set num_threads=1
* ramp both macros up from zero
* uic starts every node at 0 V with the supplies off, so no operating point is solved.
tran 1u 350u uic
meas tran ia avg i(vaa) from=300u to=350u
meas tran ib avg i(vab) from=300u to=350u
meas tran idb avg i(vdb) from=300u to=350u
let diff_a = v(out_a) - v(ref_a)
let diff_b = v(out_b) - v(ref_b)
meas tran oa avg diff_a from=300u to=350u
meas tran ob avg diff_b from=300u to=350u
let ia_na = -1e9 * ia
let ib_na = -1e9 * (ib + idb)
let oa_mv = 1e3 * abs(oa)
let ob_mv = 1e3 * abs(ob)
echo "idd_avdd_first_na = $&ia_na"
echo "out_ref_avdd_first_mv = $&oa_mv"
echo "idd_dvdd_first_na = $&ib_na"
echo "out_ref_dvdd_first_mv = $&ob_mv"
.endc
.end

Lilbeat wake-up with the sequencer

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* 50 mV differential input at mid-supply common mode
VCM cm 0 {vdd/2}
VDP inps cm 25m
VDN inns cm -25m

* bench clock, reset and enable at DVDD
VCLK clk 0 pulse(0 {dvdd} 10u 10n 10n 15.249u 30.518u)
VRST rst_n 0 pwl(0 0 10u 0 10.01u {dvdd})
VEN en 0 pwl(0 0 100u 0 100.01u {dvdd})

* sequencer
* The RTL stands in here, header and always-on cells included (tb/lb_seq_gated.sv), because
* every wake row reads AVDD, OUT or the enables' timing and none depends on the logic's supply.
* The powerdown and ramps benches put the routed netlist on DVDD.
* One threshold: a band between in_low and in_high passes X to the RTL, and 0-X-1 would
* count as two rising clock edges.
AIN [en rst_n clk] [d_en d_rst_n d_clk] logic_in
.model logic_in adc_bridge in_low={0.5 * dvdd} in_high={0.5 * dvdd} rise_delay=1n fall_delay=1n
ASEQ [d_en d_rst_n d_clk] [d_valid d_rel d_bias_en] null lb_seq_rtl
.model lb_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lb_seq_cosim"]
AOUT [d_valid d_rel d_bias_en] [valid rel bias_en] logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=10n t_fall=10n

* start Newton powered down
* Y of each level shifter is low when its output is high, and Newton starts every node at 0 V, so
* without these nodesets it starts awake with A1 and A2 in closed loops and fails (design review R16).
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}

.control
set num_threads=1

* find the power-down state through a transient
* At fast, Newton, gmin and source stepping fail on the drawn PTAT generator's power-down state,
* and ngspice's fallback transient then starts from their last iterate and stops in its core
* ("timestep too small"). A transient from the nodesets straight away settles there.
optran 0 0 0 0.1u 100u 0

* wake up through the sequencer
save all
tran 1u 2.15m 0 2u
linearize
write wake.raw
.endc
.end

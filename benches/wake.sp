Lilbeat wake-up with the sequencer

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* 50 mV differential input at mid-supply common mode
VCM cm 0 {vdd/2}
VDP inps cm 25m
VDN inns cm -25m

* bench reset and enable at DVDD
VRST rst_n 0 pwl(0 0 10u 0 10.01u {dvdd})
VEN en 0 pwl(0 0 100u 0 100.01u {dvdd})

* bench clock, 32.768 kHz
* The clock reaches only the RTL, so it is made as a logic signal. A pulse source would stop the
* analog solver at every edge and cost the run about 2,000 time points. The first rising edge is
* at 10.006 us, where a 10 ns edge from 10 us crosses DVDD/2 behind the bridges' 1 ns delay.
VCLK clk_rate 0 1
ACLK clk_rate d_clk bench_clock
.model bench_clock d_osc cntl_array=[0 2] freq_array=[32767.547021 32767.547021] duty_cycle=0.5
+ init_phase=61.977849 rise_delay=1n fall_delay=1n

* sequencer
* The RTL stands in here, header and always-on cells included (tb/lb_seq_gated.sv), because
* every wake row reads AVDD, OUT or the enables' timing and none depends on the logic's supply.
* The powerdown and ramps benches put the routed netlist on DVDD.
* One threshold for EN and RST_N: a band between in_low and in_high would pass X to the RTL.
AIN [en rst_n] [d_en d_rst_n] logic_in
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

* KLU factors the 7,800 equations faster than the default solver
.options klu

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

* Lilbeat sequencer power switch
.subckt lb_seqpwr DVDD VSS CLK RST_N EN BIAS_EN REL VALID

* always-on cells: header control, the domain's reset and clock
XAON EN RST_N CLK BIAS_EN VDDS SLEEP DRST_N DCLK DVDD VSS lb_seq_aon

* header
* hv PMOS, 0.1 nA off at ff, 85 C against 14 nA for a 4u lv PMOS. 10u/0.45u: 30 uA at a
* 0.1 V drop at ss, -20 C, 1.08 V, against under 1 uA of average load at 32.768 kHz. The rail
* rises in about 6 ns at tt.
XMH VDDS SLEEP DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* discharge
* Holds the rail at VSS while the header is off, so the reset sense sees it fall on every
* power-down and the domain's outputs read low at the shifters. rhigh, 0.98 MOhm typical in three
* 100 um stripes, empties the rail (about 1.2 pF) in a few microseconds and draws 1.2 uA only
* while the header is on. An hv NMOS switch here left ngspice unable to step past edges at the
* always-on cells' inputs.
XRD VDDS VSS VSS rhigh w=0.5u l=100u b=2

* switched domain: the routed sequencer
XSEQ DCLK DRST_N EN BIAS_EN REL VALID VDDS VSS lb_seq

.ends lb_seqpwr

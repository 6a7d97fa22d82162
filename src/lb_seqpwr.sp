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
* Pulls the rail to VSS while the header is off, so the reset sense sees it fall on every
* power-down and the domain's outputs read low at the shifters. 1u/0.45u: 26 uA at 0.6 V, ss,
* -20 C, which empties the rail (about 1.2 pF) in about 50 ns.
XMD VDDS SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* switched domain: the routed sequencer
XSEQ DCLK DRST_N EN BIAS_EN REL VALID VDDS VSS lb_seq

.ends lb_seqpwr

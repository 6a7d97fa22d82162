* Lilbeat current-switch bias
.subckt lb_swbias AVDD AVSS IB ENH ENHB VSW VCQ
* Long rppd and rhigh carry the bent PCell's stripe length l and bend count b, chosen so that
* leff = (b+1) l + (2 weff/kappa + ps) b keeps the straight length of the first cut.

* reference and NMOS mirror
* unit 2u/16u at 0.25 uA: strong enough inversion that 1.2 mV of VT spread is 1.5 % of current;
* every mirror error moves the VSW drop by the same fraction
XMNR1 IB IB AVSS AVSS sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMNR2 IB IB AVSS AVSS sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMNR3 IB IB AVSS AVSS sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMNR4 IB IB AVSS AVSS sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
* 0.5 uA into the PMOS reference
XMNA1 VPB IB AVSS AVSS sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMNA2 VPB IB AVSS AVSS sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
* 0.5 uA follower sink
XMNF1 VSW IB AVSS AVSS sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMNF2 VSW IB AVSS AVSS sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u

* PMOS mirror, unit 2u/16u at 0.25 uA
* reference 0.5 uA: 1:1 into the VSW branch, so no ratio error reaches the drop
XMPR1 VPB VPB AVDD AVDD sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMPR2 VPB VPB AVDD AVDD sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMPW1 VG VPB AVDD AVDD sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMPW2 VG VPB AVDD AVDD sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMPQ1 VCQ VPB AVDD AVDD sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMPQ2 VCQ VPB AVDD AVDD sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMPQ3 VCQ VPB AVDD AVDD sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMPQ4 VCQ VPB AVDD AVDD sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u

* selft=0 on every npn13G2 here, as in lb_opamp: the self-heating limiter stalls the operating
* point at zero current
* VSW replica: VBE at 0.5 uA plus a PTAT drop, so VSW tracks the tail over temperature (R4)
XQW QB QB AVSS AVSS npn13G2 Nx=1 selft=0
* nine units of the lb_ptat core resistor at half its current: drop = 4.5 x VT ln16, about
* 0.32 V at 27 C, independent of the rppd sheet value
XRS1  VR  RS1  AVSS rppd w=1u l=46.61u b=5
XRS2  RS1 RS2  AVSS rppd w=1u l=46.61u b=5
XRS3  RS2 RS3  AVSS rppd w=1u l=46.61u b=5
XRS4  RS3 RS4  AVSS rppd w=1u l=46.61u b=5
XRS5  RS4 RS5  AVSS rppd w=1u l=46.61u b=5
XRS6  RS5 RS6  AVSS rppd w=1u l=46.61u b=5
XRS7  RS6 RS7  AVSS rppd w=1u l=46.61u b=5
XRS8  RS7 RS8  AVSS rppd w=1u l=46.61u b=5
XRS9  RS8 QB   AVSS rppd w=1u l=46.61u b=5
* level-shift diode, matched to the follower below (same size, current and source voltage)
XMNG VG VG VR AVSS sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* VSW follower
* 8u/1u at 0.5 uA: weak inversion, 1/gm about 60 kOhm
XMFO AVDD VG VSW AVSS sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
* 0.6 pF holds VSW through the switches' base-current steps
XCW VSW AVSS cap_cmim w=20u l=20u

* VCQ stacks for the switch cascodes (R1)
* two stacks of NPN diode and 2u/1u NMOS diode at 0.5 uA each, in parallel to halve the
* output resistance; 2u/1u stands for the op-amp cascode density until that is fixed
XQQ1 QC1 QC1 AVSS AVSS npn13G2 Nx=1 selft=0
XQQ2 QC2 QC2 AVSS AVSS npn13G2 Nx=1 selft=0
XMNQ1 VCQ VCQ QC1 AVSS sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMNQ2 VCQ VCQ QC2 AVSS sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
* 0.6 pF against gate coupling from the cascodes
XCQ VCQ AVSS cap_cmim w=20u l=20u

* power-down
XMDB IB ENHB AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMDP VPB ENH AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMDG VG ENHB AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMDW VSW ENHB AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMDQ VCQ ENHB AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
.ends lb_swbias

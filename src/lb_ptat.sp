* Lilbeat PTAT bias generator
.subckt lb_ptat AVDD AVSS ENH ENHB IO1 IO2 IO3 IO4
* Long rppd and rhigh carry the bent PCell's stripe length l and bend count b, chosen so that
* leff = (b+1) l + (2 weff/kappa + ps) b keeps the straight length of the first cut.

* delta-VBE core, density ratio 16
* Q1 side runs at twice the current on 2 devices against 16: delta-VBE = VT ln16 = 72 mV.
* Each npn13G2 instance has its own area draw (10 %), so Q1 is two devices, not one.
* Layout: 3 x 6 array, Q1A/Q1B on the two centre sites, Q2A..Q2P around them.
* selft=0 on every core device: the model's self-heating limiter returns NaN at zero current
* (power-down, and the start of the amplifier's operating point); at 1 uA the self-heating
* is about 10 mK
XQ1A E1 E1 AVSS AVSS npn13G2 Nx=1 selft=0
XQ1B E1 E1 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2A B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2B B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2C B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2D B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2E B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2F B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2G B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2H B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2I B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2J B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2K B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2L B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2M B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2N B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2O B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
XQ2P B2 B2 AVSS AVSS npn13G2 Nx=1 selft=0
* R = VT ln16 / 1 uA; the lb_swbias drop resistor is nine of these units
XR1 E2 B2 AVSS rppd w=1u l=46.61u b=5   ; 286 um straight

* NMOS pair, equal VGS at equal density forces E1 = E2
* 10u/10u units: weak inversion, 0.7 mV VT spread a unit, 1 % of delta-VBE
XMN1A VN VN E1 AVSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XMN1B VN VN E1 AVSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XMN2 VC VN E2 AVSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u

* cascoded PMOS mirror
* unit 2u/8u at 1 uA: moderate inversion for current matching, VSD held at about 0.35 V
* two units on the Q1 side
XMP1A S1 VP AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMP1B S1 VP AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMP2 S2 VP AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMC1A VN VC S1 AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMC1B VN VC S1 AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMC2 VP VC S2 AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
* cascode gate drop: about 0.27 V at 1 uA; rhigh TC cancels most of the PTAT rise
XRC VP VC AVSS rhigh w=1u l=42.835u b=3   ; 175 um straight

* outputs, one mirror unit each
XMO1 SO1 VP AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMO2 SO2 VP AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMO3 SO3 VP AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMO4 SO4 VP AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMCO1 IO1 VC SO1 AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMCO2 IO2 VC SO2 AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMCO3 IO3 VC SO3 AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMCO4 IO4 VC SO4 AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u

* start-up
* KICK is held low in power-down; on enable MSU pushes current into VN until the running
* core's own mirror copy MSC charges KICK to AVDD. No static path once started.
XMSE SE ENHB AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMSU VN KICK SE AVDD sg13_hv_pmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSC KICK VP AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMSP KICK ENHB AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
* about 100 fF: KICK rises after the core runs, not with the enable edge
XCK KICK AVSS cap_cmim w=8u l=8u

* power-down
XMDP VP ENH AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMDC VC ENH AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMDN VN ENHB AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
* output pull-downs, l = 4 um to keep their leakage out of the output currents when awake
XMDO1 IO1 ENHB AVSS AVSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDO2 IO2 ENHB AVSS AVSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDO3 IO3 ENHB AVSS AVSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDO4 IO4 ENHB AVSS AVSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends lb_ptat

* Lilbeat analog top
.subckt lilbeat_core AVDD AVSS DVDD INP INN REF OUT BIAS_EN REL

* logic input buffers
XBUFB ben_b BIAS_EN DVDD AVSS sg13g2_buf_1
XBUFR rel_b REL     DVDD AVSS sg13g2_buf_1

* level shifters
XLSB DVDD AVDD AVSS ben_b ENH  ENHB  lb_lvlshift
XLSR DVDD AVDD AVSS rel_b RELH RELHB lb_lvlshift

* bias
XPTAT AVDD AVSS ENH ENHB IB1 IB2 IB3 IB4 lb_ptat
XSWB  AVDD AVSS IB4 ENH ENHB VSW VCQ lb_swbias

* input op-amps
XA1 INP FB1 O1 AVDD AVSS IB1 VSW VCQ ENH ENHB lb_opamp
XA2 INN FB2 O2 AVDD AVSS IB2 VSW VCQ ENH ENHB lb_opamp

* difference op-amp, enabled by release (design review R11)
XA3 P3 N3 OUT AVDD AVSS IB3 VSW VCQ RELH RELHB lb_opamp

* gain network
XRN O1 FB1 FB2 O2 N3 P3 OUT REF AVSS lb_rnet

* output clamp, closed while release is low (design review R5)
XCLP OUT REF AVDD AVSS RELHB RELH lb_clamp

* estimated wire loads
* Floorplan: A1 (mirrored), A2 and A3 side by side, each 434 x 851 um with its pins on the bottom
* edge, and a 250 um strip below them for the gain network, bias, shifters and clamp, with the
* network between A1's and A2's inputs. Each load is the route's Manhattan length at about
* 0.2 fF/um of Metal2 over field.
XW01 INP   AVSS cparasitic c=60f     ; pin to A1's input, 300 um
XW02 INN   AVSS cparasitic c=60f
XW03 FB1   AVSS cparasitic c=50f     ; A1 to the network, 250 um
XW04 FB2   AVSS cparasitic c=50f
XW05 O1    AVSS cparasitic c=120f    ; across A1 to the network, 600 um
XW06 O2    AVSS cparasitic c=120f
XW07 P3    AVSS cparasitic c=130f    ; network to A3, 650 um
XW08 N3    AVSS cparasitic c=130f
XW09 OUT   AVSS cparasitic c=215f    ; A3 to the network and the pin, 1080 um
XW10 REF   AVSS cparasitic c=60f
XW11 VSW   AVSS cparasitic c=140f    ; switch bias to three op-amps, 700 um
XW12 VCQ   AVSS cparasitic c=140f
XW13 IB1   AVSS cparasitic c=75f
XW14 IB2   AVSS cparasitic c=50f
XW15 IB3   AVSS cparasitic c=100f
XW16 IB4   AVSS cparasitic c=20f
XW17 ENH   AVSS cparasitic c=155f    ; to three op-amps and the bias, 780 um
XW18 ENHB  AVSS cparasitic c=155f
XW19 RELH  AVSS cparasitic c=110f    ; to A3 and the clamp, 540 um
XW20 RELHB AVSS cparasitic c=110f
XW21 ben_b AVSS cparasitic c=10f
XW22 rel_b AVSS cparasitic c=10f

.ends lilbeat_core

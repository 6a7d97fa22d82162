* Lilbeat op-amp
.subckt lb_opamp INP INN OUT AVDD AVSS IB VSW VCQ ENH ENHB
* Every npn13G2 has selft=0: the model's self-heating limiter returns NaN for a device at zero
* current, which stops the operating point of the whole amplifier. At 2 uA or less a device the
* self-heating it leaves out is below 0.1 K.
* Long rppd and rhigh carry the bent PCell's stripe length l and bend count b, chosen so that
* leff = (b+1) l + (2 weff/kappa + ps) b keeps the straight length of the first cut.

* ---------------------------------------------------------------------------------------------
* bias: IB into an NMOS diode, one 2u/8u unit per 0.5 uA (weak to moderate inversion, VDS down
* to 0.15 V at the tail), NMOS sinks mirrored from it
XMB1  IB IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMB2  IB IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* tail sink IT = 1.5 uA on T, three units like the diode: gm = 29 uS a side, which divides
* every MOS current source's noise; 1 uA left the amplifier at 2.0 uVrms at tt
XMT1  T IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMT2  T IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMT3  T IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* keeper, about 20 nA: W/L 1/50 of the two-unit diode
* It sinks from QS's emitter, not from TL. QS then always conducts, and the relay hands the same
* 20 nA on to TL, so the idle lower branch keeps its DC path. With the keeper on TL, ES and CS were
* held by leakage alone above the handover, and transient operating points stopped with
* "timestep too small" at fast and slow.
XMKP  ES IB AVSS AVSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
* relay pull-up on RLY, two 0.5u/100u on VBQ in series (about 5 nA, W/L a hundredth of the VBQ
* reference): at the slow corner T stays below VCQ - VT at mid-supply, so XMES passes the keeper's
* current from T and QS is off. RLY was then held by leakage alone (about 2e11 Ohm) at whatever
* the wake left, and with the speed-up caps on TL that state cost A1 and A2 most of their loop
* gain (1.3 % of closed-loop gain, 9.4 uVrms of noise). The pull-up holds RLY at AVDD, and the relay
* off, while QS is off, and takes 5 nA from QS's current when it conducts. A sink on QS's collector
* held RLY too, but its current added to the relay's and left TL's idle hold without margin at fast.
XMPU1 PU VBQ AVDD AVDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMPU2 RLY VBQ PU AVDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
* 1 uA into the degenerated PMOS reference VBP
XMBP1 NBP IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBP2 NBP IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 1 uA into the direct folding sources' reference VBD
XMBD1 NBD IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBD2 NBD IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* wake order: the two folding references draw their current through cascodes on the summing
* mirror's cascode gate VBNC, so no folding source turns on before the mirror below it can sink
* (design review R2: a folding node with no sink floats to AVDD). 8u/2u at 1 uA is the density of
* the VBNC replica XMNCD, so NBP and NBD sit on the replica's 0.5 V drop, where the 2u/8u sinks
* are well in saturation.
XMBPC VBP VBNC NBP AVSS sg13_hv_nmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMBDC VBD VBNC NBD AVSS sg13_hv_nmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* 0.5 uA into the plain PMOS reference VBQ (followers and bias stacks, noise not critical)
XMBQ  VBQ IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 0.5 uA sinks of the replica stacks (VCAP, VCLG, VBPC, VBA) and 1 uA of the VBPAB stack
XMSC  VCAPL IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSL  VCLG IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSPC PCG IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSB  VBA IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSA1 VBPAB IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSA2 VBPAB IB AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* degenerated PMOS reference, 1 uA: 16u/32u with 255 kOhm (IR = 0.255 V); the lower pair's
* folding sources copy this density and IR. The large gate areas here and in the folding sources,
* class-AB sources and summing mirror keep their 1/f noise below the input pair's (about
* 1.4 uVrms for the op-amp alone at tt, 0.5 to 150 Hz, against 12 uVrms at 2u/4u)
XMPB  VBP VBP SPB AVDD sg13_hv_pmos w=16u l=32u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XRPB  AVDD SPB AVSS rppd w=3u l=144.24u b=19
* The cascode opens at about half of VBNC, and at fast the lower pair's sources, whose reference
* has a tenth of the direct one's gate area, reached a tenth of their current before VBNC reached
* 90 %. A gate cap on VBP slows them past it.
XMCB  AVDD VBP AVDD AVDD sg13_hv_pmos w=48u l=48u ng=1 as=13.92p ad=13.92p ps=96.58u pd=96.58u   ; about 11 pF
* plain PMOS reference, 0.5 uA in a 2u/8u unit
XMPQ  VBQ VBQ AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ---------------------------------------------------------------------------------------------
* input switching: INB is the internal inverting base
* transmission gate INN to INB, on when ENH; 10u/0.5u each: under 2 kOhm over 0 V to AVDD
XTGN1 INN ENH INB AVSS sg13_hv_nmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XTGP1 INN ENHB INB AVDD sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* power-down: INB joined to INP, so both bases of each pair sit at INP (no reverse VBE)
XTGN2 INP ENHB INB AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XTGP2 INP ENH INB AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---------------------------------------------------------------------------------------------
* direct pair, 2 + 2 Nx=1 for a common-centroid layout; 0.25 uA a device keeps base current
* and its 1/f low
XQD1A FDA INP T AVSS npn13G2 Nx=1 selft=0
XQD1B FDA INP T AVSS npn13G2 Nx=1 selft=0
XQD2A FDB INB T AVSS npn13G2 Nx=1 selft=0
XQD2B FDB INB T AVSS npn13G2 Nx=1 selft=0

* current switch: base VSW (about 0.33 V above the tail at handover)
XQS   CS VSWA ES AVSS npn13G2 Nx=1 selft=0
* emitter switch, gate VCQ: triode (VGS 1.1 V) through the handover, off once T passes
* VCQ - VT, so ES stops near 0.9 V and QS never sees reverse VBE
XMES  ES VCQA T AVSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* QS collector cascode, gate VCQ: 10u/1u is five times the density of the VCQ reference, so
* its VGS is lower and QS keeps VCE of about 0.5 V
XMQC  RLY VCQA CS AVSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* relay: QS's current through a PMOS mirror and an NMOS mirror to the lower pair's sink;
* long devices for 1:1 accuracy (ratio error is gm step at the handover)
* Stacking QS, its cascode and the lower pair would need VLS >= VSW + 0.5 V (VSG >= 0.9 V at
* fast, hot) and VSW + 0.1 + VLS <= AVDD - 0.3 V (VSG <= 0.86 V at slow, cold); no PMOS meets
* both, so the current is relayed and TL only needs the headroom of its own sink.
XMRP1 RLY RLY AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMRP2 RLN RLY AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMRN1 RLN RLN AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMRN2 TL RLN AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* idle hold on TL
* Above the handover the relay still sinks the keeper's 20 nA, less the relay pull-up's 5 nA,
* from TL. XMHP sources more than that, so TL rises until a catch follower takes the rest at a
* base plus one VSG: the
* idle lower pair sits at reverse VBE and carries no current that the clamp could move with CM.
XMHP  TL VBQ AVDD AVDD sg13_hv_pmos w=1u l=40u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; W/L a tenth of the VBQ reference, about 50 nA
XMHC1 AVSS BLP TL TL sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMHC2 AVSS BLN TL TL sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* lower pair, 2 + 2 Nx=1 like the direct pair
XQL1A FLA BLP TL AVSS npn13G2 Nx=1 selft=0
XQL1B FLA BLP TL AVSS npn13G2 Nx=1 selft=0
XQL2A FLB BLN TL AVSS npn13G2 Nx=1 selft=0
XQL2B FLB BLN TL AVSS npn13G2 Nx=1 selft=0

* level shifters, 1 uA each: VLS = VSG + I R, 1.13 to 1.14 V at tt, slow and fast; the PTAT
* current times rppd rises hot while VSG falls
* Below the handover the source's noise current flows through XRLS1 into the lower pair's base,
* so each source copies the degenerated VBP reference (IR 0.255 V) at twice its length and width.
* Undegenerated 8u/16u on VBQ gave 27 uVrms at CM 0.8 V, tt. The followers' own 1/f comes next,
* and their gate sits on INP and INB, where gate area loads A1's feedback node: 10u/10u gave
* 6.4 uVrms each in one op-amp, and at 40u/40u A1's phase margin fell from 64 to 57 degrees.
XMFS1 BLP VBP SFS1 AVDD sg13_hv_pmos w=32u l=64u ng=1 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XRFS1 AVDD SFS1 AVSS rppd w=3u l=144.24u b=19   ; 255 kOhm
XRLS1 BLP XLP AVSS rppd w=1u l=141.61u b=5   ; 220 kOhm
XMLS1 AVSS INP XLP XLP sg13_hv_pmos w=20u l=20u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u   ; 3.3 uVrms of 1/f at CM 0.8 V for 2 degrees of A1's margin
* clamp: a second follower from VCLG on the same source, so BLP <= about AVDD - 0.4 V
XMLC1 AVSS VCLG XLP XLP sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMFS2 BLN VBP SFS2 AVDD sg13_hv_pmos w=32u l=64u ng=1 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XRFS2 AVDD SFS2 AVSS rppd w=3u l=144.24u b=19
XRLS2 BLN XLN AVSS rppd w=1u l=141.61u b=5
XMLS2 AVSS INB XLN XLN sg13_hv_pmos w=20u l=20u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMLC2 AVSS VCLG XLN XLN sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* clamp reference: VCLG = AVDD - 0.4 V - I R - VSG, made like the shifter at half current
XRCL  AVDD CL1 AVSS rhigh w=1u l=146.59u b=3
XRCL2 CL1 CL2 AVSS rppd w=1u l=141.5u b=11   ; twice XRLS1 at half its current
XMCL  VCLG VCLG CL2 CL2 sg13_hv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; half of XMLC1

* ---------------------------------------------------------------------------------------------
* folding sources, 2 uA (IT plus margin)
* The direct pair's sources share the pair's VBE less its VCE (about 0.4 V at fast) under the
* capped folding node. 32u/32u on 128 kOhm needed 0.63 V there, went into triode above CM 2.5 V
* and took a fifth of gm away. Near weak inversion on 86 kOhm (IR 0.17 V at tt, 0.21 V at fast)
* they need 0.33 V; the gate area keeps their 1/f below that of the 32u/32u.
XMFDA FDA VBD SFDA AVDD sg13_hv_pmos w=256u l=16u ng=1 as=74.24p ad=74.24p ps=512.58u pd=512.58u
XRFDA AVDD SFDA AVSS rppd w=3u l=120.75u b=7   ; 86 kOhm
XMFDB FDB VBD SFDB AVDD sg13_hv_pmos w=256u l=16u ng=1 as=74.24p ad=74.24p ps=512.58u pd=512.58u
XRFDB AVDD SFDB AVSS rppd w=3u l=120.75u b=7
* their reference, 1 uA: half width on twice the resistance
XMPD  VBD VBD SPD AVDD sg13_hv_pmos w=128u l=16u ng=1 as=37.12p ad=37.12p ps=256.58u pd=256.58u
XRPD  AVDD SPD AVSS rppd w=3u l=120.53u b=15
* lower pair's sources: 32u/32u (density of the VBP reference, area for 1/f) with 128 kOhm rppd,
* IR = 0.255 V
XMFLA FLA VBP SFLA AVDD sg13_hv_pmos w=32u l=32u ng=1 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XRFLA AVDD SFLA AVSS rppd w=3u l=144.31u b=9
XMFLB FLB VBP SFLB AVDD sg13_hv_pmos w=32u l=32u ng=1 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XRFLB AVDD SFLB AVSS rppd w=3u l=144.31u b=9

* folding cascodes, bulk on source; 96u/4u: low VSG at 1 to 1.5 uA, so a collector sits
* VSGF + VSGC above its emitters below the cap; l = 4 um and the area keep their own 1/f
* noise (0.9 uVrms at 24u/1u) out of the input-referred total
XMCDA GN VGD FDA FDA sg13_hv_pmos w=96u l=4u ng=1 as=27.84p ad=27.84p ps=192.58u pd=192.58u
XMCDB SB VGD FDB FDB sg13_hv_pmos w=96u l=4u ng=1 as=27.84p ad=27.84p ps=192.58u pd=192.58u
XMCLA GN VGL FLA FLA sg13_hv_pmos w=96u l=4u ng=1 as=27.84p ad=27.84p ps=192.58u pd=192.58u
XMCLB SB VGL FLB FLB sg13_hv_pmos w=96u l=4u ng=1 as=27.84p ad=27.84p ps=192.58u pd=192.58u

* cascode gates: VG = min(shifted emitter node, VCAP) + VSGF; two PMOS followers on one source
* node, 0.5 uA; 40u/1u for a low VSGF, since the shifted node nears AVSS at slow and CM = 0
XMGD  VGD VBQ AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMGD1 AVSS GTD VGD VGD sg13_hv_pmos w=40u l=1u ng=1 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XMGD2 AVSS VCAP VGD VGD sg13_hv_pmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMGL  VGL VBQ AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMGL1 AVSS GTL VGL VGL sg13_hv_pmos w=40u l=1u ng=1 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XMGL2 AVSS VCAPL VGL VGL sg13_hv_pmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* emitter-node shift: GT = T + VSGX - VSGC - VSGF, so a folding node sits VSGX above its
* emitters at every corner. XMGX1 rises by VSGX, then cascode and follower replicas at their
* devices' density come back down. The follower XMGD1 pulls VGD down hard, which a constant sink
* could not do: with one, wake-up coupling through the cascodes' gates lifted VGD to the cap and
* the direct pair saw 1.84 V of VCE at slow.
XMGX  XGD VBQ AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u     ; 0.25 uA
XMGX1 AVSS T XGD XGD sg13_hv_pmos w=1u l=16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u    ; VSGX about 1.07 V, strong inversion spreads little
XMGX2 YGD YGD XGD XGD sg13_hv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u   ; a twelfth of a cascode at 0.125 uA
XMGX3 GTD GTD YGD YGD sg13_hv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u   ; a quarter of XMGD1 at 0.125 uA
XMGX4 GTD IB AVSS AVSS sg13_hv_nmos w=1u l=16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 0.125 uA
XMGY  XGL VBQ AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGY1 AVSS TL XGL XGL sg13_hv_pmos w=1u l=16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGY2 YGL YGL XGL XGL sg13_hv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMGY3 GTL GTL YGL YGL sg13_hv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMGY4 GTL IB AVSS AVSS sg13_hv_nmos w=1u l=16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* speed-up caps across the lower shift, 0.87 pF in four 12 um cmim
* When the lower pair takes the tail, TL falls by a VBE and a catch VSG (1.3 V at ss, -20 C,
* 3.6 V) in under a microsecond, and the 0.125 uA sink moved GTL (about 0.2 pF) at 0.6 V/us: VGL
* stayed on the cap and the collectors lagged, 1.48 V of VCE. The caps take about 80 % of TL's
* step straight to GTL, the chain then sets its DC level again. T never steps (it follows the
* common mode), so the direct shift has none. Bottom plate, with its substrate capacitance, on TL.
XCSA GTL TL cap_cmim w=12u l=12u
XCSB GTL TL cap_cmim w=12u l=12u
XCSC GTL TL cap_cmim w=12u l=12u
XCSD GTL TL cap_cmim w=12u l=12u
* cap replica: VCAP = AVDD - 0.38 V - VSGC - VSGF, so a capped folding node sits near
* AVDD - 0.4 V (IR 0.255 V plus 0.15 V for the source); cascode replica at 1/3 width
XRCP  AVDD CP1 AVSS rhigh w=1u l=129.09u b=3
XMCP1 CP2 CP2 CP1 CP1 sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMCP2 VCAP VCAP CP2 CP2 sg13_hv_pmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* lower cap, 0.35 V under VCAP: the lower pair is idle long before its collectors reach it, so
* its folding sources keep their headroom (0.3 V short of it at fast with the common cap)
* The drop is an I R, not a VSG. A full VSG left the idle pair's collectors 0.37 V under its bases
* at mid-supply: the forward-biased base-collector junctions ran the pair in reverse, its current
* grew with CM, and with the pairs' mismatch the offset moved by up to 1.6 mV per volt of CM.
XRCPL VCAP VCAPL AVSS rppd w=1u l=135u b=19   ; 700 kOhm at the 0.5 uA of XMSC

* ---------------------------------------------------------------------------------------------
* summing mirror, wide-swing, 4 uA a side: 48u/32u with 69 kOhm rppd (IR = 0.28 V); the
* gate area is the largest that keeps the mirror pole (about 6 pF on SB) far enough above the
* unity-gain frequency: 72u/48u took the follower's margin from 61 to 54 degrees;
* SB is the diode side (INB collectors), SA the output side and NMOS output gate GN
XMM1  NM1 SB SM1 AVSS sg13_hv_nmos w=48u l=32u ng=1 as=13.92p ad=13.92p ps=96.58u pd=96.58u
XRM1  SM1 AVSS AVSS rppd w=3u l=130.48u b=5
XMMC1 SB VBNC NM1 AVSS sg13_hv_nmos w=32u l=2u ng=1 as=9.28p ad=9.28p ps=64.58u pd=64.58u   ; wide: VDSsat 0.15 V at fast
XMM2  NM2 SB SM2 AVSS sg13_hv_nmos w=48u l=32u ng=1 as=13.92p ad=13.92p ps=96.58u pd=96.58u
XRM2  SM2 AVSS AVSS rppd w=3u l=130.48u b=5
XMMC2 GN VBNC NM2 AVSS sg13_hv_nmos w=32u l=2u ng=1 as=9.28p ad=9.28p ps=64.58u pd=64.58u

* mirror cascode gate
* A cascode replica at 1/8 of the current and width sits on the mirror's own IR plus 0.45 V, so
* the mirror bottoms keep 0.42 to 0.47 V of VDS. The 0.45 V is half rppd (PTAT drop) and half
* rhigh (falling with temperature), which holds it flat where the room for it is flat.
XMNC  VBNC VBQ AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNCD VBNC VBNC SNC AVSS sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XRNC  SNC SNH AVSS rppd w=1u l=138.85u b=27   ; 1.0 MOhm: mirror IR 0.28 V plus 0.22 V
XRNH  SNH AVSS AVSS rhigh w=1u l=75.09u b=3   ; 0.22 V

* class-AB current, 1 uA into GP and a matched 1 uA into the mirror input, so the mirror output
* sinks it back from GN
* The stack above GP must fit inside the output PMOS's VSG (0.80 V at fast): the sources run
* near weak inversion on 0.15 V of degeneration, with three times the old gate area for 1/f.
XMAB1 NAB1 VBA SAB1 AVDD sg13_hv_pmos w=96u l=16u ng=1 as=27.84p ad=27.84p ps=192.58u pd=192.58u
XRAB1 AVDD SAB1 AVSS rppd w=3u l=141.61u b=11   ; 150 kOhm
XMAC1 GP VBPC NAB1 AVDD sg13_hv_pmos w=64u l=2u ng=1 as=18.56p ad=18.56p ps=128.58u pd=128.58u   ; VDSsat 0.13 V at fast
XMAB2 NAB2 VBA SAB2 AVDD sg13_hv_pmos w=96u l=16u ng=1 as=27.84p ad=27.84p ps=192.58u pd=192.58u
XRAB2 AVDD SAB2 AVSS rppd w=3u l=141.61u b=11
XMAC2 SB VBPC NAB2 AVDD sg13_hv_pmos w=64u l=2u ng=1 as=18.56p ad=18.56p ps=128.58u pd=128.58u

* class-AB source reference, 0.5 uA: half width on twice the resistance
* Its noise reaches GP and, through the mirror, GN with opposite signs, and cancels.
XMAR  VBA VBA SAR AVDD sg13_hv_pmos w=48u l=16u ng=1 as=13.92p ad=13.92p ps=96.58u pd=96.58u
XRAR1 AVDD SAR1 AVSS rppd w=3u l=141.61u b=11
XRAR2 SAR1 SAR AVSS rppd w=3u l=141.61u b=11

* class-AB cascode gate
* PCX replicates GP (the output PMOS at its quiescent density) and XMPR2 is a cascode at half
* current, so VBPC = GP - VSG(cascode) + I R. The drop is rhigh, which falls with temperature
* against the PTAT current, because the room left above GP is least at fast. XMPR2 sits 0.2 V
* further from its well than the cascode and reads about 0.07 V more VSG, so I R is 0.38 V for
* a cascode VSD of about 0.3 V. Wells on the sources would remove that offset but cost 3 dB of
* A1's loaded gain at tt.
XMPR1 PCX PCX AVDD AVDD sg13_hv_pmos w=0.6u l=1u ng=1 as=0.17p ad=0.17p ps=1.78u pd=1.78u
XMPR2 VBPC PCG PCX AVDD sg13_hv_pmos w=32u l=2u ng=1 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XRPC  VBPC PCG AVSS rhigh w=1u l=129.09u b=3   ; 770 kOhm, 0.38 V at tt

* floating class-AB pair between GP and GN, 0.5 uA each
XMFN  GP VBNAB GN AVSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMFP  GN VBPAB GP GP sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* translinear stacks at 1 uA: floating-device replicas at twice their width, output replicas
* at 1/5 of the output width for about 5 uA of quiescent current
XMNA  VBNAB VBQ AVDD AVDD sg13_hv_pmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMNA1 VBNAB VBNAB NA1 AVSS sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMNA2 NA1 NA1 AVSS AVSS sg13_hv_nmos w=0.4u l=5u ng=1 as=0.12p ad=0.12p ps=1.38u pd=1.38u
XMPA2 PA1 PA1 AVDD AVDD sg13_hv_pmos w=1.2u l=1u ng=1 as=0.35p ad=0.35p ps=2.98u pd=2.98u
XMPA1 VBPAB VBPAB PA1 PA1 sg13_hv_pmos w=16u l=1u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* output gate clamp
* With the output at AVSS the loop drives GN towards AVDD, and the direct cascode's drain drags
* its folding node with it (2.4 V of VCE at tt). XMGS compares GN with the cascode gate VGD,
* which follows T, and a 100 nA sink holds GX low until GN nears the folding node. XMGC then
* sinks the excess, so no folding node passes about T + 1.25 V (at slow, the highest). XMGS runs
* at a cascode's current density, so it trips where the cascode leaves saturation at every corner.
* A single PMOS from GN had to sit so close to GN's level at CM 0.8 V that its leakage took the
* first stage's gain. A 20 nA sink left GX charged for 35 us after a start from 0 V at slow, and
* the operating-point transient then ended with OUT still slewing.
XMGS  GX VGD GN GN sg13_hv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u   ; a cascode's density at 100 nA
XMGB  GX IB AVSS AVSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u   ; about 100 nA
XMGC  GN GX AVSS AVSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* output, about 5 uA
* Both run in strong inversion for gate drive: the class-AB stack needs VSG 0.75 V at fast above
* GP, and the summing mirror needs GN at 1.0 V or more below it.
XMPO  OUT GP AVDD AVDD sg13_hv_pmos w=6u l=1u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u   ; VSG 0.80 V, gm 41 uS at fast
XMNO  OUT GN AVSS AVSS sg13_hv_nmos w=2u l=5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; VGS 1.1 V at every corner

* Miller: 15 pF each to both output gates, GBW = gm / (2 pi 30 pF), about 150 kHz as a
* follower; the nulling resistors (31 kOhm, above 1/gm of the output) move the zero into the
* left half
* The 10 Hz open-loop gain is GBW / 10 Hz, so GBW sets it: 18 pF left 80.2 dB at slow.
* each cap is four 50 um cmim with joined plates (MIM.g: 75 um a side at most)
XCC1A  OUT CZ1 cap_cmim w=50u l=50u
XCC1B  OUT CZ1 cap_cmim w=50u l=50u
XCC1C  OUT CZ1 cap_cmim w=50u l=50u
XCC1D  OUT CZ1 cap_cmim w=50u l=50u
XRZ1  CZ1 GP AVSS rppd w=1u l=59.37u b=1
XCC2A  OUT CZ2 cap_cmim w=50u l=50u
XCC2B  OUT CZ2 cap_cmim w=50u l=50u
XCC2C  OUT CZ2 cap_cmim w=50u l=50u
XCC2D  OUT CZ2 cap_cmim w=50u l=50u
XRZ2  CZ2 GN AVSS rppd w=1u l=59.37u b=1

* ---------------------------------------------------------------------------------------------
* power-down (ENH low): sources and references off, outputs off, four cascode drains (SA, SB)
* to AVSS; the direct cascodes' gate joins T, so each folding node stays within a VT of T;
* lower-pair bases, level-shifter sources, TL, ES to AVSS
XDP1  VBP ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP16 VBD ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP2  VBQ ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP3  VBPC ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP4  VCAP ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP13 VCAPL ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP5  VCLG ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP6  VBPAB ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP7  GP ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP8  RLY ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP14 VBA ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP15 PCX ENH AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN1  GN ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN2  SB ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN3  VBNC ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN4  VBNAB ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN5  VGL ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN6  BLP ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN7  BLN ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN8  XLP ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN9  XLN ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN10 TL ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN11 ES ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN12 RLN ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* IB to AVSS: A3's bias current is live through the bias phase while A3 is off, and its sinks
* then pulled 1.5 uA out of P3 through the joined tail and about 5 uA from the pull-ups
XDN20 IB ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* VGD to T through a transmission gate (T can sit anywhere from 0 V to AVDD)
XDN13 VGD ENHB T AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP9  VGD ENH T AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* the shift's ends XGD and GTD to T as well, so XMGD1 stays off and no well of the shift sits
* below its drain; YGD between two unbiased replicas settles at T
XDN16 XGD ENHB T AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP11 XGD ENH T AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN17 GTD ENHB T AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP12 GTD ENH T AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN18 XGL ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN19 GTL ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* QS's collector to AVSS: with QS and its cascode both off it has no other DC path
XDN15 CS ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* the clamp's sense node to AVSS, since its sink is off
XDN25 GX ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* the folding references' sink nodes to AVSS: their cascodes and sinks are both off
XDN23 NBP ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN24 NBD ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* T joined to the inverting base, which sits at INP in power-down: the direct pair's emitters
* cannot float away from its bases (reverse VBE), and no DC path reaches the input pins
XDN14 T ENHB INB AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDP10 T ENH INB AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* shared switch bias, passed only while this op-amp is enabled
* A3 is off through the bias phase while VSW and VCQ are live; without these switches its
* power-down pulls drew about 230 uA through QS's cascode and emitter switch. Transmission gates,
* not NMOS alone: with a lone NMOS the awake transient operating point failed at tt whenever
* ENH's first iterate sat low and left VSWA and VCQA floating.
XSNW  VSW ENH VSWA AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSPW  VSW ENHB VSWA AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSNQ  VCQ ENH VCQA AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSPQ  VCQ ENHB VCQA AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN21 VSWA ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XDN22 VCQA ENHB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends lb_opamp

# Design notes

Each design failure met while building Lilbeat, with its cause and the fix that the design now
carries. Failures of the benches themselves are listed after those of the circuits.

## Circuits

### PTAT generator: no power-down operating point at the fast corner
The operating point of the powered-down generator (fast, 85 C) ended in "timestep too small"
after the npn13G2 self-heating limiter returned NaN. The delta-VBE core pair Q1A/Q1B carries no
current in power-down, and the model's thermal node has nothing to settle on there. The fix is
`selft=0` on those two instances only, noted beside them. At 1 uA their self-heating is about
10 mK, so nothing else changes.

### Level shifter: OUTH followed AVDD during a ramp with DVDD absent
With DVDD absent and AVDD ramping up in 100 us, OUTH rose with AVDD to 0.80 V (tt) and 0.97 V
(slow) before it settled low. Below threshold nothing pulled the ratioed node Y up, so the
inverter chain started from the wrong side. A 36 um2 cap_cmim from Y to AVDD now carries Y up
with the ramp. The peak is 0.30 V (tt), 0.45 V (slow) and 0.15 V (fast), well below the
threshold of the switches that OUTH drives.

### Op-amp: the lower pair is relayed, not stacked
Stacking QS, its cascode and the lower pair needs a follower VSG of at least 0.9 V at fast and
hot (VLS >= VSW + 0.5 V at CM = 0) but at most 0.86 V at slow and cold (VSW + 0.1 V + VLS <=
AVDD - 0.3 V). The hv PMOS VSG spreads by about 0.16 V between those corners, so no size holds
both. QS's collector current is relayed to the lower pair's own sink through a PMOS and an NMOS
mirror instead. The tail current is still one current, steered by QS.

### Op-amp: 1/f noise of the MOS current sources
The first cut, with 2u/4u to 6u/4u folding sources, class-AB sources and summing mirror,
had 12.2 uVrms of input noise over 0.5 to 150 Hz for one op-amp, almost all MOS 1/f. At
1.5 uA an hv PMOS runs with gm/ID of about 4, so 0.25 V of degeneration divides its 1/f current
by only about 2. Gate area does the rest: the folding sources and their reference are now
24u/32u and 16u/32u, the summing mirror 48u/32u with 0.24 V of degeneration, and the folding
cascodes 96u/4u. One op-amp now has 1.41 uVrms. The summing mirror cannot grow further: at
72u/48u its gate capacitance took the follower's phase margin from 61 to 54 degrees.

### Noise: attempts on the integrated-noise row
The row is 2.0 uVrms over 0.5 to 150 Hz at every corner. Each attempt below was run with the
noise bench of `signoff/lilbeat.toml`.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | first cut, 2u/4u to 6u/4u MOS current sources | 17.2 | not run | not run |
| 2 | gate areas of the sources and mirror raised (above) | 1.98 | 2.03 | 2.80 |
| 3 | tail current 1.5 uA, folding sources 2 uA, Miller caps 18 pF | 1.65 | 1.67 | no operating point |

All figures are in uVrms. The third attempt raised gm of each pair by half, so the noise of every
MOS source divides by 1.5 once referred to the input. It costs about 1.8 uA an op-amp. The
18 pF Miller caps and a 31 kOhm nulling resistor keep the unity-gain frequency near 110 kHz
and the follower's margin at 64 degrees.

### Gain at the fast corner
At fast (3.6 V, 85 C) the signed gain at 10 Hz was 4.77 to 4.80, below the 4.9 limit, and A1's
open-loop gain under the gain network's load was only about 45 dB (design review R15, R20). The
class-AB source stack above GP did not fit inside the output PMOS's VSG (0.595 V at ff, 85 C,
against about 0.74 V needed), so its cascode sat in triode. Even at tt the class-AB sources, in
strong inversion at W/L 0.5, had 0.2 V of VDS against 0.29 V of VDSsat. The output PMOS is now
6u/1u (VSG 0.80 V, gm 41 uS at fast), the class-AB sources run near weak inversion on 0.15 V of
degeneration with three times the gate area, and the cascode gate VBPC comes from a replica of
GP less one cascode VSG plus an rhigh drop. The drop is rhigh because it falls with temperature
against the PTAT current, and the room above GP is least at fast. An rppd drop there left only
25 mV of window. Putting the cascode wells on their sources cost 3 dB of loaded gain at tt, so
they stay on AVDD. The output NMOS is 2u/5u, so GN sits at 1.1 V, above the summing mirror's
compliance. A1's loaded open-loop gain at 10 Hz is now above 80 dB at every corner.

### Miller capacitance and the 10 Hz gain
With a dominant pole well below 10 Hz, the open-loop gain at 10 Hz is the unity-gain frequency
divided by 10 Hz. With 18 pF Miller caps it was 80.2 dB at slow, so they are now 15 pF, four
50 um cap_cmim each.

### Transconductance dip through the handover at the slow corner
At slow (3.0 V, -20 C) |A(10 kHz)| fell from 8.8 to 4.2 at a common mode of 0.9 V, a spread of
119 % against 25 % (design review R13). The lower pair's level shift was VSG + VBE, 1.43 to
1.68 V over the corners, so the clamp follower took over while the lower pair still carried most
of the tail current, and the follower gain fell to 0.45. The level shift is now the follower's
VSG plus 220 kOhm of rppd at its PTAT current, 1.13 to 1.14 V at every corner, and the clamp
replica is made the same way. The followers are 10u/10u, and their sources 8u/16u, for 1/f.

### Idle lower pair near mid-supply
With the level shift near 1.2 V the clamp takes over at CM = AVDD - 0.4 V - VLS, within 50 mV of
the operating point, and the keeper's current in the idle pair turned CM into offset (design
review R21). TL is now pulled up by about 50 nA, more than the keeper's 20 nA that the relay
passes on, until catch followers hold it one VSG above the bases. The idle pair then sits at
reverse VBE and carries nothing. On 12 mismatch seeds at tt the steepest local offset slope over
CM 1.2 to 2.0 V fell from 0.27 mV/V to 0.03 mV/V.

### VCE of the direct pair at the slow corner
With its collector at VSGF + VSGC above the emitters, the direct pair saw 1.47 V of VCE at slow
and at ss, -20 C, 3.6 V (design review R14, R22). Each cascode gate now follows its emitter node
through a shift stage, a strong-inversion follower that rises by VSGX followed by replicas of
the cascode and of the gate follower that come back down, so a folding node sits VSGX (about
1.07 V) above its emitters at every corner. The shift sits ahead of the minimum with VCAP, so at
CM = AVDD the capped folding node keeps its headroom. A first version pulled VGD down with a
0.25 uA sink only, and coupling through the cascodes' gates lifted VGD to the cap during the
wake-up (1.84 V of VCE at slow); the gate follower now pulls VGD down itself. At slow and CM = 0
the shifted node reaches AVSS, so the gate followers are 40u/1u.

### Lower pair's folding sources at fast
At ff, 85 C, 3.0 V the lower pair's folding sources went into triode before the handover, and gm
dipped. The lower pair's cascodes are now capped one VSG under VCAP; the lower pair is idle long
before its collectors reach that cap.

### gm_flat at fast: attempts
At fast (ff, 3.6 V, 85 C, bcs) |A(10 kHz)| fell from 16.2 to 12.6 above a common mode of 2.5 V,
a spread of 29.0 % against 25 %. A DC sweep of the gm_flat deck with the folding nodes and the
devices' VDS and VDSsat probed shows the cause. From CM 2.5 V up the cascode gate VGD rests on
the cap at 2.72 V and the direct pair's folding nodes sit at 3.23 V, 0.37 V under AVDD. The
folding sources XMFDA and XMFDB (32u/32u on 128 kOhm, 2.7 uA and IR 0.31 V at fast) then had
0.13 V of VDS against 0.36 to 0.41 V of VDSsat, so VDS - VDSsat reached -0.29 V. Their current
fell from 2.70 to 2.05 uA and the cascodes' from 1.70 to 1.02 uA, while the pair's current
(1.02 uA a side) and its gm stayed flat. In triode a source is little more than its resistor,
about 150 kOhm against the cascode's 1/gm of 42 kOhm, so a fifth of the signal current was lost.
The same happened at tt (-0.15 V, 17.4 %) and at slow (-0.05 V, 9.9 %).

The cap is not the fault. At CM = AVDD the pair's VBE is only 0.55 V at fast, and a cap at
AVDD - 0.37 V leaves the pair 0.19 V of VCE, so the source and its resistor cannot have more
room there. Lowering the cap (attempt 1) kept gm flat up to CM 3.35 V and then saturated the
pair. The direct pair's sources now need less room instead: 256u/16u near weak inversion on
86 kOhm, mirrored from a reference of their own (VBD, 128u/16u on 172 kOhm at 1 uA). The lower
pair's sources stay on VBP. Room each source needs before it loses 1 % of its current:

| source | tt | slow | fast |
|---|---|---|---|
| 32u/32u on 128 kOhm | 0.51 V | 0.42 V | 0.63 V |
| 256u/16u on 86 kOhm | 0.27 V | 0.22 V | 0.33 V |

Since the cascodes no longer starve, they carry 1.67 uA under the cap at fast, and the capped
node sits at AVDD - 0.34 V. The new sources lose 0.7 % of their current there.

| attempt | change | view | tt | slow | fast |
|---|---|---|---|---|---|
| 0 | none | schematic | 17.4 | 9.9 | 29.0 |
| 1 | cap replica's rhigh doubled (XRCP), to find the cause | schematic | not run | not run | 1586 (pair saturated above CM 3.4 V, VCE 6 mV) |
| 2 | direct folding sources 256u/16u on 86 kOhm, own reference VBD | schematic | 4.8 | 5.2 | 7.9 |
| 2 | as above | extracted | 4.9 | 5.3 | 8.0 |

Figures are the spread in %. With attempt 2 the largest VCE over CM is 1.241 V at slow, and the
direct pair keeps 0.219 V of VCE at CM = AVDD at fast (0.262 V tt, 0.317 V slow). On the
schematic, noise went from 1.63 to 1.54 uVrms at fast and from 1.51 to 1.65 uVrms at tt, and is
1.37 uVrms at slow. The new reference adds 1 uA an op-amp, and the supply current at tt is now
88.5 uA (85.4 uA before) against 90 uA. At fast the extracted ia_ac and noise runs stop in the
power-down operating point, as they did before this change: the extracted npn13G2 lose their
selft=0. With selft=0 put back into the extracted netlist by hand they give a gain of 5.0001 and
1.55 uVrms.

### Op-amp: folding sources on before the summing mirror on wake
Design review R2 asks that each op-amp bias its summing mirror before its folding sources, since
a folding source with no sink below it lifts its folding node towards AVDD. The wake bench now
times it: from each op-amp's enable, VBNC (the mirror's cascode gate) reaching 90 % of its final
value against the first folding source reaching 10 % of its current (I R across its
degeneration rppd). Before any change the lower pair's sources got there 1.42 us before VBNC at
tt, because VBNC is charged by 0.5 uA while VBP, with a tenth of VBD's gate area, falls fast.

| attempt | lead at tt | slow | fast |
|---|---|---|---|
| none (VBD and VBP sinks straight from IB) | -1.42 us | | |
| both references' sinks through cascodes on VBNC | +0.61 us | +1.81 us | -0.23 us |
| the cascodes' gate on VBNC through 2 MOhm and 20u/20u of gate | | | VBNC itself at 90 % after 12.5 us: the RC drew all of VBNC's 0.5 uA, withdrawn |
| cascodes on VBNC and 48u/48u of PMOS gate on VBP | +4.54 us | +7.02 us | +2.71 us |

The cascodes open at about half of VBNC, so on their own they only order the turn-on while the
folding gates slew; the gate cap on VBP keeps the lower pair's sources behind at fast too. The
largest VCE over the wake-up did not move (1.09, 1.12 and 1.07 V). The lead is the project row
wake_order.

The first sign-off run with the cascodes lost CMRR sample 9 at tt: its awake transient operating
point stopped with "timestep too small". Between two devices that are both off, the cascodes'
source nodes NBP and NBD were held only by leakage in power-down, the pattern that had stopped
operating points before. Each now has a power-down switch to AVSS, and samples 1 to 10 all give
a figure again (77.7 dB worst).

With the switches, the next whole run lost the power-down operating point at fast in every deck
that starts from it (powerdown, noise, ia_ac and the model's transistor run): dynamic and true
gmin stepping and source stepping failed, then the transient fallback stopped. The same deck
without the two switches converged by true gmin stepping, so the solution was marginal before.
The fixture now gives Newton each op-amp's power-down values of VBP, VBD, VBNC, NBP and NBD as a
`.nodeset` (the same cure as for the level shifters, design review R16), and that deck converges
with the switches in place.

The switches also settled the awake state. The noise bench takes it from a 200 us transient after
power-down. Run by hand at tt with 600 us instead, the op-amp without the switches read 1.749
uVrms against 1.536 after 200 us, most of the change in the summing mirror's output half, so that
state was still drifting. With the switches the figure is the same to five digits after 200 and
after 600 us at every corner: 1.4286 (tt), 1.3429 (slow) and 1.5447 uVrms (fast).

### Shared bias of an op-amp that is off
A3 is off through the bias phase while VSW and VCQ are live. Its power-down switches then drew
228 to 258 uA through QS's cascode and emitter switch, and pulled P3 to about 0.3 V (design
review R23). VSW and VCQ now reach each op-amp's QS, XMQC and XMES through transmission gates on
that op-amp's own enable, and IB is pulled to AVSS in power-down. Without the latter, A3's live
bias current let its tail draw 1.5 uA out of P3 through the joined tail. With NMOS switches alone
the awake transient operating point failed at tt whenever ENH's first iterate sat low.

### PTAT generator and op-amp in power-down at the slow corner
Powered down at -20 C, the operating point of the whole amplifier ended in NaN, reported at the
PTAT's Q1A. Nodes held only by leakage of a few femtoamperes (the op-amps' cascode and class-AB
source nodes among them) left the matrix singular. The sign-off's SPICE options now add 1 TOhm
from every node to ground (rshunt), which adds at most a few nanoamperes to the power-down
current. Pull-downs on the PTAT core emitters were tried as well and made it worse: the first
time point of the wake-up transient then failed at Q1A at tt, so they were taken out.

### Op-amp: emitters and collectors floating in power-down
In power-down, with both bases of the direct pair joined to INP, its emitter node T had no DC
path, and the operating point left it 1.6 V above the bases at INP = 0 V (reverse VBE above the
1.5 V limit). QS's collector, with QS and its cascode off, was likewise undefined. A switch now
joins T to the inverting base (at INP in power-down), and another pulls QS's collector to AVSS.

### Op-amp: rppd body on AVDD
The first cut tied the body terminal of the PMOS-side degeneration resistors to AVDD. The rppd
lies over the substrate, which is AVSS, and the model warned about the body voltage. Every
rppd now has its body on AVSS.

### Operating point of the whole amplifier
Newton, gmin stepping and source stepping all fail once an op-amp closes a unity-gain loop,
and that includes the common-mode loops of A1 and A2. ngspice then ran a 10 us transient for the
operating point, which ended with the follower 35 mV off and the output stage in a state that
looked plausible. With no self-heating (below) and a 200 us transient in steps of at most
0.1 us, the operating point matches a transient from power-down to within 1 uV. Steps of
0.2 us stall in the PTAT start-up. The benches set this explicitly, and since the run-cost work
(below) they stop that transient at 100 us, where OUT is within 2 uV of the 200 us value; the
noise bench keeps 200 us for its points near ground. The cause of the Newton failure is not yet
found, and it stays an open item of the op-amp.

### npn13G2 self-heating at zero current
The model's self-heating limiter returned NaN for devices at zero current, in power-down and
at the start of the operating-point transient, and stopped the run. Every npn13G2 has
`selft=0`. At 2 uA or less a device, the self-heating left out is below 0.1 K.

### Operating points that still fail
With rshunt at 1 TOhm, the operating point still failed in some runs of the first cut: the noise
and gain benches at fast, the power-down bench at tt and at 85 C, and 2 of the 30 CMRR samples.
ngspice named the PTAT's Q1A each time, and the outcome swung with numerical settings alone.

The cause was traced outside the project with a wrapper around the kit's OSDI libraries that
checks every model evaluation for NaN. In a failing transient, a fast edge (a level shifter's
output, or the switch bias coming up) puts a Newton iterate several volts off, the PSP103 MOS
model has no voltage limiting in its OSDI build, and the op-amp nodes run to about -77 V and the
MOS bulk nodes to 1e4 V. After the rejected step ngspice retries from that wreck, because OSDI
devices are evaluated at the last iterate rather than at the last accepted point, and the first
NaN appears in a PSP103 instance. Q1A is named only because the VBIC model is the first device
with a convergence test of its own. Replacing the rppd resistors by ideal ones, a non-zero ikp in
the npn13G2 card, node damping, cshunt, gmin and KLU did not cure it. Steps of 5 ns in the
start-up did (12 of 12 perturbed runs), at about 15 times the run time.

Two changes in the design and the benches remove most of the failures:

| change | what it fixed |
|---|---|
| keeper moved from TL to QS's emitter (next section) | the transient operating point of the awake amplifier at all five corners tried (tt, slow, fast, ff 85 C 3.0 V, ss -20 C 3.6 V), where fast and ff 85 C 3.0 V had failed |
| `.nodeset` of each level shifter's nodes at their power-down values (design review R16) | the power-down operating point by Newton and gmin stepping at every corner, with no transient start |

Still failing then: the noise bench at CM = 0 V at fast, where both input op-amps saturate at
the bottom rail, and 2 of the 30 CMRR samples (samples 10 and 18), whose transient operating point fails with every
step size, stop time and supply ramp tried. A ramped transient of sample 10 settles normally
(OUT 2.8 mV from REF), so the circuit itself has its operating point there.

### Noise at 0 V of common mode
The low-CM stretch row takes the worst of CM 0, 0.1 and 0.2 V. The 0 V point was first left out,
because at fast its operating point ended in NaN, which voided the binding noise figure of the
same run. After the wake-order change it was tried again at fast on a copy of the bench, once
with 0 V after 0.1 and 0.2 V and once stepping down through 0.1, 0.05 and 0.02 V. Both finished
with 1542 uVrms at 0 V, and the bench now runs 0 V last at every corner: 4643 (tt), 4022
(slow) and 1542 uVrms (fast). At 0 V both input op-amps saturate at the bottom rail, so the
amplifier has no gain there and the figure is large by its nature. The stretch row is not met
and gates nothing.

### Op-amp: QS's emitter and collector held by leakage above the handover
Above the handover the emitter switch XMES cuts off, so QS's emitter ES and collector CS were
held only by femtoampere leakage. The transient operating point of the awake amplifier failed at
fast and at ff, 85 C, 3.0 V, and a supply ramp stopped when the switch bias came up. The 20 nA
keeper now sinks from ES instead of TL. QS then always conducts, and the relay passes the same
20 nA on to TL, so the idle lower branch keeps its DC path as before and the pair currents are
unchanged.

### Extracted op-amp: gain at 10 Hz reads 0.23 % high at tt
After the direct pair's new folding sources were drawn, the ia_ac bench read 5.0116 at tt on the
extracted op-amps, against 5.0004 on the schematic and 5.0001 on the extraction before that
change. The DC operating points of the two views agree to 0.2 mV at every node probed. In the AC
analysis each input draws 0.37 uS of real, frequency-flat conductance (0.01 uS on the
schematic), so the inputs see 0.4 % less than the source, and stage 1 reads 5.03 from its
feedback nodes, which draw the same. The transient of the ia_tran bench on the same netlist gives
4.99999 referred to the pins, and the wake bench gives 4.99997 at ff, 85 C, 3.0 V, so the
circuit's gain is right, and the same tt deck with wcs or with bcs passives reads 5.0001 and
5.0002. The AC figures of the internal nodes differ most at the idle lower pair's emitters and
bases (TL 0.12 against 0.20 V/V, BLP 0.13 against 0.24 V/V). The cause is the simulator's, as
the CMRR attempts below found: after an `optran` operating point the npn13G2 keep the C/h of the
last transient step in their junction conductances. Its size on the other small-signal benches
was measured at tt by rerunning the awake `optran` with 1 us steps instead of 0.1 us, which
shrinks C/h tenfold: the gain at 10 Hz went from 5.0116 to 5.0001 and the integrated noise from
1.494 to 1.484 uVrms. The benches keep 0.1 us steps, because longer ones have stalled the PTAT's
start-up at other corners, so ia_ac, noise and stability carry an error of that size.

### CMRR on mismatch samples: attempts
The row asks for 66 dB at 50 Hz on each of 30 fixed-seed mismatch samples at tt. The bench splits
the common-mode gain into the input op-amps' term, from A1's and A2's error (IN - FB) per volt of
CM, and the network's term, which also carries A3's own error. Every figure below is from the
extracted op-amp (`signoff sim signoff/lilbeat.toml cmrr --corner tt --samples 30`). A change of
the drawn netlist reorders the devices and so draws new samples, so samples of different attempts
are not the same dice.
Attempts 0 to 2 took the common-mode gain from `.ac`, which is wrong here (attempt 3 below), so
their op-amp terms are not the circuit's.

| attempt | change | worst cmrr | below 66 dB | no figure |
|---|---|---|---|---|
| 0 | extracted op-amp as Magic writes it | not measured | 3 samples tried, 2 with no operating point | 1, 2 |
| 1 | selft=0 back on every extracted npn13G2 | 17.3 dB (sample 15) | 3, 4, 7, 8, 15, 23, 25, 29 | 9, 20, 21 |
| 2 | lower cap 0.35 V under VCAP by an I R (XRCPL, 700 kOhm), not one VSG | 58.9 dB (sample 3) | 3, 19, 20, 27 | 2 |
| 3 | bench: CM gain from a 50 Hz transient, power-down solution from a transient (op-amp unchanged) | 72.9 dB (sample 1) | none | none |

**No figure.** Magic's netlist loses the instance parameter selft=0 of every npn13G2, so the 24
dummies and the idle devices of each op-amp ran with self-heating on, and the temperature limiter
returned NaN ("The temperature limiting function received NaN"). Samples 1 and 2 gave no power-down
operating point. `make extracted` now writes the extracted netlist with selft=0 restored, and the
amplifier's configuration simulates that one. A few samples still end with "timestep too small" in
the power-down Newton solution or in the awake transient, and which ones moves with any change of
the netlist. The idle lower pair in reverse (below) is one cause: with the lower cap joined to VCAP
in a scratch copy, sample 9 found its awake operating point. In attempt 2 only sample 2 has no
figure. Its power-down solution failed (Newton, gmin and source stepping, then the transient
fallback), and the "Error:" lines void the run although the awake operating point was then found.

**What sets the op-amp term.** With no mismatch in the op-amp, A1's error is below 1 uV/V. Sample 8 of
attempt 1 (55.9 dB) was rerun with mismatch on one group of devices at a time. The direct pair
alone gave -1.6 mV/V, the lower pair -0.17 mV/V, and the folding sources, cascodes and their gate
drives, summing mirror, output stack and QS 0.002 mV/V or less. The finite gain is no part of it:
the error's real part is flat from 0.01 to 100 Hz, and the 1/A part (0.41 to 0.46 mV/V at 50 Hz) is
mostly imaginary and nearly the same in A1 and A2.

The main cause found is the idle lower pair. Its collectors sat at the lower cap (VCAPL plus the
follower and cascode VSG, 2.36 V at tt), one VSG below VCAP, while its bases followed CM to 2.73 V
at CM = 1.65 V. The base-collector junctions were forward biased by 0.37 V, and the pair ran in
reverse from TL, whose pull-up feeds it. That current grows by a decade every 60 mV of CM and
enters the folding nodes. The two halves share it in the ratio of their base voltages, which carry
the direct pair's offset, and of their own areas, so it turns CM into offset. It also subtracts
from the direct pair's transconductance, the likely cause of sample 15's 39 dB of open-loop gain
(not rerun). With the lower cap joined to VCAP in a scratch copy, sample 8 went from 55.9 to 71.7
dB (A1 -1.19 to -0.18 mV/V, A2 0.51 to 0.08 mV/V).

Attempt 2 lowers the cap by 0.35 V of I R instead of a full VSG, so the lower folding sources keep
about 0.44 V of VSD at tt. The lower pair's collectors now sit 0.08 to 0.17 V under the bases at CM
= 1.65 V. Four samples still miss, all on the op-amp term (55 to 62 dB), and the worst (sample 3,
58.9 dB) has A1 and A2 at -3.6 and -1.9 mV/V, which vanish with the op-amp's own mismatch turned
off. That sample still follows the height of the lower folding node: with the cap joined to VCAP in
a scratch copy, A1 fell to -0.63 mV/V and the sample rose to 74.7 dB. At 0.1 V of forward bias the
base-collector current is far too small to explain this, so a second path from the lower branch's
level into the offset is still to be found. The common cap itself is not a fix: it leaves the lower
folding sources 0.09 V of VSD at tt, and it is the level that the fix at fast moved away from. The
next step is a group-by-group mismatch run of sample 3, and the currents of the lower cascodes,
catch followers and TL pull-up against CM.

With attempt 2 the other rows hold at tt on the extracted op-amp: gain 5.0001, input noise 1.535
uVrms and phase margins of 64.5 (A1, A2) and 72.1 degrees (A3). The gm_flat sweeps were not rerun,
and the lower cap is part of their input stage at fast.

**Attempt 3: the op-amp term came from `.ac`.** In sample 3 of attempt 2, the bench's `.ac` gave A1
an error of -3.6 mV per volt of CM, flat from 1 uHz to 100 Hz. Two operating points 0.1 V of CM
apart, and a transient with a 0.1 V step of CM, both give 3 uV/V for the same sample. The
linearisation disagreed with the circuit it was taken from. Node by node, the first place it
departs is the idle lower pair: in `.ac`, BLP followed CM by 0.49 and TL by 0.44, against 0.65 and
0.28 between operating points 1 mV apart, and FL moved by 12 mV/V where DC leaves it still.

The cause is in ngspice. An `optran` operating point ends on a transient step, and the npn13G2
(the built-in VBIC) keeps each junction's conductance with its charge's C/h from that step. The
following `.ac` and `.noise` use those conductances as they are. At the op-amp's idle lower pair
(VBE -0.55 V, VBC +0.11 V, 1 pA) `show` gives gpi = 0.66 uS and gmu = 0.13 uS, where Newton gives
1 pS. A lone npn13G2 at the same bias shows the same thing, scaling as 1/h: 0.62 uS after an
`optran` with 0.1 us steps, 61 nS with 1 us and 6.5 pS with 1 ms. The direct pair's gpi reads
0.97 uS, 40 times its IB/VT. These false conductances tie the lower pair's bases, emitters and
collectors together, and the mismatch of the pair sets how much of it reaches the offset. This is
likely why the figure followed the height of the lower folding node (more forward BC bias, more
junction capacitance), and why the small forward bias could not explain it. Neither a longer
transient (2 ms) nor `bypass=0` changed the figure, and Newton from the awake solution fails.

The op-amp is unchanged. The bench now drives 0.1 V of CM at 50 Hz in a transient (one period to
settle, one period measured, steps of at most 50 us) and takes the 50 Hz Fourier components of
OUT - REF and of each input op-amp's error. The differential gain still comes from `.ac`. It is
set by the network, reads 4.993 to 5.009 over the samples, and was not checked by a transient.
For sample 3 the transient gives 88.3 dB, and a 40 ms window with 20 us steps agrees with a 20 ms
window with 50 us steps to 0.001 dB. Run alone, sample 3 now takes 86 s, against 103 s with
attempt 2's bench.

**Sample 2 with no figure.** Newton failed on sample 2's power-down solution, and ngspice's
fallback transient then started from the failed iterate and stopped with "timestep too small".
The bench now finds the power-down solution with a transient straight away, and sample 2 gives
its figure.

Attempt 3 on all 30 samples, extracted op-amps, no run with an error:

| figure | worst | sample | best |
|---|---|---|---|
| cmrr_50hz_db | 72.9 dB | 1 | 99.7 dB |
| cmrr_opamps_db | 92.8 dB | 4 | 115.5 dB |
| cmrr_network_db | 73.1 dB | 1 | 98.8 dB |
| A1 or A2 error at 50 Hz | 0.40 mV/V | 4 | 0.34 mV/V |

The network now sets every sample's CMRR, and the op-amps' errors are their 1/A at 50 Hz, nearly
equal in A1 and A2. The ia_ac, noise, stability and gm_flat benches also run `.ac` or `.noise` after
an `optran` operating point, so their small-signal figures carry the same false conductances.
Their size there is not yet assessed.

### CMRR at a tighter simulator tolerance
At reltol 1e-4 the voltage tolerance on OUT (about 1.65 V) is near 165 uV, more than the
roughly 100 uV of 50 Hz output that the worst samples are judged on. The three worst samples of
a whole run of commit a871526 (1, 17 and 21) were run again by hand from their run folders with
only reltol changed to 1e-6.

| sample | cm_gain, 1e-4 | cm_gain, 1e-6 | diff_gain, 1e-4 | diff_gain, 1e-6 | CMRR, 1e-4 | CMRR, 1e-6 |
|---|---|---|---|---|---|---|
| 1 | 740.555e-6 | 740.557e-6 | 5.00143 | 5.00208 | 76.5907 dB | 76.5918 dB |
| 17 | 713.258e-6 | 713.259e-6 | 5.00140 | 4.99808 | 76.9169 dB | 76.9111 dB |
| 21 | 696.444e-6 | 696.447e-6 | 5.00371 | 5.00021 | 77.1281 dB | 77.1220 dB |

The figures agree within 0.01 dB, well inside the 1 dB that would call for a tighter bench. The
common-mode gain is a Fourier integral over a whole period, so the tolerance of each point
averages out, and the small change comes from the differential gain. Each run at 1e-6 took
about 280 CPU-s, roughly four times a run at 1e-4, so the bench keeps 1e-4.

The op-amp's output-gate clamp and larger followers redrew the samples. In the clean-clone CI run
of commit 4e3f450 the worst three are sample 4 (69.97 dB), 28 (70.73 dB) and 24 (74.79 dB), each
set by the gain network's term. They were run again by hand the same way. Sample 28 reads 70.7331
dB at 1e-6 as at 1e-4, to every printed digit, with KLU and with the default solver. Samples 4 and
24 found no operating point at 1e-6: the 100 us operating-point transient failed with either
solver, so the bench printed no figure. Their figures at 1e-6 are therefore not known, and the
check of the 1 dB question rests on samples 1, 17, 21 and 28.

### Sequencer: leakage on DVDD in power-down
The power-down bench drove BIAS_EN and REL from sources, so the row never counted the sequencer
that sits on DVDD. The routed sequencer (66 kit cells, 14 flops) as the kit's cell netlists, in
reset with CLK running, leaks 545 nA at ff, 85 C, 94 nA at tt, 85 C and 19 nA at ss, 85 C: the
macro would read well over 200 nA at fast. Fewer flops could not reach the row, because one flop
alone leaks about 22 nA at fast.

The sequencer now sits behind an hv PMOS header (10u/0.45u, 0.1 nA off at ff, 85 C) with four
always-on kit cells on DVDD (`rtl/lb_seq_aon.sv`): a nor2 turns the header off once EN and
BIAS_EN are both low, an inverter and a nor2b hold the domain in reset until its rail is up, and
a second nor2b stops the clock into the domain while it is off. A 0.98 MOhm rhigh discharges the
rail, so the domain's outputs read low at the level shifters. The routed sequencer leaks 17.7 nA
at fast, 2.9 nA at tt and 0.36 nA at slow in the power-down bench, and the macro reads 41.3 nA at
fast. A one-cycle EN pulse no longer produces a BIAS_EN pulse, because the header turns off at
once.

What failed on the way:

- The gated kit-cell domain does not power up in ngspice. A rail ramp of anything from 1 ns to
  10 us ends in "timestep too small", with the header, with an ideal conductance, and at ss,
  -20 C even from an ideal 100 ns source ramp. gmin, KLU, maxord=1, itl4, a larger header and
  more rail capacitance did not help; only reltol 5e-3 got through. So the power-down and ramps
  benches never power the domain up, and the wake bench keeps the RTL through d_cosim with the
  header and the always-on cells in its Icarus model (`tb/lb_seq_gated.sv`). The self-checking
  bench powers the domain up from a lost state 12 times, and the reset test checks that reset is
  held until the rail is up. The rail's rise (about 6 ns at tt in a run without the always-on
  cells) enters that model as a 50 ns bound; it is not measured on the routed domain.
- Clock edges into the unpowered domain stopped the transient at ss, 85 C at the domain's clock
  buffer. The always-on nor2b now gates the clock, so no input of the off domain moves.
- An hv NMOS discharge switch stopped a tt, 85 C run at an RST_N edge and lost the power-down
  operating point at ss. The rhigh resistor replaced it; it costs 1.2 uA of DVDD only while the
  domain is awake. The power-down bench gives Newton a nodeset of the sleeping sequencer.
- With `uic` and DVDD stepped to full at t = 0, the ramps bench failed at its first time point at
  tt. In the DVDD-first case DVDD and RST_N now ramp from 10 to 20 us.
- A supply ramp inside `optran` let the power-down operating point pass, but the state it found
  put VCE near 0 on every device (0.0018 V), which would have hidden the junction rows. It was
  taken out.
- Icarus prints a "sorry" line for every timing path of the kit's flop models, so the build takes
  only the always-on cells' models into `build/tb/aon_cells.v`.

### Wake bench at fast: no power-down state with the drawn PTAT generator
Once lb_ptat was simulated extracted, the wake bench at fast (and at ff, 85 C, 3.0 V) stopped at
its operating point: Newton, gmin and source stepping failed, and ngspice's fallback transient
started from their last iterate and stopped with "timestep too small" at an npn13G2 of the PTAT
core. The bench now finds the power-down state with a transient from the nodesets straight away
(`optran 0 0 0 0.1u 100u 0`), as the other benches do.

### Op-amp: noise below the handover
Below the handover at about 1 V of common mode the signal reaches the lower pair through the PMOS
level-shift followers and their 220 kOhm I R shift. At CM 0.8 V, tt, the amplifier read 27.07
uVrms with its gain intact, and no bench had looked there. The largest term was the 1/f current of
the shift sources XMFS1/2 (8u/16u on VBQ, no degeneration), which flows through the shift
resistor into the lower pair's bases. The project row noise_cm08 (3.0 uVrms at CM 0.8 V, every
corner) guards the repair, with 2.0 uVrms as a stretch row.

| attempt | change | CM 0.8 V, tt | CM 0.8 V, fast | mid-supply, fast | A1 margin, fast | kept |
|---|---|---|---|---|---|---|
| 0 | before the repair | 27.3 uVrms | 30.6 | 1.540 | 62.6 deg | |
| 1 | XMFS1/2 32u/64u on VBP with 255 kOhm of 3 um rppd (IR 0.255 V), 16 times the gate area | 13.52 | 15.31 | 1.542 | 62.3 | yes |
| 2 | followers XMLS1/2 at 40u/40u | | | | 57.1 at tt | no |
| 3 | followers XMLS1/2 at 20u/20u in two fingers | 7.65 | 8.74 | 1.541 | 61.4 | yes |
| 4 | shift resistors XRLS1/2 (and the clamp replica) in 3 um rppd | -0.03 % | -0.7 % | | -2.6 at tt | no |
| 5 | XMLS1 40u/40u, XMLS2 20u/20u | 6.78 | 8.07 | +4.5 % at tt | -1.0 | no |

Attempts 1, 3 and the row itself are on the extracted op-amps; 4 and 5 on the schematic, against
a schematic baseline of 7.72 (tt) and 8.81 uVrms (fast). The followers are the largest term after
attempt 1: each contributes 3.27 uVrms at 20u/20u (6.44 at 10u/10u). Their gate area can't grow
further, because the follower on the inverting input loads A1's feedback node: 40u/40u cost A1 7
degrees of margin. A wider and shorter follower of the same area is quieter (40u/10u 2.61 uVrms),
but its VSG falls by 0.16 V and VLS would leave its window (design review R13). In attempt 4 the
shift resistor's thermal noise outweighs its 1/f, so the wider resistor bought almost nothing and
its capacitance cost margin; at fast it also lost the operating points at CM 0.1 V and 0 V.
Attempt 5 raised the mid-supply noise and would give the followers a systematic offset.

With ideal MOS devices one op-amp reads about 2.24 uVrms at CM 0.8 V, tt: the thermal noise of
the shift resistors (0.79 uVrms each) and of the degeneration (0.75 each), the lower pair's
base-current 1/f through 220 kOhm (0.67 a device) and the summing mirror (0.49 each). A1 and A2
together then give about 3.2 uVrms, so the 3.0 uVrms row is out of reach with this level shift,
not only the 2.0 uVrms stretch. The architecture's estimate of 2.4 to 2.9 uVrms left out the lower
pair's base-current 1/f. The row stays in `signoff/pending` with its figure.

In the clean-clone CI run of the merged tree the row reads 7.70 (tt), 8.85 (fast) and 11.62 uVrms
(slow). The slow figure is 66 % above the 6.98 uVrms that attempt 3 read on its own branch, whose
only differences for this bench were the older wire loads and a 200 us operating-point transient.
The CM 0.8 V point alone, rerun by hand from the CI's slow run folder with 200 and 300 us
transients, gives 11.6074 uVrms both times, so the state is settled. The cause of the difference
was not found.

### Op-amp: VCE with an output at a rail
No bench drove an output to a rail until the overload bench. With INP - INN at -0.4 V at
mid-supply, tt, OUT sat at 0.108 V, A3's output gate GN rose to 3.12 V and its direct cascode's
drain followed it out of saturation, so the folding node FDA reached 3.13 V against T at 0.725 V:
2.40 V of VCE on QD1A/B. With the first overload bench, A1 and A2 at CM 0.2 V read 2.815 V at tt.
A clamp on each folding node was not tried, because at slow it would carry about 12 % of the
overload current in normal operation and cost A1 about 1.8 dB of gain (design review R37).

The output gate GN is clamped instead, at a level taken from the cascode gate VGD, which follows
T. Three tries led to the present clamp:

1. A single PMOS from GN with its gate on VGD conducted at CM 0.8 V, where GN sits only 0.1 to
   0.2 V below the clamp level. At 16u/1u one op-amp's CM 0.8 V noise rose from 3.72 to 6.74
   uVrms, and a size weak enough to stop the leak (4u/1u) let VCE reach 1.32 V at slow.
2. A sense PMOS XMGS (GN to GX, gate on VGD), a sink on GX and an NMOS XMGC that sinks the excess
   from GN switch over a much narrower range of GN. With a 20 nA sink, GX stayed charged for about
   35 us after a start from 0 V at slow, so the 100 us operating-point transient ended with OUT
   still slewing (180 mV of offset in the op-amp's loop bench). The sink is now about 100 nA.
3. With 100 nA and a 2u/4u sense device the clamp tripped above the folding node at slow and GN
   overshot in the transient: 1.344 V. XMGS is now 8u/4u, a cascode's current density.

The overload row now reads 1.144 V (tt), 1.276 V (slow) and 1.277 V (fast), and OUT comes back
within 1 % 80 to 141 us after the overload ends. The clamp costs about 0.3 uA an op-amp (supply
88.25 uA at tt) and adds a little leakage on GN at CM 0.8 V (0.9 % of that point's noise at tt,
about 7 % at fast, on one op-amp's schematic).

Two limits remain. The clamp holds GN at or below about T + 1.2 V, so A1 and A2 cannot pull O1
and O2 below about 0.5 V while they sink the second stage's current: the amplifier has its gain
at CM 0.5 V and loses it at 0.2 V, where before the clamp it saturated with 2.4 to 2.8 V on the
idle direct pair. And a fast common-mode step drove the lower pair's VCE up for a few
microseconds, because its cascode gate lagged: on one op-amp a 1.45 V step in 1 us gave 1.39 V at
tt and 1.56 V at fast. The next section has the cause and its repair.

### Op-amp: the lower pair's collectors lagged its emitters at the handover
With the inputs ramped together from AVDD/2 to AVSS in 50 us at ss, -20 C, AVDD 3.6 V, the
lower pairs of A1 and A2 reached 1.479 V of VCE at CM 0.79 V for about a microsecond, and the
overload bench at that crossing gave 1.465 V. The overload bench ran only at tt, slow (3.0 V) and
fast, and the rows at ss, -20 C, 3.6 V took VCE from the gm_flat bench's DC sweep, which cannot
show a lag. The same ramp read 1.388 V at tt with AVDD 3.6 V, 1.261 V at fast and 1.276 V at
slow (3.0 V; there the largest is the direct pair's static 1.24 V at CM 0 plus the ramp's corner).

Cause, from A1's waveforms (extracted, ss, -20 C, 3.6 V): while the lower pair idles, TL sits a
catch VSG above the bases (2.77 V) and the cascode gate VGL sits on the lower cap (VCAPL + VSGF,
2.14 V), so the collectors wait at 2.92 V. When QS takes the tail, the relay pulls TL down by a
VBE and a catch VSG, 1.3 V, in under a microsecond. GTL, the shifted copy of TL, is pulled down
only by the 0.125 uA sink XMGY4 (about 0.6 V/us on its 0.2 pF): it crossed VCAPL 0.6 us after TL
had landed, VGL left the cap only then, and the collectors came down about a microsecond after
TL. The cap follows AVDD while TL after the handover follows the input, so the step is largest at
high supply and cold. T has no such step: it follows the common mode.

Repair: four 12 um cmim in parallel (0.87 pF) from TL to GTL, across the lower shift. About 80 %
of TL's step reaches GTL at once, and the shift chain sets GTL's DC level again within a few
microseconds (it undershoots by about 0.15 V, which lowers VCE). A larger sink would cost supply
current in all three op-amps and still slew. On the schematic at ss, -20 C, 3.6 V the ramp's
largest VCE fell from 1.421 to 1.2535 V with 4 x 12 um and to 1.2534 V with 4 x 18 um: the rest
is the direct pair's static VCE at CM 0, so the smaller cap was kept. The caps form a third
2 x 2 block above the Miller caps, and TL and GTL run on spines at the right edge, AVDD's spine
between them and the output gates.

The first whole sign-off with the caps failed the noise row at the slow corner: 9.37 uVrms
against 1.39 before, and the model row with it (8.74), while the gain at 10 Hz read 5.063. The
operating point was the same but for two nodes of the relay: at slow, T (0.79 V at mid-supply)
stays below VCQ - VT, so the emitter switch XMES passes the keeper's 20 nA from T, QS is off, and
the relay's diode RLY was held by leakage alone (2e11 Ohm at 1 Hz). Its voltage after the
operating-point transient was whatever the wake left (2.67 V with the caps, 2.72 V without), and
with it the impedance on TL (90 kOhm against 1.5 MOhm) and A1's loop gain. 400 us of transient
instead of 100 us did not move it. An ideal 5 nA sink on QS's collector or on RLY brought the gain
back to 5.00002; 20 nA on the collector read 5.0007. A first repair, two keeper devices in series
on QS's collector (3 nA at ss, -20 C), fixed the slow corner (1.349 uVrms) but failed at fast: its
current adds to the relay's, which sinks from TL against the idle hold's 50 nA, and with the catch
followers near zero current TL's small-signal state hung on the transient's history. The model
bench's transistor noise at fast read 1.541 uVrms with 0.1 us steps and 2.396 with 0.05 us steps
at the same printed operating point, and the planted half-bias fault stopped that bench at fast
with NaN. The relay now has a pull-up instead: two 0.5u/100u PMOS on
VBQ in series, about 5 nA into RLY, which holds RLY at AVDD and the relay off while QS is off. With
an ideal 5 nA pull-up the gain read 4.99998 at fast with either step and 5.00003 at slow; drawn,
the model bench reads 1.43 (tt), 1.32 (slow) and 1.52 uVrms (fast), and with the planted fault
2.17, 2.04 and 2.25. The pull-ups sit in a row of their own; the cell is 434 x 851 um.

In the clean-clone CI run of this op-amp the noise row reads 1.458 (tt), 1.337 (slow) and 1.546
uVrms (fast), and the CM 0.8 V row 7.64, 6.90 and 8.84 uVrms: the slow corner's 11.62 uVrms at CM
0.8 V came from the same floating relay. The datasheet's noise-against-CM sweep at tt
(`make noise-cm`) is not as smooth as before: 1.43 to 1.48 uVrms at 1.1 to 2.0 V and at 2.6 V, but
2.32 uVrms at 2.3 V and 1.67 to 1.69 at 2.9 and 3.1 V, where the op-amp before the caps read 1.43
to 1.53 at every point above 1.1 V. Each point starts from its own operating-point transient, and
the scatter looks like the same kind of history-dependent small-signal state; its cause was not
found in this round, and no row covers those common modes.

The bench (`benches/cm_ramp.sp`) ramps down and back up, then steps the common mode 1.45 V down
in 1 us and back. Extracted, with the caps:

| corner | ramp, before | ramp, after | 1.45 V step in 1 us, before | step, after |
|---|---|---|---|---|
| tt | 1.133 | 1.133 | 1.129 | 1.129 |
| tt, 3.6 V | 1.388 | 1.130 | 1.365 | 1.191 |
| slow (3.0 V) | 1.276 | 1.275 | not run | 1.276 |
| ss, -20 C, 3.6 V | 1.479 | 1.269 | 1.449 | 1.255 |
| fast | 1.261 | 1.100 | 1.254 | 1.137 |

The "before" steps at tt and fast came from a copy of the bench with the step alone. After the
repair the lower pair's own largest VCE on the ramp is its settled 1.10 to 1.13 V, and the
figures above 1.2 V are the direct pair at CM 0. The overload bench at ss, -20 C, 3.6 V reads
1.271 V (1.465 V before). Rows cm_ramp_vce and cm_step_vce hold at every corner, and
cm_ramp_vce_slow_high_supply, cm_step_vce_slow_high_supply and overload_vce_slow_high_supply at
ss, -20 C, 3.6 V.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: ss, -20 C, 3.6 V (cold at high supply), ff, 85 C, 3.0 V (fast and hot at low supply), and
tt devices with wcs and with bcs resistors, capacitors and HBTs. The supply crossings used
`signoff sim signoff/lilbeat.toml BENCH --corner slow --at vdd=3.6` and `--corner fast --at
vdd=3.0`. The passive crossings reran the tt deck of the same command with the resistor,
capacitor and HBT sections swapped, by hand in ngspice. The op-amp rows are from the extracted
op-amp with the direct pair's new folding sources; the PTAT and level-shifter rows were run
before the op-amp's redesign was merged, and those two blocks have not changed since.

| block and bench | ss, -20 C, 3.6 V | ff, 85 C, 3.0 V | tt, wcs passives | tt, bcs passives |
|---|---|---|---|---|
| PTAT, startup (t_start_us, row 200 us) | 1.64 | transient stopped at the enable edge (PSP103 NaN); 0.73 with 5 ns steps; 0.746 on the op-amp with the wake order | 1.49 | 1.22 |
| level shifters and clamp, ramps (AVDD-first current, OUT - REF) | 3.5 nA, 0.73 mV | 4.9 nA, 0.89 mV (16.8 nA DVDD first) | 3.3 nA, 0.80 mV | 3.3 nA, 0.80 mV |
| op-amp input stage, gm_flat (gm spread, largest VCE, direct pair's lowest VCE) | 6.6 %, 1.238 V, 0.31 V | 7.7 %, 1.072 V, 0.22 V | 5.4 %, 1.089 V, 0.22 V | 4.7 %, 1.129 V, 0.32 V |
| op-amp output stack, ia_ac (gain) | 5.0001 | no operating point (see below); wake bench 5.000; 5.0001 on the op-amp with the wake order | 5.0001 | 5.0002 |

The first cut had missed two of these crossings: VCE 1.46 V at ss, -20 C, 3.6 V and a gain of
4.830 at ff, 85 C, 3.0 V. Both are now project rows of `signoff/lilbeat.toml`
(vce_cm_slow_high_supply on the gm_flat bench and gain_fast_low_supply on the wake bench).

At ff, 85 C, 3.0 V the ia_ac bench finds no operating point, on the extracted op-amps and on the
schematic alike: the power-down solution needs the transient fallback, and the awake 200 us
transient then stops with "timestep too small". Taking out the 24 dummy npn13G2 of each op-amp
did not help, nor did 3.05 V. The wake bench, whose transient wakes the amplifier through the
sequencer, settles there with a gain of 4.99997 2 ms after EN, so the gain row of that crossing
is held on the wake bench. The startup bench at that crossing is a simulator failure too: the
same deck with 5 ns steps settles in 0.73 us. Both were first listed in the pending list rather
than kept as rows on those benches, because such a row would gate on the simulator.

After the wake-order change to the op-amp (two cascodes and a gate cap, see "Circuits"), both
crossings were run once more with the unchanged decks (`signoff sim signoff/lilbeat.toml startup
--corner fast --at vdd=3.0`, and the same for ia_ac). Both ran to the end: start-up 0.746 us and
gain 5.0001. The start-up at that crossing is now the project row startup_fast_low_supply. The
ia_ac bench is not given a row there, since the gain at that crossing is already the row
gain_fast_low_supply on the wake bench. Since the failures depend on each Newton iterate, a later
change of the circuit may bring them back.

## Layout

### Op-amp: isolated via pads below the Metal1 minimum area
The first drawn op-amp passed LVS but failed M1.d at 135 places. Every gate contact and lone
via carried a Metal1 pad of 0.30 x 0.22 um (0.066 um2), under the 0.09 um2 minimum. The pads
under Via1 are now 0.32 um square.

### Op-amp: stubs of the quad rows met in their channels
The npn13G2 columns of the quads line up, so a dummy's base stub coming down to a tie at the
bottom of the channel crossed the collector and emitter stubs of the device below it (T, TL,
XLN, CL2 and SB at seven places). The layout script stops when two stubs of different nets meet.
Channels between NMOS or npn rows now have a ptap track on each edge, and every AVSS pin lands
on the tie next to its own row.

### Op-amp: summing mirror 15.9 um from a substrate tie
With one tie a channel, the 24 um tall summing mirror had N+ 15.9 um from the nearest tie,
over the project's 15 um (LU.b allows 20 um). The mirror is now a 2 x 4 common-centroid array
of 12 um fingers in two rows, with ties on both edges of each channel. The largest distance is
now 8.2 um (`tools/layout_rules.py`).

### Op-amp: long resistors bent to fit the floorplan
The merged op-amp carries rppd and rhigh up to 3.9 mm long (the mirror cascode's 1 MOhm), which a
straight PCell can't place in a row. Each long resistor is now a bent PCell, and the schematic
carries the same stripe length l and bend count b. Its l is chosen so that the model's
leff = (b + 1) l + (2 weff / kappa + ps) b equals the straight length of the first cut, so the
values are unchanged. The cell is 369 x 737 um.

### Extracted op-amp: NaN in every power-down operating point
With the op-amp simulated from its extraction, most benches stopped with "Transient op failed,
timestep too small" and "The temperature limiting function received NaN", and all but two of the
30 CMRR samples gave no figure. The extraction writes each npn13G2 with its geometry only, so
the schematic's selft=0 was lost, and the model's self-heating limiter returns NaN for a device at
zero current (every device in power-down, and the 24 dummies always). The build now writes the
netlist that the benches simulate from the extraction with selft=0 put back on every npn13G2
(`tools/npn_selft.py`, `make layout`), and both configurations name it as the op-amp's
extracted netlist. One CMRR sample that had failed then ran clean in 1 min 52 s.

### Sequencer: power rings outside the die
The first floorplan of `lb_seq` left 10 um between core and die, and the stock power grid stopped
with PDN-0351, because its TopMetal rings need 16.5 um outside the core. The die is now 92.16 x 94.5 um
around a 57.6 x 56.7 um core, with the core corners on the 0.48 um site pitch and the 3.78 um row
height.

### Layout fault: its build failed instead of its check
Once `make layout` also wrote the extracted netlist, the planted layout fault (merged PMOS
wells) stopped at the build: the extraction runs LVS, refused the faulted GDS, and signoff
counted a failed build as no catch. The fault now builds the GDS alone (`make gds`), and lvs
catches it.

### Bias cells drawn
The loop bench of `signoff/lb_opamp.toml` biased the extracted op-amp with the schematic
`lb_ptat` and `lb_swbias`, so its phase-margin row was held open. Both cells are now drawn by
`layout/lb_bias.py` with the rows, channels and spines of the op-amp script, and the bench runs
on three extracted cells. The PTAT core is the 3 x 6 array of its schematic with Q1A and Q1B on
the centre sites, ringed by 22 dummies as the op-amp's quads are. The mirror and cascode units
are interdigitated (MP1A MP2 MP1B), both 2u/16u mirrors of the switch bias are two-row
common-centroid arrays, and the nine drop units RS1 to RS9 stand side by side. The 286 um rppd
units are bent to l = 46.61 um with b = 5, and the 175 um rhigh to l = 42.835 um with b = 3, and
the schematics carry the same l and b. Each cap is one cmim with both plates brought down to the
channel below it.

Both cells passed DRC, LVS and `make rules` at their first build, and the op-amp's GDS is unchanged
(`strmcmp`), so no failure is recorded here.

| cell | size (um) | devices | wiring (fF) | largest N+ to tie (um) |
|---|---|---|---|---|
| lb_ptat | 106.8 x 200.5 | 49 | 601 | 7.2 |
| lb_swbias | 95.2 x 172.8 | 39 | 716 | 4.2 |

The phase margin of the fully extracted loop is 66.2 deg at tt, 66.6 at slow and 63.9 at fast,
within 0.4 deg of the figures with the schematic bias.

### Bias fault: the patched PTAT generator against its old layout
Once the macro's benches simulated lb_ptat extracted, the planted fault that draws the PTAT
generator's op-amp outputs at half width gave no figure at all. The patch changed the schematic,
but the copy kept the extracted netlist of the unpatched layout, so signoff refused it as no
extraction of the cell and the row ran nowhere. The fault now rebuilds the drawn cells
(`make -s layout`) after the patch. The layout script reads the schematic, so the patched cell is
drawn and extracted again, and the model's noise reads 2.05 to 3.73 uVrms, past the 2.0 uVrms row
at every corner.

## Benches

### The sequencer ran at twice the clock rate in ngspice
VALID rose 398 us after EN instead of about 794 us. The adc_bridge had separate low and high
thresholds, so each clock edge passed through X, and 0-X-1 is two rising edges for the RTL.
The bridge now has one threshold at DVDD/2.

### The noise bench read the first noise run at every common mode
`setplot noise2` after each `noise` command picked the plot of the first run, because each run
makes new plots (noise4, noise6, ...). Every common mode printed the mid-supply figure. The bench
now reads the plot that the run leaves current.

### A fresh operating point fails in the gm_flat bench above about 1 V of common mode
With the op-amp in a gain of 5, Newton converged at low common mode but failed at most points
above 1 V, and the transient fallback failed outright near AVDD. A DC sweep, which starts each
point from the last, converges over the whole range. The bench now takes the loop gain from one
transient in which CM ramps from 0 V to AVDD in 13.6 ms under a 10 kHz injection, fitted in 34
windows, and takes the junctions and the offset from the DC sweep.

### The noise bench integrated to 140.9 Hz
A decade sweep stops at its last point below the stop frequency, so `dec 20 0.5 150` ended at
140.9 Hz and the white part of the band was 6 % short (design review R25). The bench now sweeps
300 linear points from 0.5 to 150 Hz and prints its first and last frequency. ngspice integrates
the density as a power law between points, which is exact for the white and 1/f parts.

### Follower outputs floating in the start-up bench
The three op-amps of the start-up bench were unloaded followers, so their outputs had no DC path
while powered down and the operating point failed. Each output now has a 100 kOhm load to
mid-supply, as the gain network gives in the amplifier.

### Comparisons and plots in ngspice control blocks
`let live = a < b` read `<` as a redirection, and vectors made before a `setplot` were out of
reach inside the loops of the gm_flat and noise benches. The benches use `lt` and keep loop
state in the `const` plot.

### The sequencer bench's summary line read as a figure
The first run of `seq_tb` under signoff listed a figure `checks` with no value. The bench's
summary line began with `checks = 482,` and signoff takes every `name = value` as a figure. The
summary and the progress lines no longer use that form, so `failures` and `unknown_outputs` are
the only figures the two Icarus benches print.

## Run cost

A clean-clone `.ci/run` of commit 7175cc4 took 359 CPU-minutes on a loaded host (27 to 28 minutes
wall on 8 cores alone), two to three hours on a 2-core machine. By run-folder times the 30 CMRR
samples took about 162 minutes, noise 61, stability 47, wake 23, powerdown 20 and ia_ac 15. Every
awake operating point of the macro with extracted op-amps costs 1.5 to 2.5 CPU-minutes, and
nearly half of a 100 us operating-point transient is its first 10 us (ia_ac at tt: 4159 Newton
iterations at 100 us, 3159 at 50 us, 2100 at 10 us). So the work went into the number of
operating points that each bench pays for.

Measured as the README describes, on clean clones one after the other with nothing else
running, `.ci/run` took 13,874 CPU-s on commit 7175cc4 and 5,593 CPU-s on commit 4e3f450, a
ratio of 0.40, although the newer tree runs the overload bench, the CM 0.8 V noise point and the
routed sequencer as well.

What was changed, with every row, corner, sample and fault kept:

- ngspice runs the `optran` transient again from the nodesets for every analysis, so the
  power-down `op` before each wake and the separate awake `op` changed nothing and cost a
  transient each. They are gone, and the ac and noise runs keep their own operating point
  (`option keepopinfo`) for their offset checks.
- The stability bench breaks the loops of A1, A2 and A3 once each, and the post script adds and
  subtracts A1's and A2's runs for the common-mode and differential loops: six ac sweeps in
  place of ten.
- The awake operating-point transient stops at 100 us instead of 200 us. OUT is then within 2 uV
  of the 200 us value and the last step, whose C/h the npn13G2 keep in `.ac`, is the same. The
  noise bench keeps 200 us for its points near ground only.
- The CMRR bench takes the differential gain from a step in the same transient as the 50 Hz
  common mode, integrated over exact 1 ms windows, so each sample pays one operating point (134
  to 47 CPU-s a sample at tt). The worst sample moved from 76.5907 to 76.5928 dB.
- ia_tran steps at most 500 us through its 10 Hz sine, startup at most 1 us, supply at most 50 us
  through its settled 2 ms. gm_flat takes its sweep limit from the supply source, not from an
  operating point of its own.
- CMRR, ia_ac, ia_tran, startup, stability and supply use KLU. The stability figures at slow moved
  by 0.02 deg and the loop gains at 10 Hz by up to 0.022 dB; every other figure is unchanged to
  its printed digits.
- The noise post script found each device's total in quadratic time over 34,000 vectors, about
  5 minutes a run; it now indexes the raw file once.

- The wake bench's clock reaches only the RTL, so it is now a logic oscillator (`d_osc`) instead
  of a pulse source, whose every edge stopped the analog solver (about 2,000 time points a run).
  Its edges sit where the pulse crossed DVDD/2 behind the bridge's 1 ns. The wake bench uses KLU
  and halves its CPU time; a few figures moved by one unit in their last digit.
- The power-down bench reads the junctions at mid-supply from the first point of its transient
  instead of a second `op`, which went through gmin stepping again to the same state. Ramps and
  overload use KLU.

Attempts that were dropped:

- Newton or gmin stepping from a nodeset of the whole awake state failed, or found a different
  point. Dynamic gmin from it took 22 s, but a true DC point moved the small-signal figures.
- The awake nodeset as the start of the transient took 23.4 s against 27.3 s, and a guess 3 % off
  broke it.
- Operating-point transients in steps of 0.2 us moved a phase margin by 0.45 %.
- A CMRR transient from `uic` was slower.
- The CMRR operating point at 50 us left OUT 1.0 to 2.2 mV short and moved the op-amps' term by
  up to 0.04 dB for 10 % of a sample's time.
- The first differential step in the CMRR bench was read with `meas avg`, whose window ends on the
  next time step (12.014 ms for 12 ms), so part of the CM ripple stayed in it (4.99996 for 5 on a
  stand-in amplifier). The bench now integrates over exact windows, and the stand-in is a test.
- The noise points near ground at 100 us: at slow CM 0.1 V moved from 29.21 to 29.61 uVrms. The
  mid-supply point at 50 us moved from 1.42693 to 1.42432 uVrms with OUT 0.41 mV off. Stability at
  50 us moved pm_a1 by 0.023 deg with A3's output 0.56 mV off.
- KLU stops `.noise` in ngspice 45, so the noise and model benches keep the default solver. In
  gm_flat it lost the operating point at fast. In the power-down bench at fast, 85 C, its dynamic
  gmin stepping failed with a singular matrix at an rppd node of the gain network, and the run
  took longer.
- Steps of 50 us in the power-down bench and 2 us in the ramps bench moved the sequencer's current
  (2.93264 to 2.93126 nA, and 9.0344 to 8.96544 nA on DVDD first), because the clock edges inside
  the averaging windows need the small steps.
- With XSPICE devices in a deck, ngspice lowers trtol from 7 to 1 for the whole circuit. Setting it
  back (`set xtrtol=7`) cut the wake bench to about 60 s a run, but moved vce_max_v at slow from
  1.1190 to 1.1184 V.
- A 10 us operating-point transient in the overload bench moved its per-overload VCE lines by up to
  0.4 mV.

One awake operating point stayed fragile through this work. On the tree with the 10u/10u
followers and the wire loads of the 434 x 841 um op-amp, the overload and ia_ac benches at slow
stopped at the first time point of their operating-point transient, with every node NaN and
ngspice naming a dummy npn13G2 of the PTAT core. With the followers at 20u/20u both run at slow.
The cause was not found.

## Model

The model bench (`signoff sim signoff/lilbeat.toml model`) fits the Verilog-A model to the
transistors at each corner and compares the integrated input noise, 0.5 to 150 Hz.

| corner | transistors uVrms | model uVrms | noise_err_db | model gain | model bandwidth | IDD | power-down |
|---|---|---|---|---|---|---|---|
| tt | 1.439 | 1.417 | 0.138 | 5.000 | 22.97 kHz | 88.6 uA | 7.3 nA |
| slow | 1.343 | 1.324 | 0.125 | 5.000 | 18.69 kHz | 67.2 uA | 6.4 nA |
| fast | 1.727 | 1.689 | 0.194 | 5.000 | 26.32 kHz | 117.9 uA | 22.7 nA |

The fitted white and 1/f density stays within 1.1 dB of the transistors' over the band, and the
model reads 1.3 to 2.2 % low on the integral at every corner. The transistor run takes 122 to
145 s a corner.

### Response fit traded the gain against excess phase
The first fit took the gain and two real poles from the magnitude and phase of the transistor
response down to -20 dB. At tt it returned a gain of 5.116 with both poles at 36.3 kHz, so the
model read 2.3 % high at 10 Hz. The closed-loop response has more than two poles (its phase is
-174 degrees at 100 kHz, where the magnitude is still 0.79 of 5), and the fit paid for that
phase with the gain. The gain is now the real response at 1 Hz, and the two poles fit the log
magnitude down to -6 dB only. The model's -3 dB point then lies within 0.3 % of the
transistors' at every corner.

### The first planted fault lost the power-down operating point
The first try at a fault that raises the noise drew the PTAT resistor at twice its length. The
awake amplifier ran (46 uA, 2.33 uVrms at tt), but the power-down solution that starts the bench
failed: gmin and source stepping, then the transient fallback, with a singular matrix at the
op-amps' npn13G2 and "timestep too small" at the PTAT core. The bench then fails for a reason
other than the noise. The fault now draws only the three op-amp bias outputs at half width,
which leaves the core and its start-up as they are, and the power-down solution converges. With
it the gain stays at 5.000 and the model's noise reads 2.18 (tt), 2.05 (slow) and 2.79 uVrms
(fast), past the 2.0 uVrms row at every corner.

### Long record: no PWL file in a voltage source
`pwl file=...` on a voltage source stops ngspice 45 with "parameter value out of range or the
wrong type" (the path is also lowercased). The record's two electrodes are written into the deck
as PWL continuation lines, 40001 points each.

### Noise sweep of the model bench
The bench's first noise sweeps used `dec 20 0.5 150`, which ends at 140.9 Hz, the fault that the
noise bench had already met (design review R25). Both sweeps are now 300 linear points from 0.5
to 150 Hz, and the bench fails if either sweep misses an end of the band.

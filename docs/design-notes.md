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
0.2 us stall in the PTAT start-up. The benches set this explicitly. The cause of the Newton
failure is not yet found, and it stays an open item of the op-amp.

### npn13G2 self-heating at zero current
The model's self-heating limiter returned NaN for devices at zero current, in power-down and
at the start of the operating-point transient, and stopped the run. Every npn13G2 has
`selft=0`. At 2 uA or less a device, the self-heating left out is below 0.1 K.

## Benches

### The sequencer ran at twice the clock rate in ngspice
VALID rose 398 us after EN instead of about 794 us. The adc_bridge had separate low and high
thresholds, so each clock edge passed through X, and 0-X-1 is two rising edges for the RTL.
The bridge now has one threshold at DVDD/2.

### The noise bench read the first noise run at every common mode
`setplot noise2` after each `noise` command picked the plot of the first run, because each run
makes new plots (noise4, noise6, ...). Every common mode printed the mid-supply figure. The bench
now reads the plot that the run leaves current.

### Follower outputs floating in the start-up bench
The three op-amps of the start-up bench were unloaded followers, so their outputs had no DC path
while powered down and the operating point failed. Each output now has a 100 kOhm load to
mid-supply, as the gain network gives in the amplifier.

### Comparisons and plots in ngspice control blocks
`let live = a < b` read `<` as a redirection, and vectors made before a `setplot` were out of
reach inside the loops of the gm_flat and noise benches. The benches use `lt` and keep loop
state in the `const` plot.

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

## Benches

### The sequencer ran at twice the clock rate in ngspice
VALID rose 398 us after EN instead of about 794 us. The adc_bridge had separate low and high
thresholds, so each clock edge passed through X, and 0-X-1 is two rising edges for the RTL.
The bridge now has one threshold at DVDD/2.

### Comparisons and plots in ngspice control blocks
`let live = a < b` read `<` as a redirection, and vectors made before a `setplot` were out of
reach inside the loops of the gm_flat and noise benches. The benches use `lt` and keep loop
state in the `const` plot.

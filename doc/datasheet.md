# Lilbeat datasheet

Lilbeat is a low-noise ECG instrumentation amplifier macro for IHP SG13G2. It is a DC-coupled
three-op-amp instrumentation amplifier with a differential gain of 5, and its input-referred noise
is at most 2 uVrms from 0.5 to 150 Hz without chopping. Each op-amp has two npn13G2 input pairs
that share one tail current. The direct pair works at high common mode, and the lower pair is fed
through PMOS source followers and takes the tail current below about 1 V of common mode through an
NPN current switch. The input transconductance therefore stays nearly flat from rail to rail. The
amplifier runs from a 3.0 to 3.6 V supply and draws under 200 nA when powered down. A small 1.2 V
sequencer, clocked at 32.768 kHz, wakes it in a fixed number of clock cycles and raises VALID when
the output has settled.

## Block diagram

```
            +-----------+   BIAS_EN, REL    +-------------+   ENH/ENHB, RELH/RELHB
 EN, CLK -->|  lb_seq   |--> kit buffers -->| lb_lvlshift |----------------------------+
 RST_N      | (1.2 V)   |--> VALID          |   (x2)      |                            |
            +-----------+                   +-------------+                            |
                                                                                       v
                     +---------+  IB1..IB4  +-----------+  VSW, VCQ               (all blocks)
                     | lb_ptat |----------->| lb_swbias |----------+
                     +---------+            +-----------+          |
                                                                   v
 INP --10k--> A1 (lb_opamp) -- O1 --+                      +--> A3 (lb_opamp) --+--> OUT
                  |  R              |  lb_rnet             |     (enabled by REL) |
                  +--- RG ---+      +-- Rd --> P3 --Rd-- REF                      |
                  |  R       |      +-- Rd --> N3 --Rd-- OUT                      |
 INN --10k--> A2 (lb_opamp) -- O2 --+                                  lb_clamp: OUT to REF
                                                                       while REL is low
```

The first stage (A1, A2) has a gain of 1 + 2R/RG = 5 with R = 80 kOhm and RG = 40 kOhm. The
second stage (A3) is a unity difference stage with four 100 kOhm resistors, so
OUT = REF + 5 (INP - INN). Every resistor of the network is built from one rppd unit, so the
gain depends only on ratios. The 10 kOhm resistors in the diagram are the electrodes' source
resistance, not part of the macro.

## Pins

| pin | direction | domain | range | function |
|---|---|---|---|---|
| AVDD | supply | analog | 3.0 to 3.6 V | amplifier, bias and level-shifter supply |
| AVSS | ground | | 0 V | common ground of both domains |
| DVDD | supply | logic | 1.08 to 1.32 V | sequencer and enable-buffer supply |
| INP | input | AVDD | 0 V to AVDD; specified noise from 1.1 V to AVDD - 0.2 V | non-inverting input |
| INN | input | AVDD | 0 V to AVDD; specified noise from 1.1 V to AVDD - 0.2 V | inverting input |
| REF | input | AVDD | AVDD/2 | output reference, from a low-impedance source |
| OUT | output | AVDD | REF + 5 (INP - INN) | amplifier output, clamped to REF while powered down |
| EN | input | DVDD | 0 or DVDD | wake request, synchronised inside |
| CLK | input | DVDD | 32.768 kHz | sequencer clock |
| RST_N | input | DVDD | 0 or DVDD | asynchronous reset, active low |
| VALID | output | DVDD | 0 or DVDD | high once OUT has settled after a wake-up |

INP and INN may sit anywhere from 0 V to AVDD without harm to the input junctions, and each
op-amp's input transconductance holds over that whole range. The amplifier's noise and gain,
though, depend on the input common mode, as the curve below shows:

| input common mode | input noise, 0.5 to 150 Hz, tt | gain |
|---|---|---|
| 1.1 to 2.0 V, and 2.6 V | 1.43 to 1.48 uVrms | 5 |
| 2.3 V | 2.32 uVrms | 5 |
| 2.9 and 3.1 V | 1.67 to 1.69 uVrms | 5 |
| 0.5 to 0.8 V | 7.6 to 8.0 uVrms | 5 |
| 0.2 V | 165 mVrms | lost |

The specified 2 uVrms holds at mid-supply (the noise row) and, in this sweep at tt, from 1.1 V
to AVDD - 0.2 V except at 2.3 V (2.32 uVrms); the design notes ("Op-amp: the lower pair's
collectors lagged its emitters at the handover") say what is known of that point. Below the
handover at about 1 V the lower pair takes the signal through the PMOS level-shift followers,
whose 1/f noise and shift resistors set the figure. Below about 0.5 V, A1 and A2 can no longer
pull O1 and O2 down, because their output gates are clamped to keep every npn13G2 under 1.3 V of
VCE when an output is driven to a rail. Keep the electrodes' common mode between 1.1 V and
AVDD - 0.2 V, for example near AVDD/2 through a bias network or a right-leg drive.

![Input noise against common mode, tt](lb_noise_cm.png)

The curve and its table (`lb_noise_cm.csv`) come from `make noise-cm`, which runs
`benches/noise_cm.sp` with `signoff sim` at tt in 0.3 V steps, with the op-amps and bias cells
extracted. Between the points the curve is not measured.

The analog core (`lilbeat_core`) takes BIAS_EN and REL from the sequencer at DVDD levels. If you
drive the core without `lb_seq`, BIAS_EN powers the bias and the input op-amps, and REL enables
A3 and opens the output clamp. REL must only rise after BIAS_EN has been high for at least the
12 cycles of the BIAS state below (366 us).

## Default conditions

Unless a row says otherwise, every figure is taken under these conditions:

| condition | value |
|---|---|
| AVDD, DVDD | 3.3 V, 1.2 V |
| temperature | 27 C |
| process | typical (tt) |
| input common mode | AVDD/2 |
| source resistance | 10 kOhm in series with each input |
| REF | AVDD/2 through 10 Ohm |
| load | 20 pF in parallel with 1 MOhm, OUT to AVSS |
| clock | 32.768 kHz, 10 ns edges |

The sign-off also runs every bench at two more corners. The slow corner is ss devices at 3.0 V
(DVDD 1.08 V) and -20 C, with worst-case resistors, capacitors and HBT. The fast corner is ff
devices at 3.6 V (DVDD 1.32 V) and 85 C, with best-case resistors, capacitors and HBT.

## Results

All figures come from `signoff run signoff/lilbeat.toml`, untrimmed, in a clean-clone run of the
project's CI. In every bench A1, A2 and A3, the PTAT generator and the switch bias are simulated
from the extraction of their layouts, while the level shifters, the gain network and the clamp
are simulated from their schematics with estimated wire loads. The view column calls this "op-amps
and bias extracted". Rows that are not met are listed in `signoff/pending` with their reasons.

| figure | limit | value | worst corner | run (configuration, bench) | view | status |
|---|---|---|---|---|---|---|
| gain from a 10 Hz transient | 4.95 to 5.05 | 5.000 | tt (only) | `signoff/lilbeat.toml`, ia_tran | op-amps and bias extracted | met |
| gain at 10 Hz | 4.9 to 5.1 | 5.0001 to 5.0002 | slow | `signoff/lilbeat.toml`, ia_ac | op-amps and bias extracted | met |
| gain at ff, 85 C, 3.0 V, 2 ms after EN | 4.9 to 5.1 | 5.000 | fast, 3.0 V | `signoff/lilbeat.toml`, wake | op-amps and bias extracted | met (project row) |
| input noise, 0.5 to 150 Hz | 2.0 uVrms | 1.34 (slow) to 1.55 | fast | `signoff/lilbeat.toml`, noise | op-amps and bias extracted | met |
| input noise, stretch | 1.0 uVrms | 1.34 (slow) to 1.55 | fast | `signoff/lilbeat.toml`, noise | op-amps and bias extracted | not met (stretch, gates nothing) |
| input noise at CM 0, 0.1 and 0.2 V, stretch | 3.0 uVrms | 165,000 (tt) to 301,000 | slow | `signoff/lilbeat.toml`, noise | op-amps and bias extracted | not met (stretch, gates nothing): A1 and A2 can't pull their outputs below about 0.5 V |
| input noise at CM 0.8 V | 3.0 uVrms | 6.90 (slow) to 8.84 | fast | `signoff/lilbeat.toml`, noise | op-amps and bias extracted | not met (project row, in `signoff/pending`) |
| input noise at CM 0.8 V, stretch | 2.0 uVrms | 6.90 (slow) to 8.84 | fast | `signoff/lilbeat.toml`, noise | op-amps and bias extracted | not met (stretch, gates nothing) |
| gm spread over CM 0 V to AVDD | 25 % | 5.1 (tt) to 7.6 | fast | `signoff/lilbeat.toml`, gm_flat | op-amps and bias extracted | met |
| largest VCE over the CM sweep | 1.3 V | 1.075 (fast) to 1.240 | slow | `signoff/lilbeat.toml`, gm_flat | op-amps and bias extracted | met |
| largest VCE over the CM sweep at ss, -20 C, 3.6 V | 1.3 V | 1.236 | slow, 3.6 V | `signoff/lilbeat.toml`, gm_flat | op-amps and bias extracted | met (project row) |
| largest VCE with the inputs overloaded or at a rail | 1.3 V | 1.146 (tt) to 1.277 | slow | `signoff/lilbeat.toml`, overload | op-amps and bias extracted | met (project row) |
| largest VCE with the inputs overloaded, ss, -20 C, 3.6 V | 1.3 V | 1.271 | slow, 3.6 V | `signoff/lilbeat.toml`, overload | op-amps and bias extracted | met (project row) |
| largest VCE, CM ramped from AVDD/2 to AVSS in 50 us and back | 1.3 V | 1.100 (fast) to 1.276 | slow | `signoff/lilbeat.toml`, cm_ramp | op-amps and bias extracted | met (project row) |
| the same at ss, -20 C, 3.6 V | 1.3 V | 1.269 | slow, 3.6 V | `signoff/lilbeat.toml`, cm_ramp | op-amps and bias extracted | met (project row) |
| largest VCE, CM stepped 1.45 V down from AVDD/2 in 1 us and back | 1.3 V | 1.130 (tt) to 1.276 | slow | `signoff/lilbeat.toml`, cm_ramp | op-amps and bias extracted | met (project row) |
| the same at ss, -20 C, 3.6 V | 1.3 V | 1.254 | slow, 3.6 V | `signoff/lilbeat.toml`, cm_ramp | op-amps and bias extracted | met (project row) |
| phase margin, A1 and A2 | 55 deg | 61.7 to 63.2 | fast | `signoff/lilbeat.toml`, stability | op-amps and bias extracted | met |
| phase margin, A3 | 55 deg | 69.4 to 72.9 | fast | `signoff/lilbeat.toml`, stability | op-amps and bias extracted | met |
| CMRR at 50 Hz, worst of 30 samples | 66 dB | 74.4 (sample 22) to 97.9 | tt (only) | `signoff/lilbeat.toml`, cmrr | op-amps and bias extracted | met |
| VALID after EN | 1 ms | 0.795 | every corner | `signoff/lilbeat.toml`, wake | op-amps and bias extracted, sequencer RTL | met |
| OUT settling at VALID | 5 mV | 0.0002 | fast | `signoff/lilbeat.toml`, wake | op-amps and bias extracted, sequencer RTL | met |
| largest VCE over power-down and wake-up | 1.3 V | 1.074 (fast) to 1.126 | slow | `signoff/lilbeat.toml`, wake | op-amps and bias extracted, sequencer RTL | met |
| wake order: summing mirror biased before the folding sources | at least 0 us | 4.18 (fast) to 13.2 us | fast | `signoff/lilbeat.toml`, wake | op-amps and bias extracted, sequencer RTL | met (project row) |
| AVDD current in the bias phase | 90 uA | 45.0 (slow) to 79.9 | fast | `signoff/lilbeat.toml`, wake | op-amps and bias extracted, sequencer RTL | met |
| PTAT start-up | 200 us | 1.40 (fast) to 1.92 | slow | `signoff/lilbeat.toml`, startup | op-amps and bias extracted | met |
| PTAT start-up at ff, 85 C, 3.0 V | 200 us | 1.058 | fast, 3.0 V | `signoff/lilbeat.toml`, startup | op-amps and bias extracted | met (project row) |
| supply current, awake | 90 uA | 88.2 | tt (only) | `signoff/lilbeat.toml`, supply | op-amps and bias extracted | met |
| power-down current at 85 C, AVDD and DVDD | 200 nA | 7.9 (slow) to 41.4 | fast | `signoff/lilbeat.toml`, powerdown | op-amps and bias extracted, sequencer routed as kit cells | met |
| AVDD and DVDD current after either supply ramp | 200 nA | 6.9 (slow) to 48.8 | fast | `signoff/lilbeat.toml`, ramps | op-amps and bias extracted, sequencer routed as kit cells | met |
| phase margin of the drawn op-amp as a follower | 55 deg | 63.8 to 66.2 | fast | `signoff/lb_opamp.toml`, opamp_loop | op-amp and bias extracted | met |
| sequencer bench failures | 0 | 0 (598 checks) | no corner | `signoff/lilbeat.toml`, seq_tb | RTL and always-on cells in Icarus | met |
| sequencer outputs unknown after reset | 0 | 0 | no corner | `signoff/lilbeat.toml`, seq_reset | RTL and always-on cells in Icarus | met |
| routed sequencer: setup slack, hold slack, violations | 0 ns, 0 ns, 0 | 30514 ns, 0.127 ns, 0 | slow and fast Liberty, 5 % derate | `signoff/lilbeat.toml`, seq_flow | routed | met |
| Verilog-A model against the transistors, integrated noise | 1.5 dB | 0.123 (slow) to 0.155 | fast | `signoff/lilbeat.toml`, model | model and transistors (op-amps and bias extracted) | met |
| the model's integrated input noise | 2.0 uVrms | 1.32 (slow) to 1.52 | fast | `signoff/lilbeat.toml`, model | model | met (project row) |

The small-signal benches (ia_ac, noise, stability) run `.ac` and `.noise` after a transient
operating point, which leaves a small error in ngspice's npn13G2 (0.23 % on the gain and 0.7 %
on the noise in one run at tt). The awake supply current has 1.75 uA of margin at tt.

## Power-down and wake-up

The amplifier is powered down while BIAS_EN is low. Every bias current is then cut by sg13_hv
switches, A3 is off and OUT is tied to REF by the clamp. Any logic input at 0 V, or DVDD absent,
leaves the amplifier powered down and clamped, so you can bring up the two supplies in either
order.

In power-down the sequencer is switched off too. It sits behind an hv PMOS header on DVDD, and
four always-on kit cells turn the header off once EN and BIAS_EN are both low, stop the clock
into the switched domain and hold its reset until its rail is up again. A resistor discharges
the rail, so the domain's outputs read low at the level shifters. The switched domain starts
from reset on every wake. An EN pulse shorter than one clock cycle is ignored, because the header
turns off again at once.

The sequencer `lb_seq` steps through five states on rising edges of CLK. EN passes through two
flip-flops before the state machine sees it, and the outputs are registered.

| state | BIAS_EN | REL | VALID | length | purpose |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | until EN | powered down, OUT clamped to REF |
| BIAS | 1 | 0 | 0 | 12 cycles | PTAT start-up, then A1 and A2 settle |
| SETTLE | 1 | 1 | 0 | 12 cycles | A3 enabled and the clamp open, OUT settles |
| ON | 1 | 1 | 1 | until EN falls | normal operation |
| DRAIN | 1 | 0 | 0 | 1 cycle | A3 off and OUT clamped before the bias is cut |

One cycle is 30.5 us. BIAS_EN rises on the third clock edge after EN, REL 12 cycles later and
VALID 12 cycles after REL, on the 27th edge. VALID therefore rises between 793 and 824 us after
EN, depending on the phase of EN against the clock. The wake bench measures 0.795 ms.

Inside each op-amp the summing mirror is biased before the folding sources above it: both
folding references draw their current through cascodes on the mirror's cascode gate, and a gate
capacitor on the lower pair's reference slows it further. The wake bench measures the lead, from
the mirror's cascode gate at 90 % to the first folding source at 10 % of its current.

When EN falls, REL and VALID fall together on the third clock edge, and BIAS_EN falls one cycle
later. If EN falls during BIAS or SETTLE, the sequencer goes to DRAIN in the same way. RST_N low
forces every output low at once and returns the sequencer to OFF.

## Overload

A differential input beyond about +/-0.33 V, an electrode off or a common mode near a rail drives
an op-amp's output to a rail. Each op-amp clamps its NMOS output gate at a level taken from its
input pair's tail, so no npn13G2 sees more than 1.3 V of VCE. The overload bench drives +/-0.6 V
differential at CM 0.2 V, AVDD/2 and AVDD - 0.2 V, and each input alone at AVSS and at AVDD with
the other at mid-supply, each for 200 us with 10 us edges. The largest VCE is in the table above
(project rows overload_vce and, at ss, -20 C, 3.6 V, overload_vce_slow_high_supply), and OUT
comes back within 1 % of its final value 80 us (fast) to 168 us (ss, -20 C, 3.6 V) after each
overload ends.

The common mode may also move fast. The cm_ramp bench ramps both inputs from AVDD/2 to AVSS in
50 us and back, which hands the tail from the direct pair to the lower pair and back, and then
steps them 1.45 V down in 1 us and back. When the lower pair takes the tail its emitters fall by
about 1.3 V in under a microsecond; a 0.87 pF capacitor carries that step to the lower cascodes'
gate, so the collectors come down with the emitters. The largest VCE stays at or below 1.276 V at
every corner and at ss, -20 C, 3.6 V (rows cm_ramp_vce and cm_step_vce in the table above); the
figures above 1.2 V are the direct pair's settled VCE with the inputs at AVSS. Common-mode steps
of up to 1.45 V in 1 us are therefore within the junction limit; larger or faster steps were not
simulated.

## Curves

The curves below come from one run of each bench at the typical corner, with the circuits of
the table above. The phase margin of A1 and A2 in the table is the lowest of three loops: the
op-amp alone, and A1 and A2 broken together in common and in differential mode.

![Input-referred noise density](lb_noise.png)

![Loop gain and phase of A1, A2, A3 and the two loops of A1 and A2 together](lb_loop_gain.png)

![Input transconductance against common mode](lb_gm_cm.png)

![Wake-up transient](lb_wake.png)

![Op-amp layout](lb_opamp_layout.png)

![PTAT generator layout](lb_ptat_layout.png)

![Switch bias layout](lb_swbias_layout.png)

The drawn op-amp, PTAT generator and switch bias pass DRC, LVS and extraction in `signoff run
signoff/lb_opamp.toml`, which also simulates the op-amp as a follower with all three extracted.

To redraw the curves, run the benches at one corner and point `make plots` at their run folders:

    make plots PLOT_RUNS=build/signoff/lilbeat CORNER=tt

`PLOT_RUNS` takes one or more folders that hold `spec/BENCH/CORNER`, as written by
`signoff run` or by `signoff sim ... --out FOLDER`. The layout picture is written by
`make layout`.

# Lilbeat

Lilbeat is a low-noise ECG instrumentation amplifier macro for IHP SG13G2. It is a DC-coupled
three-op-amp instrumentation amplifier with a gain of 5, built for an integrated input noise of
at most 2 uVrms from 0.5 to 150 Hz without chopping. Each op-amp has npn13G2 input pairs whose
1/f noise sits below the ECG band. Two pairs share one tail current: a direct pair for high
common mode, and a lower pair fed through PMOS source followers and steered by an NPN current
switch at about 1 V of common mode, so the input transconductance stays flat from rail to rail
without a 3x mirror. The amplifier runs from 3.0 to 3.6 V, powers down to under 200 nA, and
wakes under the control of a small 1.2 V sequencer that enables the bias, releases the output
clamp and raises VALID.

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

Stage 1 has a gain of 1 + 2R/RG = 5 with R = 80 kOhm and RG = 40 kOhm. Stage 2 is a unity
difference stage with four 100 kOhm resistors, so OUT = REF + 5 (INP - INN).

## Results

RESULTS_TABLE

## Blocks

| block | file | job |
|---|---|---|
| `lb_opamp` | `src/lb_opamp.sp` | NPN-input rail-to-rail op-amp, used as A1, A2 and A3 |
| `lb_ptat` | `src/lb_ptat.sp` | PTAT bias currents with start-up, zero current when disabled |
| `lb_swbias` | `src/lb_swbias.sp` | current-switch base voltage VSW and its cascode gate VCQ |
| `lb_rnet` | `src/lb_rnet.sp` | rppd gain network |
| `lb_lvlshift` | `src/lb_lvlshift.sp` | 1.2 V to 3.3 V enable shifter, low whenever its input is low or DVDD is absent |
| `lb_clamp` | `src/lb_clamp.sp` | sg13_hv transmission gate from OUT to REF |
| `lilbeat_core` | `src/lilbeat_core.sp` | analog top level: instances and estimated wire loads |
| `lb_seq` | `rtl/lb_seq.sv` | wake-up sequencer (SystemVerilog) |

Every block is hand-written SPICE, with the reason for each device size beside it.

## Set-up

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog, Python 3.11 with the packages in `requirements.txt`, and
`signoff`, the sign-off command. `signoff` runs every bench at the typical, slow and fast
corners and holds each figure to the specification's limits. Only its last line counts: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`.

Run the sign-off:

    make signoff

Run the tests of the measurement code:

    make test

To run one bench at one corner while you work, use `make sim BENCH=noise CORNER=tt`.
`.ci/run` is the CI job: it installs what it uses, builds the sequencer, runs the sign-off on
every configuration in `signoff/`, prints `signoff/pending` and runs the tests.

## Documents

- `docs/review.md`: every design-review finding and the test or run that covers it.
- `docs/design-notes.md`: each design failure met, with its cause and fix.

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
 RST_N      | (1.2 V,   |--> VALID          |   (x2)      |                            |
            | gated)    |                   +-------------+                            |
            +-----------+                                                              |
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

The figures come from `signoff run signoff/lilbeat.toml` in a clean-clone run of `.ci/run`, at
the corners tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, wcs passives) and fast (ff, 3.6 V, 85 C,
bcs passives). A1, A2 and A3, the PTAT generator and the switch bias are simulated from the
extraction of their layouts; the level shifters, gain network and clamp from their schematics,
with wire loads estimated for the floorplan. The power-down and ramps benches carry the routed
sequencer as kit cells on DVDD; the wake bench runs its RTL in Icarus. The sign-off's own table
(`build/signoff/lilbeat/spec/table.md`) calls such a run "on the schematic", because some blocks
have no layout. The run ended SIGNOFF OPEN: every binding row is met except the project row for
noise at CM 0.8 V, which `signoff/pending` lists with its attempts. `signoff run
signoff/lb_opamp.toml` ended SIGNOFF PASS. Only SIGNOFF PASS is signed off.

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
operating point, which leaves a small error in ngspice's npn13G2 (0.23 % on the gain and 0.7 % on
the noise in one run at tt; see `doc/design-notes.md`). The CMRR bench takes its
common-mode and differential gains from one transient for that reason. Its worst sample is set by
the gain network's resistor mismatch (74.4 dB for the network alone on sample 22); the input
op-amps' term is 94 dB or more on every sample.

The op-amp (434 x 851 um) and its bias blocks lb_ptat (107 x 201 um) and lb_swbias (95 x 173 um)
are drawn, and pass DRC, LVS and extraction in `signoff run signoff/lb_opamp.toml`. That
configuration simulates the drawn op-amp as a follower with all three blocks extracted, and the
macro's configuration simulates all three extracted in every bench. `make rules` measures two of
the kit's rules on each GDS: the largest distance from N+ outside NWell to a substrate tie is
10.2 um in the op-amp (LU.b allows 20 um), and the closest space beside a wide Metal1 line is
0.73 um (M1.e asks 0.22 um).

![Op-amp layout](doc/lb_opamp_layout.png)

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
| `lb_seq` | `rtl/lb_seq.sv` | wake-up sequencer (SystemVerilog), routed with the kit's stock OpenROAD flow |
| `lb_seq_aon` | `rtl/lb_seq_aon.sv` | the sequencer's always-on kit cells: header control, reset held until the rail is up, clock stopped into the off domain |
| `lb_seqpwr` | `src/lb_seqpwr.sp` | hv PMOS header and rail discharge around the routed sequencer, which is off in power-down |

Every block is hand-written SPICE, with the reason for each device size beside it.

## Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at each corner. Inputs come
through 10 kOhm each, REF from AVDD/2 through 10 Ohm, and OUT drives 20 pF and 1 MOhm. A Python
script (`benches/post_*.py`, on `python/lbmeas`) measures what a deck can't.

| bench | rows | method |
|---|---|---|
| `ia_ac` | gain | signed differential gain at 10 Hz, negative when OUT is in antiphase with INP - INN |
| `ia_tran` | gain_typical | 2 mVpp, 10 Hz differential sine; the 10 Hz components of OUT - REF and INP - INN over the last two periods |
| `noise` | noise, noise_stretch, noise_low_cm, noise_cm08, noise_cm08_stretch | `.noise` of the whole amplifier with its sources, 0.5 to 150 Hz, input-referred, at mid-supply, near ground and at CM 0.8 V; lists the largest contributors |
| `gm_flat` | gm_flat, vce_cm, vbe_reverse_cm | one op-amp in a gain of 5 whose far end tracks CM; loop gain at 10 kHz (gm / 2 pi f Cc) through a slow CM ramp, a DC sweep for junctions and offset from 1.2 to 2.0 V |
| `stability` | pm_a1, pm_a2, pm_a3 | each loop broken by a voltage and a current injection (Middlebrook), A1 and A2 also together in common and differential mode; 10 Hz loop gain |
| `cmrr` | cmrr | 30 mismatch samples; differential and common-mode gain at 50 Hz, split between the input op-amps and the network |
| `wake` | wake_time, wake_settle, vce_wake, bias_phase_current, wake_order, wake_* | the sequencer's RTL with its header and always-on cells in Icarus through d_cosim on a 32.768 kHz clock; EN at 100 us with 50 mV across the inputs; each op-amp's wake order from VBNC and the I R of its folding sources |
| `startup` | startup, startup_fast_low_supply | PTAT generator from its zero-current state, enable through a kit buffer and a level shifter, loaded as in the amplifier |
| `supply` | supply_current | AVDD current over 1 ms with no signal |
| `powerdown` | powerdown_current, powerdown_clamped, vbe_reverse_powerdown, vce_powerdown | pin currents with the routed sequencer as kit cells on DVDD, clock running, EN low; the DVDD pin and the sequencer's share printed apart; junctions at mid-supply and over the input range |
| `overload` | overload_vce, overload_vce_slow_high_supply | +/-0.6 V differential at CM 0.2 V, AVDD/2 and AVDD - 0.2 V, and each input alone at AVSS and at AVDD; largest VCE of any npn13G2 at every time step, and OUT's recovery to within 1 % |
| `cm_ramp` | cm_ramp_vce, cm_step_vce and their slow 3.6 V rows | both inputs ramped from AVDD/2 to AVSS in 50 us and back, then stepped 1.45 V down in 1 us and back; largest VCE of any npn13G2 at every time step over the ramps and over the steps |
| `ramps` | ramp_* | AVDD with DVDD absent, and DVDD with logic low before AVDD, the routed sequencer on DVDD |
| `headroom` | none (design review R15, R20, R26) | VDS - VDSsat of the output stacks and the mirror, output gate drive and quiescent current; probes devices by name, so run with `--schematic` |
| `model` | model_noise, model_noise_total | `model/characterise.py`: one transistor run a corner gives gain, poles, noise, supply and power-down currents; fits `model/lilbeat.va` and runs its `.noise` |
| `opamp_loop` | pm_unity (`signoff/lb_opamp.toml`) | the drawn op-amp as a unity-gain follower, both injections, biased by the drawn lb_ptat and lb_swbias |
| `seq_tb` | seq_bench | `tb/lb_seq_tb.sv` in Icarus: order and cycle counts of BIAS_EN, REL and VALID, EN dropped and reset in each state |
| `seq_reset` | seq_reset | `tb/lb_seq_reset_tb.sv`: every register unknown, then reset; counts outputs still unknown |
| `seq_flow` | seq_setup_slack, seq_hold_slack, seq_route | `flow/run.py`: the kit's stock OpenROAD flow on `flow/config.mk` at the slow and fast Liberty corners |

## Set-up

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (for the sequencer), OpenVAF (for the model), a Python with the `klayout` module as
`$PYTHON_EXE` (for the layouts), Python 3.11 with the packages in `requirements.txt`, and
`signoff`, the sign-off command. `signoff` runs every bench at the typical, slow and fast
corners and holds each figure to the specification's limits. Only its last line counts: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`.

Run the sign-off:

    make signoff

Run a 10 s synthetic ECG (300 mV electrode offset, 100 mV of 50 Hz common mode) through the
Verilog-A model, with its CMRR set to the 66 dB limit (not in CI, about 8 s):

    make ecg

It printed a gain of 4.99998 and 250.5 uV of 50 Hz residue at OUT (50.1 uV input-referred).

Plot the input noise against common mode, 0.2 V to AVDD - 0.2 V in 0.3 V steps at tt (not in
CI; eleven noise runs, each with its own operating point):

    make noise-cm

It runs `signoff sim` on a configuration that adds `benches/noise_cm.sp` to `signoff/lilbeat.toml`,
so the op-amps and bias cells are extracted, and writes `doc/lb_noise_cm.csv` (with the command,
configuration and corner in its header) and `doc/lb_noise_cm.png`.

Run the tests of the measurement code:

    make test

To run one bench at one corner while you work, use `make sim BENCH=noise CORNER=tt`.
`make rtl` compiles the sequencer for d_cosim, runs the stock OpenROAD flow on it (`flow/run.py`,
about a minute) and turns the routed netlist into a subcircuit of kit cells,
`build/seq/lb_seq.spice`, with `tools/seq_spice.py`. That subcircuit is generated in the build
and never committed.
`make layout` draws the op-amp (`layout/lb_opamp.py`) and the bias blocks (`layout/lb_bias.py`),
both run by `$PYTHON_EXE`, which has the `klayout` module, into `build/gds/`, and writes the
netlists that the benches simulate for them: Magic's extraction through `signoff extract`, with
the schematic's `selft=0` put back on every npn13G2 (`tools/npn_selft.py`). `.ci/run` is the CI job: it installs what it uses, builds
the sequencer and the layout, measures the layout rules, runs the sign-off on every configuration
in `signoff/`, prints `signoff/pending` and runs the tests.

The measurement scripts read ngspice's raw files with the project's own reader
(`python/lbmeas/raw.py`), not with spicelib's `RawRead` (version 1.6.4). On the plain files that
ngspice writes from `tests/cases/raw_rc.sp` (transient and ac in binary and ascii, noise, two
plots in one file) the two return exactly the same names and values. The noise bench's files
differ, because ngspice writes the PSP103 flicker source of every kit MOSFET twice under one name
(`inoise_total_n.xm1.nsg13_hv_nmos_flicker`, once as zero), and spicelib stops with an error on
the repeated name, so it can't read `noise_mid.raw` or `noise_density.raw` at all. It also reads
an empty file, or one whose header is garbled, as a file with no vectors and raises no error,
while a measurement here must fail on a missing or garbled input. spicelib is in
`requirements.txt` only for the comparison (`tests/test_raw_spicelib.py`).

### CI run time

CI must end within two hours on a 2-core machine, so its CPU time is measured as well as its
result. Each tree below ran `.ci/run` on a clean clone with an empty HOME under `/usr/bin/time`
on the 8-core development host:

| tree | commit | CPU time, user + sys | wall time, 8 cores | result |
|---|---|---|---|---|
| before the run-cost work | 7175cc4 | 13,874 s (231 min) | 2,182 s (36.4 min) | SIGNOFF PASS (both), tests pass |
| after the run-cost work | 4e3f450 | 5,593 s (93.2 min) | 1,002 s (16.7 min) | SIGNOFF OPEN (lilbeat), SIGNOFF PASS (lb_opamp), tests pass |
| this op-amp, with the common-mode ramp bench | daeab7d | 11,381 s (190 min; 11,257 s user, 124 s sys) | 2,094 s (34.9 min) | SIGNOFF OPEN (lilbeat), SIGNOFF PASS (lb_opamp), 181 tests pass, exit 0 |
| the same circuits, documents updated | 3eac4de | 10,856 s (181 min; 10,740 s user, 116 s sys) | 1,850 s (30.8 min) | SIGNOFF OPEN (lilbeat), SIGNOFF PASS (lb_opamp), lock PASS, 181 tests pass, exit 0 |

The first two ran one after the other with nothing else running, the older tree straight after
the newer; their ratio is 0.40. The run of daeab7d shared the host with one other simulation
(the datasheet's noise-against-CM sweep), which lengthened its wall time but not the CPU time of
its own processes; the clone sat outside the project's folder, so its lock check read N/A. The
run of 3eac4de, whose circuits and benches are those of daeab7d, ran alone in a clone beside the
project's folder, where the lock check passed; later commits change only this section. The CPU
time grew from 6,671 s (a clean-clone run
of 99e2bc3) to 10,856 to 11,381 s with the rows added since: the cm_ramp bench at four
corner settings (400 us records in steps of at most 0.1 us) and the overload bench's 4.6 ms
record once more at ss, -20 C, 3.6 V. On 2 cores 11,381 CPU-s is about 95 minutes of wall time at
best, inside the two hours with little room. The design notes ("Run cost") list what was changed
for run cost, with every row, corner, sample and fault kept, and the attempts that were dropped.

## Documents

- `doc/datasheet.md`: pins, default conditions, results, power-down and wake-up timing, and the main curves.
- `doc/design_review.rst`: every design-review finding, its failing case, severity and fix, and the test or run that covers it.
- `doc/design-notes.md`: each design failure met, with its cause and fix.

Lilbeat design review
=====================

Each finding of the reviews of the Lilbeat plan and of its first cut, with the failing case that
showed it, its severity, the fix that the design carries (or the reason for none), and the test
or run that covers it. Runs are benches of ``signoff/lilbeat.toml``; a figure named
``bench.figure`` is printed by that bench at every corner unless the row says otherwise. Where a
fix is not built or a row is not met yet, the row says so and ``signoff/pending`` lists it.

Review of the architecture plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - current switch QS above the VCE limit, and about 2 V reverse VBE at CM = AVDD
     - high
     - hv NMOS cascode on QS's collector (gate VCQ from ``lb_swbias``); QS's emitter reaches T through an hv NMOS that cuts off above the handover
     - row vce_cm (``gm_flat.vce_max_v``); project row vbe_reverse_cm (``gm_flat.vbe_reverse_max_v``, 1.5 V)
   * - R2
     - folding nodes float up in power-down and early wake-up
     - high
     - hv switches pull the cascode drains (the summing nodes) to AVSS in power-down; on wake the folding references draw their current through cascodes on the mirror's cascode gate VBNC, and a gate cap on VBP keeps the lower pair's sources behind it
     - row vce_wake (``wake.vce_max_v``); project row wake_order (``wake.mirror_lead_us``, VBNC at 90 % before any folding source at 10 % of its current, for A1, A2 and A3); ``powerdown.vce_mid_v`` printed at mid-supply CM (1.8 V at fast); project row vce_powerdown
   * - R3
     - direct pair's cascodes cut off at CM near AVDD
     - high
     - cascode gate follows T through a VBE-tracking drop, capped at a replica of AVDD - 1.1 V
     - row gm_flat (``gm_flat.gm_var_pct``, sweep to AVDD at every corner)
   * - R4
     - VSW and VLS drift apart over temperature
     - high
     - VSW = VBE of a replica + PTAT drop (``lb_swbias``); inequalities checked at the corner where each is worst
     - row gm_flat at CM = 0 (fast) and through the handover (slow)
   * - R5
     - AVDD up with DVDD absent leaves the state undefined
     - high
     - level shifters output low whenever their input is low or DVDD is absent; the sequencer drives REL (release), so all-zero logic means off and clamped
     - bench ``ramps``: project rows ramp_avdd_first_current, ramp_avdd_first_clamped, ramp_dvdd_first_current, ramp_dvdd_first_clamped
   * - R6
     - noise budget missed the folding sources and summing mirror
     - medium
     - IR >= 0.25 V degeneration on every source and mirror device
     - row noise; the noise bench prints the five largest contributors
   * - R7
     - floating class-AB control had no bias point
     - high
     - fold into the low side only; the PMOS output gate has its own cascoded source
     - row supply_current; the headroom bench, run on the schematic (``signoff sim signoff/lilbeat.toml headroom --schematic``), prints each op-amp's output-stage quiescent current (``headroom.xa3_output_quiescent_ua``)
   * - R8
     - sign error in the difference stage
     - high
     - O1 through Rd to P3, O2 through Rd to N3 (``lb_rnet``)
     - rows gain and gain_typical are signed (min 4.95 / 4.9); planted fault ``swapped_difference_stage``
   * - R9
     - idle lower pair's emitter node has no DC path
     - medium
     - 20 nA keeper on QS's emitter, passed on to TL by the relay (so QS's own nodes are never held by leakage alone); follower output clamped near AVDD - 0.4 V
     - row cmrr; ``gm_flat.offset_span_mv``, the spread of the offset over CM from 1.2 to 2.0 V
   * - R10
     - rppd 1/f noise of narrow degeneration resistors
     - medium
     - w >= 3 um on every degeneration rppd
     - row noise; ``noise.rppd_flicker_uv``, the 1/f part fitted from each rppd's own spectrum, shows that rppd 1/f appears in .noise
   * - R11
     - a 100 us settling tail fails the 5 mV wake row; A3 fought the clamp
     - high
     - 12 bias + 12 settle cycles; A3 enabled by REL, off while clamped
     - rows wake_time and wake_settle
   * - R12
     - CMRR budget lacked the op-amps' own CMRR
     - medium
     - each op-amp >= 90 dB CMRR at 50 Hz; width mismatch counted
     - row cmrr (30 fixed-seed samples, typical)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - probing A1 or A2 alone hides a poor common-mode phase margin
     - medium
     - the stability bench breaks A1 and A2 together, in phase and in antiphase, and pm_a1 / pm_a2 are the lowest of the own, common-mode and differential loops
     - rows pm_a1, pm_a2 (``stability``)
   * - 2
     - a dead A3 or an open clamp passes every wake and power-down row
     - high
     - the wake bench checks OUT against REF before EN and the gain at VALID and at 2 ms; the power-down bench checks OUT against REF
     - project rows wake_clamped, wake_gain_valid, wake_gain_final, powerdown_clamped
   * - 3
     - input pairs near their reverse VBE limit in power-down with inputs at a rail
     - high
     - in power-down an hv switch opens the inverting base from its pin and joins it to INP, and another joins the tail node T to it, so both pairs' junctions sit at 0 V with no DC path between the input pins
     - project row vbe_reverse_powerdown (``powerdown.vbe_reverse_max_v``, 1.5 V, inputs swept 0 V to AVDD)

Review of the first cut
-----------------------

The second round ran the landed benches, or variants of them, on the first cut. Figures in the
fix column are from ``signoff run signoff/lilbeat.toml`` on the schematic unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R13
     - at slow, CM 0.88 V, the level shifter's clamp took the lower pair's input in the handover; follower gain 0.45, gm spread 119.5 %
     - high
     - level shift VSG + I R (220 kOhm rppd at the follower's PTAT current), 1.13 to 1.14 V at every corner; clamp replica made the same way
     - row gm_flat: 4.9 % tt, 5.3 % slow, 7.4 % fast (extracted), after the direct pair's folding sources were given their own low-VDSsat reference; crossings ss, -20 C, 3.6 V (6.6 %) and ff, 85 C, 3.0 V (7.7 %) run by hand
   * - R14
     - both pairs above 1.3 V VCE in normal operation at slow (1.48 V) and at ss, -20 C, 3.6 V (1.46 V)
     - high
     - each cascode gate follows its emitter node through a shift stage, so a folding node sits VSGX (about 1.07 V) above the emitters at every corner
     - rows vce_cm (1.24 V at slow) and vce_wake; project row vce_cm_slow_high_supply (ss, -20 C, 3.6 V: 1.236 V)
   * - R15
     - class-AB PMOS cascode in triode at fast; A1's loaded open-loop gain 45 dB, gain 4.80
     - high
     - see R20; cascode gate VBPC from a replica of GP less a cascode VSG plus an rhigh drop
     - row gain (5.000 at every corner); bench headroom prints VDS - VDSsat of each stack device
   * - R16
     - power-down operating point failed because each level shifter's Y started at 0 V (awake)
     - medium
     - benches that start powered down give Newton a ``.nodeset`` of each shifter's Y, X and outputs at their power-down values, and of each op-amp's folding references and their cascode nodes
     - power-down bench by Newton at every corner; the awake benches solve power-down first the same way
   * - R17
     - CMRR set by the op-amps, 63.2 dB worst of 28 samples
     - high
     - the op-amps' part was the simulator's: ``.ac`` after a transient operating point keeps the npn13G2's junction C/h; the bench now takes the common-mode gain from a 50 Hz transient. The idle lower pair's cascode cap sits 0.35 V of I R under VCAP, so its base-collector junctions are no longer 0.37 V forward
     - row cmrr (74.3 dB worst of 30 samples, the network's term 74.4 dB); ``cmrr.cmrr_opamps_db``, ``cmrr.cmrr_network_db``, ``cmrr.a1_open_loop_db``
   * - R18
     - voltage injection alone read above 60 dB at 10 Hz where A1's loaded gain was 45 dB
     - medium
     - the stability bench breaks each loop with a voltage and a current injection (Middlebrook) and gives A1's loaded open-loop gain as the loop gain over the feedback factor
     - rows pm_a1, pm_a2, pm_a3; 10 Hz loop gain figures of the stability bench
   * - R19
     - the noise bench reprinted an older figure after a failed analysis
     - medium
     - every bench prints a figure only from its own analysis; a failed one leaves no file, and the run fails
     - pytest case test_post_stability_missing_or_short_run_fails; the post scripts' tests on missing and garbled input
   * - R20
     - the class-AB source stack cannot fit above GP at ff, 85 C
     - high
     - output PMOS 6u/1u (VSG 0.80 V at fast, gm 41 uS); class-AB sources near weak inversion on 0.15 V of degeneration with three times the gate area; output NMOS 2u/5u
     - row gain; bench headroom (least VDS - VDSsat 0.13 V at fast); project row gain_fast_low_supply (wake bench at ff, 85 C, 3.0 V: 4.99999)
   * - R21
     - the clamp took over 50 mV of CM from the operating point, and the keeper turned CM into offset (about 0.27 mV/V)
     - medium
     - TL pulled up by about 50 nA and held one VSG above the bases by catch followers, so the idle lower pair sits at reverse VBE and carries nothing
     - ``gm_flat.offset_slope_mv_per_v`` and ``gm_flat.offset_steepest_mv_per_v`` (offset against CM from 1.2 to 2.0 V in 10 mV steps); row cmrr
   * - R22
     - a take-back after the VCAP minimum removes the direct pair's headroom at CM = AVDD
     - high
     - the shift stage sits in the T-following branch, ahead of the minimum with VCAP
     - ``gm_flat.vce_direct_min_v`` (direct pair's lowest VCE, 0.18 V or more)
   * - R23
     - A3's power-down switches fought the live shared bias through the bias phase: 228 to 258 uA, P3 at 0.3 V
     - high
     - VSW and VCQ reach each op-amp through transmission gates on its own enable; IB pulled to AVSS in power-down
     - project row bias_phase_current (90 uA, every corner); the wake bench prints V(P3) in that phase
   * - R24
     - a level shifter whose all-zero state is off breaks the ramp rows or the power-down row
     - medium
     - none in the circuit: the shifter keeps its polarity, and the benches give Newton its start (R16)
     - ramp rows; power-down bench
   * - R25
     - the noise bench integrated to 140.9 Hz
     - medium
     - 300 linear points from 0.5 to 150 Hz; ngspice integrates the density as a power law between points
     - the noise bench prints band_low_hz and band_high_hz
   * - R26
     - noise margin under 5 % at fast; summing mirror bottoms at 0.16 to 0.20 V
     - medium
     - VBNC from a cascode replica sitting on the mirror's own IR plus 0.45 V, so the mirror bottoms keep 0.42 to 0.47 V
     - row noise (1.34 to 1.54 uVrms, at least 23 % margin); bench headroom

Review of the built macro (third round)
---------------------------------------

The third round read the netlists, benches and waveforms of a clean-clone CI run with every
locked row met and the op-amp, PTAT generator and switch bias drawn, and ran variants in a
scratch copy. The plan for the second channel and the right-leg drive was read after it (R33 to
R35); those findings belong to the dual-channel configuration, which is not built yet, and are
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R27
     - the power-down bench had no logic on DVDD; the routed sequencer as kit cells leaks 533 nA at ff, 85 C, 1.32 V (macro about 556 nA against 200 nA)
     - high
     - the sequencer sits behind an hv PMOS header with four always-on kit cells (header control, the domain's reset held until its rail is up, the clock stopped into the off domain) and a rhigh rail discharge; the flow's routed netlist becomes a kit-cell subcircuit in the build (``tools/seq_spice.py``)
     - row powerdown_current with the routed cells on DVDD and CLK running (41.3 nA at fast, 17.7 nA of it the sequencer); ramp rows likewise; ``make seq-tb`` (12 power-ups from a lost state) and ``make seq-reset`` (reset held until the rail is up). The wake bench keeps the RTL with the header modelled, because ngspice does not power the kit-cell domain up; ``signoff/pending`` lists it
   * - R28
     - an output at a rail drives its output gate to the other rail and lifts the folding node: 2.40 V of VCE on A3's direct pair at tt (2.815 V on A1 and A2 at CM 0.2 V)
     - high
     - output gate GN clamped from the cascode gate VGD, which follows T: sense PMOS XMGS (8u/4u, a cascode's density), 100 nA sink XMGB, NMOS XMGC; no clamp on the folding nodes (R37)
     - project row overload_vce (``overload.vce_max_v``, 1.3 V, every corner: 1.144 tt, 1.276 slow, 1.277 fast); ``overload.recovery_us`` printed for the datasheet
   * - R29
     - below the handover the 1/f current of the undegenerated shifter sources XMFS1/2 reaches the lower pair's bases through the 220 kOhm shift: 27.07 uVrms at CM 0.8 V, tt
     - high
     - XMFS1/2 32u/64u on VBP with 255 kOhm of rppd (w = 3 um, IR 0.255 V), then the followers XMLS1/2 at 20u/20u: 27.3 to 13.5 to 7.65 uVrms at tt (design notes, "Op-amp: noise below the handover")
     - project rows noise_cm08 (3.0 uVrms, binding) and noise_cm08_stretch (2.0 uVrms); both not met and listed in ``signoff/pending`` with their attempts; ``make noise-cm`` writes the datasheet's noise-against-CM curve (``doc/lb_noise_cm.csv``)
   * - R30
     - CI took 359 CPU-minutes on a clean clone, two to three hours on a 2-core machine
     - high
     - one operating point for each analysis, fewer and shorter operating-point transients, CMRR's differential gain from the same transient, KLU where ngspice allows it (design notes, "Run cost")
     - the two clean-clone ``/usr/bin/time`` figures in the README
   * - R31
     - lb_ptat and lb_swbias were simulated as schematics although drawn; wire loads estimated for 400 x 300 um
     - medium
     - layout keys for lb_ptat and lb_swbias in ``signoff/lilbeat.toml``; wire loads in ``lilbeat_core`` from the three-op-amp floorplan; lb_opamp drawn again with the clamp and the new shifter sources
     - every macro bench simulates A1, A2, A3, lb_ptat and lb_swbias extracted (the README's view column); ``signoff run signoff/lb_opamp.toml``; ``make rules``
   * - R32
     - at reltol 1e-4 the tolerance on OUT (about 165 uV) exceeds the 50 Hz output being measured (about 96 uV)
     - medium
     - none needed: the three worst samples of the earlier op-amp agree within 0.01 dB at reltol 1e-6 (76.5907 to 76.5918 dB for the worst); with the present op-amp sample 28 (70.73 dB) reads the same, while samples 4 and 24 find no operating point at 1e-6
     - design notes, "CMRR at a tighter simulator tolerance"
   * - R33
     - DRL loop with 1 MOhm averaging resistors can't reach 45 degrees
     - high
     - not built: Ravg about 4 MOhm each with a lead zero near the body pole (architecture, "Two channels and the right-leg drive")
     - dual configuration not built (``signoff/pending``)
   * - R34
     - the dual's power-down row counted REF's load current
     - medium
     - not built: count AVDD and DVDD together, print REF and RLD apart
     - dual configuration not built (``signoff/pending``)
   * - R35
     - nothing holds the body in power-down
     - high
     - not built: an hv switch ties the amplifier end of Rprot to REF in power-down
     - dual configuration not built (``signoff/pending``)
   * - R36
     - the lower pair's noise floor left out the degeneration's own noise
     - medium
     - the floor is budgeted: with ideal MOS one op-amp reads about 2.24 uVrms at CM 0.8 V, tt (shift and degeneration resistors, the lower pair's base-current 1/f through 220 kOhm, summing mirror), so 3.0 uVrms for the macro is out of reach with this level shift
     - rows noise_cm08 and noise_cm08_stretch (``signoff/pending``); the datasheet's noise-against-CM curve says where 2 uVrms holds (1.1 V to AVDD - 0.2 V at tt)
   * - R37
     - a clamp on each folding node costs about 1.8 dB of A1's gain at slow
     - medium
     - only the output gates are clamped (R28)
     - row gain and project row gain_fast_low_supply; row noise at slow (1.340 uVrms)
   * - R38
     - lower pair's collectors lag TL at the handover: 1.48 V VCE, ss, -20 C, 3.6 V
     - high
     - 0.87 pF cmim from TL to GTL; 5 nA pull-up on the relay's diode RLY
     - rows cm_ramp_vce, cm_step_vce, their slow 3.6 V rows, overload_vce_slow_high_supply

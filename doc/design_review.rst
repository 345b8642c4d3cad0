Design review findings
======================

The channel plan was reviewed before design work, by reading and hand calculation against the
specification and the kit's model files. A second review of the plan added the cases S1 to S3. Later
reviews added C1 to C5 (the first cut), D1 to D4 and N1 to N3 (the drawn core), P1 to P6 (the changes for
cost, headroom and the last drawn cells), H1, H2, U1 to U4, K1 and X1 (the re-biased OTA and the README)
and Q1 to Q5 (the plan for the passives and the assembled macro). Each row gives the failing case, its severity, the fix now in the design, and the bench, test
or run that covers it. Where the covering test is not built yet or a figure is still missed, the row says
so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With reset off, the outputs and the CMFB control node have no DC path, so ``.op`` puts the outputs at
       a rail and ``.noise`` and ``.ac`` linearise a saturated circuit.
     - high
     - Bench-only 1 GH inductors from each output to its virtual ground, and one 1 GH probe that holds ctl
       at the output midpoint less vcm - vbcm. A source across each sensing capacitor, as first planned,
       ties outp to outn at DC and would hide the offset.
     - The noise and loop benches print the operating point at every corner and fail unless the outputs
       sit within 20 mV of vcm and 5 mV of each other.
   * - R2
     - The first window starts with uncharged sensing capacitors, so the output common mode is near a rail
       for 50 to 250 us and the first window is wrong.
     - high
     - While rst_n is low, reset stays high, the mixer is open and precharge ties ctl to vbcm (and the
       outputs to vcm, S3).
     - The startup bench at every corner prints ready_us only if the first complete window matches the
       third within 1% of full scale. The band leaves out the sequence's reset quarters, where the
       extracted OTA lets the common mode dip by about 15 mV, and the bench prints that dip. ``make
       startup-cases`` runs it at tt with the precharge disabled: the first window is then 24.1 mV off the
       third, beyond the 16 mV (1% of full scale) that the bench allows, so it gives no start-up time
       (schematic, one run of the target on this release's OTA).
   * - R3
     - R*C spans 1.67:1 over the kit's corners and res_high_po drifts the gain by +-4.4%, while a 4-bit
       bank leaves +-1.7% or more at 27 C, so +-6% is out of reach for some process points.
     - high
     - None within a 4-bit bank for every process point. The trim aims 1.45% high, gain is the difference
       of a 20 mV and a zero window at the same code, supply and temperature, and the bank (21 units of
       29.85 um fixed and one unit a step, 37.8 and 1.80 pF at tt) puts the slow, tt and fast corners on
       codes 1.05, 6.24 and 13.91 at that aim (Q1).
     - The trim bench prints each point: -4.67% to +5.42% over the three corners with the mixer, OTA, CMFB and
       reset switches, input resistors and capacitors extracted. ``tests/test_trim.py`` injects a known offset into the gain measurement.
   * - R4
     - Noise had no margin at the fast corner once the pair's gm, R at 125 C, the pair's capacitance and the
       DAC were counted.
     - high
     - OTA at most 35 nV/rtHz at 125 C, folding sinks with L of 20 um or more, noise bench at the gain code
       the trim would pick.
     - The noise bench at every corner, printing each device's and each block's share: 562 nV/rtHz at
       fast with the mixer, OTA, CMFB and reset switches extracted. ``make crossed-corners`` ran it at the
       crossed corners with the OTA as first drawn, where slow transistors with high resistors at 125 C
       gave 621 nV/rtHz and fast transistors with high resistors at 125 C 651 nV/rtHz, within 700 and above
       the 600 stretch.
   * - R5
     - A transistor-level trim of 20 windows of 127 chips per run broke the CI time.
     - high
     - The trim's codes come from the real-number model's tester task, whose parameters come from about a
       minute of block runs of the same corner or sample. The transistors measure only the five points, each
       in a transient of its own, and the untrimmed window comes from the block runs.
     - The trim bench. Each of the five points is now a transient of its own, with no untrimmed or settle
       window (P1). README, Simulation time, gives a corner's and a sample's run from the whole sign-off
       run: a corner's run took 26 CPU-minutes (1,496 s of transients and 72 s of block runs at tt) and a sample's 14.5 (790 and 75 s), against 41 to 42 and 24 to 28 before, both under the full load of a whole run on 8 cores.
   * - R6
     - The trim bench never combined 1.62 V with -40 C or either supply with 125 C.
     - medium
     - Measure at the four joint extremes and at 1.8 V, 27 C.
     - The trim bench prints all five points at every corner.
   * - R7
     - In reset the tail keeps only 0.11 to 0.19 V at slow, 1.62 V, -40 C.
     - medium
     - One-device tail with Vdsat of at most 80 mV, the pair's wells tied to its sources, a wide pair.
     - The reset bench prints the tail's Vsd - Vdsat at slow, with Vdsat read from a bench-level copy of one
       tail unit (P2): 163 mV at -40 C with the OTA extracted.
   * - R8
     - At code 15 with the capacitors high, a 10 kOhm reset switch leaves 4.5 mV after a full-scale window
       and 7.8 mV after an overload.
     - medium
     - At most 7 kOhm at 0.8 V at slow, 1.62 V, -40 and 125 C.
     - The reset bench runs gain code 15 right after a window overdriven with 150 mV DC and freeze high.
   * - R9
     - The offset budget assumed a pair area that was not planned, and a DAC range three times the spread.
     - medium
     - About 1000 um2 a pair device, LSB 0.2 mV, range +-3.1 mV.
     - The trim bench's mismatch samples print the spread before trim (14.7 mV at 3 sigma over eight
       samples, from the block runs) and the residual at each point (3.62 mV at worst).
   * - R10
     - The DAC's common-mode current moved the output common mode, which the SC CMFB cannot remove.
     - low
     - A DAC that steers a constant current, and a vbcm replica that carries the same common-mode share.
     - The noise bench prints the output common mode at DAC codes 0, 16 and 31 at every corner.
   * - R11
     - Switching long mid-window can leave a 6-bit register at zero, and a chip count past 63 makes a
       window of neither length.
     - low
     - long, member and freeze are registered at chip 0, quarter 0, where both LFSRs are reloaded.
     - The sequencer bench (``tests/rtl/hodra_sequencer_tb.sv``) changes each pin at random clocks inside a
       window in every family (seed 11), and at the first and last nanoseconds, and checks that the window
       finishes unchanged and the next one is the new member: 0 failures over 194 members in the whole
       sign-off run (RTL).
   * - S1
     - The sample strobe fell on the edge that starts the reset, so an ADC that captures on the falling edge
       of sample 10 ns late loses 2.9% of full scale.
     - medium
     - sample falls on the falling clk edge in the middle of the hold quarter, and that edge is the capture
       instant.
     - ``tests/rtl`` checks that sample falls before reset rises. The tones bench reads each window at the
       falling edge of sample.
   * - S2
     - The first strobe after reset reported a window that was never integrated, so every later value paired
       with the wrong window.
     - medium
     - sample stays low during rst_n and in the first hold quarter after it.
     - ``tests/rtl`` checks that no strobe comes during or right after reset.
   * - S3
     - Precharge fixed only ctl, so a 1% sink mismatch left the output common mode about 0.3 V off while
       rst_n was low, and Cs stored that error.
     - medium
     - While precharge is high, outp and outn are also tied to vcm, so Cs charges to vcm - vbcm.
     - The startup bench. ``make startup-cases`` adds a 1% sink mismatch: at tt the common mode is ready
       after 154 us with the fix and after 357 us with ctl alone held, and in both runs the first window
       matches the third within 0.011 mV (schematic, one run of the target on this release's OTA).
   * - C1
     - In a fresh clone with an empty HOME, ``make test`` stopped for want of pytest, and ``make demo`` printed
       nothing for 16 minutes and then failed with make's Error 1 while the model agreement row had no value.
     - medium
     - Both commands build a venv under ``build/venv`` from ``requirements.txt``, and ``.ci/run`` calls
       ``make test``. The demo prints a progress line every minute, judges its own window record and ends with
       the window table and a plot.
     - ``make test`` and ``make demo`` in a fresh clone with an empty HOME and no pytest on the machine.
       ``tests/test_demo.py`` covers the table, the plot and a missing or garbled record.
   * - C2
     - The offset DAC reached about +-33 mV at the N = 127 output against a 3 sigma spread of 35.9 mV.
     - medium
     - The DAC's units carry twice the current, so the codes span about +-66 mV at tt.
     - The trim bench prints ``offset_step_mv`` and ``offset_range_mv`` at every corner and sample, from the
       block runs' offset at every code: a range of at least +-64.7 mV against an untrimmed sigma of 4.9 mV
       (whole sign-off run, mixer, OTA, CMFB and reset switches extracted).
   * - C3
     - 238 time steps a chip where 16 would do, so a window cost 115 s of CPU and a corner's trim 33 minutes.
     - high
     - The steps were counted by cause. ngspice cuts trtol to 1 in a circuit with XSPICE devices, and the
       benches set ``xtrtol`` back to 7. The trim bench runs each measuring point as a transient of its own,
       one after another.
     - The README's simulation time table gives steps a chip and CPU time before and after, and the whole
       sign-off's CPU and wall time. Still open after the further cuts of P1 to P6 and K1: one 127-chip
       window at tt costs 207.7 s of CPU against 248.6 s for the pulse-clock deck, side by side on one
       machine (16% less, against the third aimed at), and stands in ``signoff/pending``; the two-core CI
       run took 170 CPU-minutes and 88 minutes, and a second one on another machine of the same kind 316
       CPU-minutes and 162.7 minutes, past CI's 120 minutes, both with the pulse clock. On an 8-core AMD
       EPYC, clean clones pinned to two cores took 104.7 CPU-minutes and 54.6 minutes with the event clock
       against 119.9 and 62.3 with the pulse clock (13% less CPU), and 123.9 CPU-minutes and 21.6 minutes
       on 8 cores with the event clock, each exiting 0. With the input resistors and capacitors drawn and
       extracted, the two-core run took 127.2 CPU-minutes and 66.8 minutes and the 8-core run 129.6
       CPU-minutes and 22.5 minutes (exit 0). The output bridges'
       edges at 5 ns instead of 1 ns gave a power window at tt 10% fewer time points (16,389 against 18,214) at the same power
       (``signoff sim signoff/hodra.toml power --corner tt`` on patched copies, schematic label, EPYC),
       but the sequencer's output buffer gives about 0.1 ns at tt into the flow's 10 fF and 1.8 ns at ss
       into 92 fF, reaching 5 ns only into about 0.26 pF (kit Liberty), so they were not kept
       (``signoff/pending``).
   * - C4
     - The power row leaves out the sequencer's own gates.
     - low
     - The routed flow's power report is added beside the row.
     - The flow bench prints the routed sequencer's power at tt and 256 kHz, 0.78 uW, so the channel takes
       52.4 + 0.8 = 53.2 uW against 60 uW (whole sign-off run, README Results).
   * - C5
     - Devices copied with m share one mismatch draw, so the mismatch run overstated the PMOS sources' offset
       and gave the DAC bit errors that no layout has.
     - low
     - The OTA's sources and sinks and every DAC unit are instances of their own, as the layout draws them.
     - The mismatch run of the trim bench on the corrected netlist, with the drawn cells extracted: the
       untrimmed spread fell from 35.9 to 22.9 mV at 3 sigma over the eight samples.
   * - D1
     - With the outputs at 0.4 and 1.2 V (full scale) at 1.62 V and 125 C, the OTA's cascodes left
       saturation (-91 and -98 mV at ss), and a full-scale window at ss, 125 C fell 0.20% below four times
       the 20 mV window. No row saw it, and the model held one A0.
     - medium
     - The sinks are 1.8 times wider at the same length, built as L = 4, 18 and 18 um stacks, the PMOS sources
       run at W/L = 1 and the cascodes at L = 4 (PMOS) and 60/2 (NMOS). vbnc comes from a cascode replica on a
       sink replica held in triode and vbpc from its PMOS counterpart, so both track temperature. At full
       scale, 1.62 V and 125 C the cascodes keep 3.1 to 4.5 kT/q of Vds (H2), and the window error is
       bounded by the secant gain (H1). The model's gain follows the output level.
     - The ``secant_gain`` row of ``signoff/ota.toml`` (H1, Q2) and the incremental rows ``swing_gain``
       (-40 C, met: 69.5, 70.1 and 68.8 dB against 66, tt, slow, fast, extracted) and ``swing_gain_hot``
       (125 C: 57.1, 58.1 and 55.7 dB, pending after one attempt, H1). Noise at fast, the common-mode margin
       and start-up at fast were rerun (README, Results), and ``make model-records`` gives full scale at
       1.62 V and 125 C at each corner.
   * - D2
     - The folding sinks were nested, not interdigitated, and had no dummies, so foldp carried twice the
       sink-side diffusion of foldn and 131 against 111 fF.
     - low to medium
     - Sinks in two rows, AB and BA, with a dummy at each end and fold buses of equal length.
     - The ``fold_cap_match`` row of ``signoff/ota.toml``: foldp against foldn from the extracted OTA's node
       capacitance, at most 5%: under 0.1% at every corner.
   * - D3
     - The PMOS sources had no end dummies, so srcn owned both end fingers.
     - low
     - A dummy at each end of the source row.
     - The ``source_cap_match`` row of ``signoff/ota.toml``: srcp against srcn, at most 5%: 0.29 to 0.39%.
   * - D4
     - Cf and the trim capacitors are larger than the kit's MIM generator draws. Drawn as unit arrays, the
       perimeter term would add about 1.1% to Cf and more to the small trim units, about 0.3 of a gain code at
       slow.
     - low
     - Cf and the bank are drawn in ``hodra_feedback_caps`` as arrays of one 29.85 um unit, which the
       schematic lists unit by unit, so each corner's perimeter term is in the schematic and the extraction
       alike, and the bank was re-centred on them (Q1).
     - The rows of ``signoff/caps.toml`` and the trim bench on the extracted array (Q1).
   * - N1
     - Rebuilding the demo's table from a bad record deleted the last run's plot.
     - medium
     - The record is read first, and the plot is drawn under a temporary name and renamed when complete.
     - ``tests/test_demo.py`` runs a good record, then a missing and a garbled one into the same folder, and
       checks that the plot is unchanged.
   * - N2
     - With PDK_ROOT unset, ``make`` failed inside Magic with an unrelated message, and the block runs and the
       trim bench fell back to a kit path written into the scripts.
     - low
     - ``make kit`` stops every target that needs the PDK with one line naming PDK_ROOT, the scripts take the
       PDK from ``waves.kit_root()``, which does the same, and the flow finds the sign-off command's SDC helpers
       beside the command.
     - ``tests/test_kit.py`` runs ``make kit`` and the block and trim decks with PDK_ROOT unset and pointing at
       a folder without sky130A, and checks that no script names the PDK's install folder.
   * - N3
     - The README gave its two commands at line 258 of 384 with no cost, claimed that ``.ci/run`` installs the
       EDA tools, and the demo's table was raw while its plot subtracted the zero window.
     - low
     - The commands come first under Getting started with their measured times and what must be installed,
       and the demo prints one table in the plot's terms.
     - ``tests/test_demo.py`` checks the table's columns against a known record. The times come from the
       clean-clone CI run (README, Simulation time).
   * - P1
     - The 200 CPU-minute aim had no margin on the listed levers: 210 to 225 CPU-minutes idle before the
       bias, DAC and bank were extracted.
     - high
     - The trim runs each point as a transient of its own, with no settle or untrimmed window, the tones deck
       lost its lead-in window, and the bias, DAC and bank stay schematic in the channel's benches, because
       their extraction cost more than the budget holds.
     - The bench-by-bench count and the two whole CI runs in README, Simulation time: the whole ``.ci/run`` in a clean clone pinned to two cores took 170 CPU-minutes and 88 minutes of wall time, within 200 and 110, with every figure equal to the 8-core run of Results; on 8 cores it took 211 CPU-minutes and 34.1 minutes, just over the 200 and 30 aimed at, and those aims stay in ``signoff/pending``.
       A second two-core run in a clean clone, on another machine of the same kind, took 316 CPU-minutes
       and 162.7 minutes (exit 0, every figure equal), because each bench group cost 1.5 to 2.0 times its
       CPU in the first two-core run. On an 8-core AMD EPYC the event-clock release took 104.7 CPU-minutes
       and 54.6 minutes pinned to two cores, and 123.9 CPU-minutes and 21.6 minutes on 8 cores, and the
       release with the passives drawn and extracted 127.2 CPU-minutes and 66.8 minutes on two cores and
       129.6 CPU-minutes and 22.5 minutes on 8 (README, Simulation time).
   * - P2
     - Drawing the bias would remove the device that the reset bench probes for the tail's Vdsat.
     - high
     - The reset bench reads Vdsat from a bench-level copy of one tail unit, its gate on vbt and its drain
       held at the tail node. No other bench probes a device inside a drawn cell.
     - The reset bench at every corner prints the tail headroom from the copy: 163 mV at slow and -40 C, 459 mV at 125 C.
   * - P3
     - The clock's form and phase were written in three places, and an event clock at its default phase
       would move the model's captures.
     - medium
     - ``benches/clock.spice`` holds the clock once, with its phase, for the fixture and the trim's decks.
       The trim reads the phase from it, and the model takes its clock's phase from the record's first
       strobe. The clock is now an event source (d_osc) at a phase that rises on each tick, wired straight
       into the sequencer, which Verilator co-simulates (K1).
     - ``tests/test_trim.py`` reads the clock file and fails on a wrong period or a missing phase, and
       ``tests/test_tones_bench.py`` derives the phase from captures on either side of a tick.
   * - P4
     - vbnc alone cannot hold the NMOS cascode and sink saturated with outn at 0.4 V at ss, 125 C, because
       the sinks' Vdsat near 0.29 V leaves 10 to 40 mV.
     - medium
     - The sinks are 1.8 times wider at the same effective length (Vdsat about 0.245 V at ss, 125 C), as in
       D1, and noise at fast, the common-mode margin and start-up at fast were rerun.
     - As D1, with the sinks among the devices checked. The reruns: noise at fast 562 nV/rtHz (560 before), common-mode margin at fast 93.0 degrees (91.0) and differential 69.0 (71.1), start-up at fast 295 us (248), all in the whole run of README, Results.
   * - P5
     - An event clock can lose an edge when a step spans half a tick, leaving the sequencer a tick late
       unnoticed.
     - low
     - Every channel deck caps its step at 1 us, under half a tick (the reset deck's cap fell from 2 us).
       The power, reset and start-up benches check their capture times against the schedule, the trim
       bench already did, and the tones bench holds every chip edge to its tick (K1).
     - The three benches print their capture times and give no figure when a window is late by more than a
       quarter tick, and the tones bench fails a chip edge more than 20 ns after its tick.
   * - P6
     - At a 1 us cap the event clock moved the supply current by 2.7% against a 50 ns reference.
     - medium
     - The clock is now an event source (K1), and the channel's decks integrate with Gear and cap their
       step at 0.5 us. The trapezoidal rule left the supply current ringing from point to point after each
       strobe edge, which the window's average caught at the long steps (2.6% high at 1 us), and Gear
       damps it. At a 1 us cap the event clock still put start-up 14 us early (170.2 against 183.7 us)
       and the two-tone error at 0.221% against 0.160%, so the cap is 0.5 us. Gear itself moves start-up
       at tt from 185.6 to 183.7 us at either cap, because the common mode settles into its 10 mV band
       along a slow tail, where 0.17 mV of common mode moves the figure by 2 us.
     - Runs at tt against the same decks at a 50 ns cap, in the release history (``doc/history.md``): supply
       power 52.4745 uW at 0.5 us and at 50 ns (52.4739 uW before), start-up 183.68 against 183.72 us, tone
       windows within 0.06 mV. The two-tone error is not held within its rounding: 0.129% at 0.5 us against
       0.160% at 50 ns.
   * - H1
     - The full-scale gain row read the incremental gain at the end of the ramp (57.1, 58.1 and 55.7 dB at
       1.62 V, 125 C, tt, ss, ff) against a bound derived for a gain that is constant along the ramp. The
       window's leak is v/(A R C) with A the secant gain (output over input error), which is least at full
       scale.
     - medium
     - A row on the secant gain at every held level of the model's block run, -0.8 to +0.8 V differential,
       at 1.62 V, -40 and 125 C, every corner, bounded at 68 dB (Q2). The incremental row stays binding:
       its -40 C points as ``swing_gain`` and its 125 C points as ``swing_gain_hot``, which stands in
       ``signoff/pending`` after one attempt, because the sign-off tool judges a row as one item. Gain
       boosting, which would lift the incremental figure, would spend 4.5 to 6.3 uW of the 6.7 uW left under
       60 uW for none of the window's error, so it is not added.
     - ``benches/ota_swing.sp`` with ``scripts/ota_swing.py`` (tests in ``tests/test_ota_swing.py``) at
       1.62 V, -40 and 125 C, every corner, extracted: secant gain 72.4, 72.7 and 72.1 dB at -40 C and
       69.3, 70.1 and 68.5 dB at 125 C (tt, slow, fast), and the full-scale window error integrated from the
       held levels at the lowest trimmed R C, 0.14 to 0.15% at -40 C and 0.16, 0.15 and 0.18% at 125 C,
       against 0.25%. It prints both gains (one ``signoff sim`` run at each corner and temperature).
   * - H2
     - The comments and the pending text called 30 mV over BSIM's Vdsat saturation for the OTA's cascodes,
       which run in weak inversion and need a Vds of about 4 to 5 kT/q for their output resistance.
     - low
     - The OTA and bias comments, the pending row and the docs give each cascode's Vds in kT/q, with the
       5 kT/q criterion. Any later re-sizing is to be based on it.
     - The swing bench prints the least Vds of the NMOS cascodes on the low output and of the PMOS cascodes
       on the high output at full scale, in kT/q from node voltages: 10.0 to 10.3 and 10.7 to 11.3 at -40 C,
       3.1 to 3.3 and 4.2 to 4.5 at 125 C (1.62 V, tt, slow, fast, extracted).
   * - K1
     - Late in the tones deck (from about 4.9 ms), and at two ticks of the power deck at tt (50.78 and
       58.59 us), ngspice stepped from a clock tick straight to 100 ns after it without stopping at the end
       of the 5 ns ramp, so strobe and chip edges came up to 96 ns late and the model agreement at tt rose
       from 0.061% to 0.320%.
     - low
     - The sequencer takes its clock as an event (d_osc) straight into the co-simulation, which Verilator
       now runs, so no pulse source or bridge is left on the clock. Why the pulse source posted no ramp
       end at those ticks was not found (failure notes).
     - The tones bench prints ``chip_edge_late_ns``, the worst delay of a recorded chip edge after its
       tick, and fails the record above 20 ns (tests in ``tests/test_tones_bench.py``): 1.8 ns at tt
       (``signoff sim signoff/hodra.toml tones --corner tt``).
   * - Q1
     - Slow trimmed at code 0.0 and fast at 14.83, so no shift of the fixed part left half a code at both
       ends, and drawn as units of the old 27.53 um step, the kit's perimeter term (0.35, 0.19 and 0.03
       fF/um) made Cf 1.41, 0.96 and 0.32% larger and the span 15.16 codes. A 30 um unit could not build Cs
       or Cr.
     - high
     - Cf is 21 units and bank bit k is 2^k units of one 29.85 um square in ``hodra_feedback_caps``, so the
       perimeter term grows with the area and the bank stays binary at every corner. The unit was chosen
       with each corner's own coefficient so that slow and fast land about one code inside the ends, and no
       fractional element is needed. Cs and Cr are four units and one unit of their own 11.03 um square.
       A step is 4.54% of gain at code 1 and 2.77% at code 15 (3.86% and 2.4% before), so a part that lands
       half-way between codes keeps up to 2.27% of residual at the slow end. The five trim points leave
       about 1.55% either side of the aim, so such a part could miss the gain row at one temperature. The
       three corners land near whole codes.
     - The rows of ``signoff/caps.toml``, extracted at tt, slow and fast: bank steps 0.08 to 0.10% from 1:2:4:8
       with clear bits parked, Cf and the bank's full scale within 0.13% of the schematic. The trim bench with
       both passive cells extracted (``signoff sim`` at each corner): codes 1, 6 and 14, fractional codes
       1.05, 6.24 and 13.91 for the release's trimmed R C of 196.95 us (margins of 1.05 codes at code 0 and
       1.09 at code 15), and the gain row at -4.22 to +4.72%, -3.57 to +5.42% and -4.67 to +4.22% (slow, tt,
       fast) against +-6%. Tt lands 0.24 of a code high, which is its +5.42% at -40 C.
   * - Q2
     - A 66 dB bound on the secant gain lets a full-scale window err by up to (1 + T/2RC)/A = 0.298%, and
       0.309% at the lowest trimmed R C, and turning the incremental row into a stretch row would stop its
       met -40 C points from gating.
     - medium
     - The secant row is bounded at 68 dB, with the lowest trimmed R C in its derivation: 189.7 us from the
       trim row's +5.42% with the passives drawn (191.4 us and +4.50% before), T/2RC = 5.21, so 68 dB keeps
       the error within 0.247%. The incremental row stays binding at -40 C.
     - As H1. The swing bench's window error uses T = 1976.6 us and R C = 189.7 us.
   * - Q3
     - A configuration listing only hodra_integrator and hodra_mixer cannot run its benches, because the
       tones bench includes the integrator's schematic after a flat extraction of it, and the model's
       block runs and LVS need the child cells.
     - medium
     - To be built with the integrator drawn whole: the configuration lists the child cells too, and the
       benches include the integrator's schematic only where the netlist lacks it.
     - Not built yet. The drawn integrator stands in ``signoff/pending`` as ``hodra_integrator``.
   * - Q4
     - Once the integrator is drawn, its schematic can hold no wire estimates, so the trim, start-up and
       tones rows at slow and fast would run with no wire loads.
     - medium
     - To be built with the integrator drawn whole: the wire loads move to a simulation-only file generated
       from the integrator's extraction, which the channel's fixtures include and LVS never reads.
     - Not built yet (``hodra_integrator`` in ``signoff/pending``). Until then the integrator's schematic
       keeps its estimated wire loads.
   * - Q5
     - The planted input-resistor fault edited the integrator's resistor lines, which moved into
       ``hodra_input_resistors``, and a schematic-only change to a drawn cell moves nothing in a run of its
       extraction, because LVS does not compare resistor bodies.
     - medium
     - ``tests/faults/input_resistor_double_length.patch`` lengthens every strip to 1003.2 um in the cell's
       schematic and in the one strip-length line of its layout script, and the fault's build remakes the
       cell's GDS, so the channel simulates the lengthened extraction. The cell's own rows hold each leg's
       extracted resistance to the schematic's at the same corner (0.5%) and to the other leg (0.1%), and
       one leg's noise to 4kTR (0.98 to 1.02), because the kit's older library models the strip without
       noise.
     - ``signoff run signoff/hodra.toml`` reports the fault caught on the noise row: 722 to 775 nV/rtHz at
       the three corners against 700 (two-core CI run, README Results). The rows of ``signoff/resistors.toml``: 0.000%, 0.000% and 1.000 at tt, slow and fast, extracted. A copy drawn
       with 505 um strips failed the schematic row at 0.68%.
   * - U1
     - ``make demo`` emptied the last record and log before its simulation started, so a failed or
       interrupted run left the ``--record`` command nothing to read.
     - medium
     - The demo simulates into ``build/demo/run`` and replaces the last record, its log and the plot only
       when the run has given its table and plot. An interrupt (Ctrl-C or SIGTERM) stops the simulation
       and keeps them.
     - ``tests/test_demo.py``: a fake simulation command that fails, that writes a record that is not text,
       or that hangs until it is interrupted leaves the last record, log and plot byte for byte as they
       were (``test_failed_run_keeps_the_last_record``, ``test_interrupted_run_keeps_the_last_record``).
   * - U2
     - The demo script with PDK_ROOT unset started ``signoff sim``, which then takes another kit
       installation, ``make test`` ran the model's tests for about a minute before its kit check, and the
       flow script said only that PDK_ROOT was not set.
     - low
     - ``make`` (``all``), ``make test``, ``make demo``, ``scripts/demo.py`` and
       ``flow/run.sh`` check PDK_ROOT before anything else and say in one line that it must name the folder
       that holds sky130A.
     - ``tests/test_kit.py`` runs each entry point with PDK_ROOT unset and naming an empty folder, with
       every tool replaced by a stand-in that leaves a mark, and requires the one line and no tool started.
   * - U3
     - The README's times of ``make test`` and ``make demo`` were not reproduced in fresh clones (5.0 and
       9.3 minutes against 2.8 and 7.0).
     - low
     - The times are measured as the README describes them, in a fresh clone with an empty HOME and in the
       order it gives, with the machine and its load stated.
     - One run each in a fresh clone with an empty HOME, ``make test`` then ``make demo``, pinned to two cores
       of the 8-core Xeon while a CI run used two others: 5.0 and 9.6 minutes of wall time, 5.1 and 9.6
       CPU-minutes (README, Getting started).
   * - U4
     - The README did not say where ``signoff`` comes from, which Python it needs or how the sequencer is
       co-simulated, did not name the review table or the failure notes, mixed earlier releases' figures
       into its results, and the test and demo commands were silent for minutes or printed tracebacks.
     - low
     - A README of at most 350 lines in the usual order, with the history of earlier releases in
       ``doc/history.md``. ``make test`` prints a line before each stage and pytest's progress, and the
       demo prints the minutes elapsed, the rows judged, and errors on one line.
     - ``tests/test_kit.py`` (``test_make_test_announces_each_stage``) and ``tests/test_demo.py`` (one-line
       errors, minutes in words, no traceback on an interrupt). The README's length is read with ``wc -l``.
   * - X1
     - The crossed-corner table came from the OTA before its re-bias.
     - low
     - ``make crossed-corners`` was run again on the present OTA and the table replaced.
     - That run (README, Crossed corners): every row held at every crossing, and the noise stretch of 600
       nV/rtHz is missed at 1.62 V and 125 C with high resistors (622 at ss, 654 at ff), which stands in
       ``signoff/pending`` as ``noise_stretch``.

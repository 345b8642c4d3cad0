Design review findings
======================

The channel plan was reviewed before design work, by reading and hand calculation against the
specification and the kit's model files. A second review of the plan added the cases S1 to S3. Each row
gives the failing case, its severity, the fix now in the design, and the bench, test or run that covers it.
Where the covering test is not built yet, the row says so, and the part stands in ``signoff/pending``.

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
       extracted OTA lets the common mode dip by about 15 mV, and the bench prints that dip. ``make startup-cases`` runs it with the precharge disabled: at tt the
       output common mode then needs 1020 us and the first window is 9.9 mV off the third (schematic).
   * - R3
     - R*C spans 1.67:1 over the kit's corners and res_high_po drifts the gain by +-4.4%, while a 4-bit
       bank leaves +-1.7% or more at 27 C, so +-6% is out of reach for some process points.
     - high
     - None within a 4-bit bank for every process point. The trim aims 1.45% high, gain is the difference
       of a 20 mV and a zero window at the same code, supply and temperature, and the bank (39.9 pF fixed,
       1.53 pF steps) puts the slow, tt and fast corners on codes 0, 6 and 14.85 at that aim.
     - The trim bench prints each point: -4.85% to +4.51% over the three corners with the cells
       extracted. ``tests/test_trim.py`` injects a known offset into the gain measurement.
   * - R4
     - Noise had no margin at the fast corner once the pair's gm, R at 125 C, the pair's capacitance and the
       DAC were counted.
     - high
     - OTA at most 35 nV/rtHz at 125 C, folding sinks with L of 20 um or more, noise bench at the gain code
       the trim would pick.
     - The noise bench at every corner, printing each device's and each block's share: 560 nV/rtHz at
       fast with the cells extracted. ``make crossed-corners`` runs it at the crossed corners, where slow
       transistors with high resistors at 125 C give 621 nV/rtHz and fast transistors with high
       resistors at 125 C 651 nV/rtHz, within 700 and above the 600 stretch.
   * - R5
     - A transistor-level trim of 20 windows of 127 chips per run broke the CI time.
     - high
     - The trim's codes come from the real-number model's tester task, whose parameters come from about a
       minute of block runs of the same corner or sample. The transistors measure only the untrimmed window
       and the five points, in one transient for each temperature with the supply stepped inside it.
     - The trim bench. A corner's run took 41 to 42 CPU-minutes in the whole sign-off run (47 to 49 with
       the transistor search) and 30 alone. One 127-chip window at tt still takes 170 s of CPU against the
       60 s planned, and the whole run 59 minutes on 8 cores (README, Simulation time). These aims are
       still missed.
   * - R6
     - The trim bench never combined 1.62 V with -40 C or either supply with 125 C.
     - medium
     - Measure at the four joint extremes and at 1.8 V, 27 C.
     - The trim bench prints all five points at every corner.
   * - R7
     - In reset the tail keeps only 0.11 to 0.19 V at slow, 1.62 V, -40 C.
     - medium
     - One-device tail with Vdsat of at most 80 mV, the pair's wells tied to its sources, a wide pair.
     - The reset bench prints the tail's Vsd - Vdsat at slow: 163 mV at -40 C with the OTA extracted.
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
     - The trim bench's mismatch samples print the spread before trim (22.9 mV at 3 sigma over eight
       samples) and the residual at each point (3.5 mV at worst).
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
       after 39 us with the fix and after 326 us with ctl alone held, and in both runs the first window
       matches the third (schematic).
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
       block runs' offset at every code: a range of at least +-63 mV against an untrimmed sigma of 7.6 mV
       (whole sign-off run, cells extracted).
   * - C3
     - 238 time steps a chip where 16 would do, so a window cost 115 s of CPU and a corner's trim 33 minutes.
     - high
     - The steps were counted by cause. ngspice cuts trtol to 1 in a circuit with XSPICE devices, and the
       benches set ``xtrtol`` back to 7. The trim bench runs its three temperatures side by side.
     - The README's simulation time table gives steps a chip and CPU time before and after, and the whole
       sign-off's CPU and wall time.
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

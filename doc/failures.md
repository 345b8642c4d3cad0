# Design failures

Each note gives what failed while the channel was built, its cause and the fix. The notes before the
layout was drawn give schematic figures, and the later ones say whether a figure comes from the
schematic or from the extracted cells. Where a note names a bench, the figure is that bench's, and the
others come from development decks, which are not kept in the project.

## Mixer on-resistance at the slow corner
The first mixer used regular-threshold transmission gates of 1 um. At slow, 1.62 V, -40 C their
on-resistance was 5 kOhm at 0.5 V and 90 kOhm at 0.9 V, a 2% swing of the 4 MOhm input resistance over
the signal range. Both gate types are weak there because their thresholds approach half the supply.
The gates are now low-threshold devices (n 1/0.15, p 2/0.35). The extracted mixer's own bench (mixer_ron)
gives 1.7 to 16.5 kOhm over the range at slow and -40 C, and at most 7.2 kOhm at slow and 125 C. An earlier
version of this note gave 2.5 to 8 kOhm, which holds at 125 C only.

## Output common mode 27 mV low
The OTA's PMOS sources ran at another Vsd than their bias diode, and a narrow low-threshold copy carried
18% more current per width than the wider diode. The vbp diode is now cascoded, the sink replica has a PMOS
cascode, and every source device uses the same 2 um unit. The output common mode is now within 3.7 mV of
vcm at every corner.

## Noise 553 nV/rtHz at tt
With a single 24/20 folding sink, the sinks dominated the OTA's noise (31.7 nV/rtHz). Flicker referred to
the input does not fall with W at a fixed L and current, and the kit's models stop at L = 20 um. Each sink
is now two 48/20 devices in series, and the noise bench gives 492 nV/rtHz at tt.

## Outputs tied together by the probes
One vcm - vbcm source across each sensing capacitor, as first planned for the operating-point probes, ties
outp to outn at DC. The offset then flows through the probes unseen and the 5 mV check can never fail.
The noise and loop benches now hold ctl through one probe driven by the output midpoint, and the outputs
find their own difference.

## Sequencer outputs at the operating point
d_cosim reports all-zero outputs at the operating point, so the integrator started with reset open and
precharge off. reset, phi_b and precharge now leave the co-simulation wrapper inverted and pass a bridge
with swapped levels, which holds the integrator in reset at t = 0.

## Sequencer frozen after an operating point
Running `op` before `tran` in one ngspice session left the Icarus process spent, and the sequencer outputs
never moved in the transient. Channel decks run one transient and nothing else.

## Loop gain from one injection
A loop broken with a voltage injection alone read more than 5 degrees wrong on a test loop whose break
point is loaded. The loop bench uses both injections (Tian's method), which matches the closed form within
0.01 degree on that loop.

## Time step capped by the print step
A transient with a 20 ns print step took 88 s for a 63-chip window, because ngspice caps the step at the
print step. The benches use 0.5 us print steps with a 1 us cap.

## Sequencer silent in the trim decks
The first trim decks included the channel as it stands, whose d_cosim card names the sequencer through
$ROOT. The sign-off tool resolves $ROOT only in decks it runs itself, not for a command bench, so ngspice
loaded no sequencer and only warned ("mismatched XSPICE/co-simulator input counts"). The trim bench now
writes its own copy of the channel with the path resolved, and treats that warning as a failed run.

## Mixer overlap read as a fault
When one chip ends and the next begins, straight falls and cross rises within a fraction of a
nanosecond, and on raw time points both were seen high. The window reader rejected the record. An overlap
shorter than 20 ns now weighs zero, and a longer one still fails.

## Window ideal off by 0.6% at tt
Reading the waveforms after `linearize` on a 0.2 us grid placed each chip edge only within half a step,
which put 0.76% into the two-tone error at tt (tones bench). The benches now write the raw time points,
and the error fell to 0.14%.

## Trim run cut at 30 minutes
A corner's trim run took about 33 minutes of CPU (trim bench at tt), longer than the 30 minutes a bench
may run by default, and the tool stopped it before the 125 C point. The trim bench now has 60 minutes.

## Trim check read a crossed chip into a frozen window
The trim bench checked each frozen window's chip weights from the planned window start, but the last chip
of the window before ends a buffer delay later, so a frozen window seemed to hold a crossed chip and the
run stopped. The check now starts at the previous capture instant, as the window's ideal already did.

## Gain missed at tt, 125 C
The trim at tt picked gain code 6, which gives -0.29% at 27 C. The input resistors then move the gain by
+2.9% at -40 C and -5.8% at 125 C, so the window error reached -6.10% at 1.62 V, 125 C (trim bench).
A 27 C gain must fall between about -0.2% and +3.0% to hold +-6% at both ends, a window of 3.3%, while
the bank's step at tt is 3.5%, so the nearest code can land outside it. No fix yet. This is the first
recorded attempt at the gain row.

## Layout generators drawn at the origin
Calling the kit's `sky130::*_draw` procedures directly placed every OTA device at the origin, because each
call resets the edit box, and Magic found 788 DRC errors. Each device is now a cell of its own, made with
`magic::gencell_makecell` and placed with `getcell`.

## Tap ring contacts at the corners
Tap rings with contacts on all four sides put contacts too close together at the corners (mcon.2 and
met1.1). The rings of the OTA now carry contacts on their left and right sides only.

## Latch-up distance in the sink row
The OTA's 24 um sink row left N diffusion more than 15 um from a P tap (LU.2) with the ring alone. A tap
row now runs between the cascodes and the sinks.

## GDS top cell named after its path
Writing the GDS through a path named the top cell `build/layout/hodra_ota`, which LVS did not find. The
layout scripts change into build/layout before `gds write`.

## Time steps at every buffer edge
One 127-chip window at tt took 238 time steps a chip and 115 s of CPU (power bench). Counted on a 520 us
slice of the power deck, every clock edge (eight a chip) costs 16 to 17 steps, four on its 5 ns ramp and
twelve to grow back, because ngspice restarts at a tenth of the step after a breakpoint and at most
doubles it each step. A half tick in which a sequencer output switches costs 40 to 46 steps, because the
kit buffer edges are then resolved in steps of 2 to 30 ps. The cause is that ngspice cuts trtol from 7
to 1 in any circuit that holds XSPICE devices. The benches now set `xtrtol` to 7, the usual value, which
took the two-tone deck at tt from 236 to 182 steps a chip. Its four window errors moved by under 6 uV
against a run with a 0.2 us step cap (schematic). A charge tolerance of 1 pC cut the steps further but
moved the window errors by up to 0.09 mV, device bypass moved the gain by 1%, and 100 ns clock edges saved
only 6% of the steps, so none of them is used.

## Gain met with a bank centred on the trim's aim
The second attempt at the gain row gave the bank a 39.9 pF fixed part and binary steps of 1.53 pF, chosen
from the PDK's resistor and capacitor corners so that the slow corner needs code 0 and tt code 6 to land
on the trim's aim of +1.45% at 27 C, with the fast corner at code 14.85. The first attempt's 39.4 pF and
1.76 pF steps had left slow below code 0 (+2.8% at 27 C) and tt 0.4 code off its aim (-6.10% at 125 C).
The whole sign-off run then gave +1.43%, +1.51% and +1.04% at 27 C, and -4.85% to +4.51% over the five
points of every corner (trim bench, extracted cells). A third attempt was not needed. Process points
between the corners can still land up to half a step from the aim, 1.9% at the slow end, against the
1.6% that the resistors' temperature drift leaves, as review finding R3 says.

## Reset bench lost its tail probe
The reset bench read the tail's Vdsat from the OTA's own device, and the extracted OTA renames its
devices, so the measure failed and every crossed corner run of the bench gave no figure. The bench now
reads Vdsat from the tail's bias diode, one unit of the tail at the same gate voltage and current density.

## Common-mode dip at every reset
With the OTA extracted, the output common mode dips by 15.6 mV for about 0.4 us each time reset collapses
a window's differential output (startup bench at tt, 98 mV window). Start-up runs with only the reset
switches or only the CMFB switches extracted gave 7.3 mV, and the OTA alone extracted 15.5 mV, so the
extracted OTA's slower common-mode response is the cause. The start-up bench required the instantaneous
common mode to stay within 10 mV and so never called the channel ready. It now leaves the sequence's
reset quarters out of that band, because the integrator's output is cleared there and no window is read,
and prints the largest dip in them as reset_cm_dip_mv. A larger window dips further, which the reset bench
covers with its overdriven window.

## Trim run near its time-out with the cells extracted
With the four cells extracted and the DAC's units split, a step costs nearly twice the CPU it did, and
in the whole sign-off run a corner's trim run took about 48 CPU-minutes and 50 minutes of wall time
against its 60-minute time-out. The trim bench now simulates its three temperatures side by side and has
120 minutes. The plan's aims of 60 s a window and 200 CPU-minutes for the whole run are still missed.

## Repeated time points in a record
With some solver settings tried for the time steps, ngspice wrote one instant twice at a breakpoint, and
the window reader stopped on a time that was not strictly increasing (two-tone deck at tt, schematic).
The record reader now keeps the last of repeated time points, and time that runs backwards still fails.

## Offset of the channel held in reset
The model's offset table was first taken from the whole channel held in reset (rst_n low), stepping the
DAC code inside one transient. At tt (`signoff sim`, cells extracted) this gave 0.076 mV a code, while the
integrating windows of the trim bench gave 0.38 mV a code and the untrimmed window put the mid-code offset
at -0.19 mV against -0.04 mV in reset. The reset state is not the state that a window integrates in (the
feedback runs through the reset switches and the CMFB's control node is precharged), and its response to
the DAC is five times smaller. Which device causes the difference was not isolated. The block runs now
take the offset at every code from the integrator's operating point with its DC anchors, as the noise
bench does. That gives 0.40 mV a code and -0.196 mV at mid code at tt. In the whole sign-off run it
predicts the transistors' untrimmed N = 127 window within 0.14 mV at every corner and sample.

## Mismatch draws follow the netlist
A mismatch sample draws each device's deviation in the order in which the netlist expands, so a block
deck with fewer or other devices gets another sample's offsets. The block deck for the offset table
places seven spare buffer cells ahead of the mixer and the integrator, exactly as the channel does, and
the parameter script fails if the channel's order of drawn instances changes. The offset it then gave
for samples 2 and 3 matched the untrimmed windows of the earlier transistor trim (2.46 against 2.46 mV,
and -1.77 against -1.85 mV at N = 127).

## ngspice notes inside printed figures
The first block runs sent ngspice's standard output and standard error to one file, and a note about
gmin stepping from standard error landed in the middle of a printed capacitance. The parameter script
then found no value for that code. Each run now writes the two streams to separate files, reads figures
from standard output only and looks for errors in both.

## Icarus counts and task outputs
Two faults of Icarus 13 stopped the sequencer bench. `$countones` of a 127-bit expression sometimes
counted a stray bit, differently from run to run of the same image, so the bench's own reference pair
failed its correlation check in about 7 runs of 20. The bench now counts through a function argument,
and 40 of 40 repeated runs were stable. A task output bound to an array element indexed by a loop
variable came back as zeros (one variant crashed vvp), so the bench returns into a plain vector and
copies it into the array.

## Routing of the sequencer
The first floorplan (40% utilisation, no padding) routed clean, but detailed routing took 20.6 minutes
of a 23-minute flow, because 13 met1 shorts stayed for several iterations where three nets of 20 to 39
loads meet between abutting cells. Two sites of padding in global placement and one in detailed
placement removed them. Routing is now clean at its fourth iteration, and the flow takes 6 minutes.

## Noise plot names in ngspice
The block deck first selected its noise spectrum with `setplot noise1`, which failed: ngspice numbers
every plot of a session with one counter, so after two operating points and sixteen AC runs the spectrum
was noise17. A single-frequency noise run also gives a scalar that cannot be indexed. The deck now takes
`setplot previous` after the swept run, whose integrated plot is the current one, and reads the
single-frequency density as it is.

## The event clock crashed Icarus
To save the step cuts at each corner of the analog clock, the clock was fed to the sequencer as an
XSPICE event source (d_osc), straight into the d_cosim input. A 330 us slice of the power deck at tt took
2,463 time points at a 1 us cap and 2,722 at 0.5 us, against 4,230 with the pulse source, and the
whole 2,010 us deck ran. The trim and tones transients then failed. In the trim runs at tt, 35 of 45
ngspice processes ended with a segmentation fault inside Icarus's shim (gdb: `output_cb` calling
`vpi_remove_cb` on a stop callback that had already run), and the tones deck printed "time reversal" from
the shim, because an analog step that the co-simulator had already been told of was rejected and redone
earlier. The decks kept the pulse clock through 1 kOhm until the sequencer was compiled by Verilator
for the co-simulation instead. With the same event clock, every trim, tones, start-up, reset and power
transient of one whole 8-core run then ended normally.

## Conditional netlists break the PDK's parameters
The first way to choose the clock source put `.if (clock_events == 1)` in the channel and the fixture.
Under the sign-off tool's `ngbehavior=hsa`, any `.if` in the deck made ngspice report the PDK's model
parameters (rrdl, cp1f and others) as undefined and stop, while the same deck without it ran. The clock
source is chosen by which file a deck includes instead.

## A lost clock breakpoint moves the chip edges
In the tones deck at tt, from about 4.9 ms on, ngspice stepped from a clock tick straight to 100 ns after
it without stopping at the end of the 5 ns ramp, so the bridge saw each clock edge up to 100 ns late and
the mixer's edges in windows 6 and 7 moved by 96 ns. The transistors and their ideal, which is read from
the recorded edges, agree, but the model clocks its sequence on time, so its windows 6 and 7 differ by
about 0.5% and the model agreement rose from 0.061% to 0.37% of the rms (limit 4%). A bare clock, bridge
and buffer deck run for 8 ms lost no breakpoint, so the cause inside the channel's deck was not found.

The same loss was later seen early in the power deck at tt. Two CMFB phase edges, at 50.88 and 58.70 us,
came 96 ns late. The step trace has a time point on each of those ticks and the next one 100 ns later,
which is a tenth of the 1 us cap, so the end of the ramp was not in ngspice's breakpoint table when the
tick was accepted. Both ticks followed a half tick with no strobe edge, whose steps had doubled
undisturbed since the previous ramp. Why the pulse source posted no ramp end there was not found. The
clock is now an event that goes straight into the sequencer, so no pulse source is left on it, and the
tones bench fails a record in which a chip edge comes more than 20 ns after its tick.

## Supply current rings under the trapezoidal rule
With the clock as an event source, the power window at a 1 us cap came out 2.6% high (53.83 against 52.47
uW at tt, mixer, OTA, CMFB and reset switches extracted, the rest on the schematic). After every strobe
edge the supply current alternated from one time point to the next (20.8 and 37.3 uA about 29.1 uA), which
is the trapezoidal rule's undamped ringing, and the average over the long step that ends at the next edge
took one side of it. The pulse clock had hidden this, because its breakpoints restarted every half tick at
first order. The channel's decks now integrate with Gear, which damps the ringing. The window then gives
52.4745 uW at the 1 us cap, the same as at a 50 ns cap and within 0.002% of the trapezoidal pulse-clock
deck (52.4739 uW).

## OTA headroom at full scale
The first re-bias for full-scale headroom kept the cascodes at L = 2 um and dropped the rest gain to 68.8
dB at slow (schematic), so the cascodes went to L = 4 um. With 120 um cascodes and the 1.8 times wider
L = 20 and 20 um sinks, the folding nodes carried 2.65 pF instead of 0.81 pF (ff, 125 C, schematic) and the
differential loop margin at fast fell to 49 degrees (extracted). Sinks built as L = 4, 18 and 18 um stacks
and NMOS cascodes of 60/2 brought the folding nodes to 0.89 pF and the margin to 69 degrees. Every device
then keeps a Vds above BSIM's Vdsat at full scale, but that is no test for the weak-inversion cascodes,
which keep only 3.1 to 3.3 kT/q (NMOS, low output) and 4.2 to 4.5 kT/q (PMOS, high output) at 125 C, so the
incremental gain there falls to 55.7 to 58.1 dB. The window's error depends on the secant gain, which stays
at 68.5 dB or more, so a row on the secant gain now bounds it, and the incremental points at 125 C stand in
`signoff/pending` after one attempt.

## Node capacitance probes
The OTA's node-capacitance deck first read 119 fF, because the fixture's `vsig` carries `ac 1` and the OTA
amplified it into the probed node. The deck now sets that source's AC magnitude to zero and measures at 1
GHz, where the current is almost purely capacitive. Inside a `foreach`, ngspice read
`alter @vdrive_$node[acmag]` as list indexing, so the alters silently did nothing, and the loop is
unrolled.

## Layout rules met on the new cells
Magic flagged LU.2 and LU.3 (diffusion more than 15 um from a tap) once the OTA's cascodes grew taller,
and in the DAC's 41 um wide unit islands, so both cells gained tap columns or a tap bar across the
array's centre. In the DAC, a tap bar crossing its ring put two contact rows too close (mcon.2, ct.2), and
bars that stopped at the ring's diffusion left li and met1 gaps under the spacing rule. The bars now keep
their contacts 0.5 um from their ends and run to the ring's centreline. The DAC's vbd vias stuck out past
the generator's gate met1 and got a pad under each via. The OTA's vdd buses ended 0.02 um short of the
moved ring's vias, and its split cascode output buses failed LVS until both were extended.

## Transients sharing a core
The trim bench first ran its five measuring transients side by side, as the earlier trim ran its three
temperatures. In the whole sign-off run on 8 cores, where the tool already runs a job on every core, each
127-chip sample transient then took 150 to 170 s of CPU, and in a run pinned to two cores a corner's
255-chip transients took 290 to 350 s each, against 71 s for a 127-chip window alone on a core. Processes
that share a core take about twice the CPU time each. The trim, tones and block runs now start one ngspice
process at a time.

## Bias cell and bank bench
LVS of the first bias layout found 155 nets, because the dummies' vss gate track and the row's vss source
track shared one key, so the gate track replaced the source track. Gate tracks now have keys of their
own. The extracted tail current then came out 5.4% low against 0.8% in the schematic at tt, because the
tail diode was drawn as two 10 um fingers and the kit's models bin by finger width. The fingers now have
the schematic's and the OTA's widths, and the two replica cascodes are written in the schematic as the
fingers drawn. Magic moved the ibias label from met3 onto a via2, so each port label sits at its trunk's
end, clear of the vias. In the bank's on-resistance deck, ngspice did not expand `$&low_$switch` inside
`echo`, which voided the run, so the loop computes plain vectors and echoes those.

## Start-up cases after the cells were drawn
`make startup-cases` copied no layout into its patched copies once the channel simulated the drawn cells
from their GDS, so every case ended with 'not measured' while `signoff sim` still exited 0 and the
target passed. The two sink-mismatch patches also stopped applying when the sinks became L = 4, 18 and
18 um stacks. The copies now run on the schematic, which is what the patches edit, the target fails
unless each case ends in a start-up figure or the bench's refusal of the first window, and the
patches widen all twelve foldp sink devices by 1%.

## Start-up early at a 1 us cap with the event clock
With the event clock and Gear at a 1 us cap, start-up at tt came out 170.2 us against 183.7 us for the
same deck at a 50 ns cap, and the two-tone error 0.221% against 0.160% (schematic of the bias, DAC and
bank, the rest extracted). The common mode settles into its 10 mV band along a slow tail, and the long
steps between strobe edges put it about 0.2 mV low there. A pulse source kept only for its breakpoints did
not help (169.9 us, under the trapezoidal rule). Every channel deck now caps its step at 0.5 us, which
gives 183.68 us.

## MIM units extracted 4.4% high
The first drawing of hodra_feedback_caps took the kit generator's full top-plate contact, which covers
each unit with met4. Magic's extraction counts met4-over-met3 overlap capacitance there, about 80 fF a
29.85 um unit, although the top plate lies between the two on met4's own net and the kit's MIM model
already holds the unit's whole capacitance. Cf came out 39.46 pF against 37.80 pF from the schematic at
tt, which would have moved every corner's trim code down by about two and put slow below code 0. Each
active unit now has a 2 um contact landing under its met5 riser, which leaves 4 um2 of met4 over the
plate, and Cf extracts 0.11% above the schematic. The cell's schematic_error row holds Cf and the bank's
full scale to within 1% of the schematic, because LVS passes sizes within 1% and never sees wiring.

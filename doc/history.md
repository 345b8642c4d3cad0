# Hodra release history

The README gives the figures of the present release. The figures below belong to earlier releases and
to runs that the README no longer carries, and each names the run that made it. Findings are entries of
the review table in `doc/design_review.rst`, and failure notes are those of `doc/failures.md`.

## Re-bias of the OTA

The OTA as first drawn was re-biased for full-scale headroom (finding D1). Its sinks were made 1.8 times
wider, and its cascode biases were taken from replicas that track temperature. Against the previous
release's whole run, the change moved the fast corner's differential margin from 71.1 to 69.0 degrees,
start-up at fast from 248 to 295 us and at tt from 92 to 186 us, power from 52.4 to 52.5 uW and noise at
fast from 560 to 562 nV/rtHz.

One run of `make crossed-corners` was made with the OTA as first drawn, and every row held at every
crossing in it.

## Model against the transistors

In the previous release's whole run the model agreed with the transistors on the two-tone windows within
0.061% at tt, 0.147% at slow and 0.052% at fast. The present release's whole run gave 0.320%, 0.292% and
0.268%. The difference comes from ngspice, not from the model, because late in the tones deck ngspice
steps past the end of the clock's 5 ns ramp and moves the mixer's edges in the last two tone windows.

The previous release's whole run simulated the untrimmed N = 127 window on the transistors and also
predicted it from the block runs, with the offset at code 16 carried through the model's equation. The
prediction matched the transistors' untrimmed window within 0.14 mV at every corner and in every one of
the eight samples (worst sample 6, 5.13 against 4.99 mV). The trim bench has since kept the prediction
only.

## Simulation time of the previous release

The figures are CPU time on one thread, and wall time where it is given.

| Run | Steps a chip | CPU time | Wall time | Aim |
|---|---|---|---|---|
| One 127-chip window at tt (power deck), previous release's OTA, side by side with the present OTA's 71 s run on an idle machine | 192 | 62 s | | 60 s |
| Trim run at tt alone, previous release (`signoff sim signoff/hodra.toml trim --corner tt`) | | 30.2 min | 14 min | |
| Trim run at a corner, whole run on 8 cores, previous release | | 41 to 42 min | | |
| Trim run of a mismatch sample, whole run on 8 cores, previous release | | 24 to 28 min | | |
| Whole `signoff run signoff/hodra.toml` on 8 cores, previous release | | 414 to 416 min | 59 to 62 min | 200 min, 30 min |
| Whole `.ci/run` in a clean clone on 8 cores, previous release | | 416 to 452 min | 60 to 69 min | 200 min, 30 min |

| Bench | Chips a run, previous release | Chips a run, present release |
|---|---|---|
| Trim, three corners | 1,518 | 1,274 |
| Trim, eight mismatch samples | 888 | 644 |
| Tones, three corners | 506 | 443 |

## How the time was cut

Four changes cut the time of the present release. The trim bench measures each of its five points in a
transient of its own, at its own supply and temperature, so it simulates no settle window after a supply
step. It no longer simulates the untrimmed window, whose figure the block runs give. The tones deck starts
with its frozen gain windows and drops the lead-in window it had. Every bench starts one ngspice process
at a time, because the sign-off tool already runs a job on every core, and processes that share a core
took about twice the CPU time each. In the run of the README's Results, whose trim still ran its five
transients side by side, a sample's 127-chip transient took 150 to 170 s against 71 s for the same window
alone (failure notes). The bias, DAC and bank stay schematic in the channel, because their extraction
made a window 73% dearer (README, Drawn cells).

## The clock as an event source

The clock was also tried as an XSPICE event source (d_osc) wired straight into the co-simulated
sequencer, because ngspice cuts its step to a tenth after each corner of the pulse source. The sequencer
was then co-simulated in Icarus. On a 350 us slice of the power deck at tt, run as six slices side by side
on 8 cores, the steps fell from 189 to 122 a chip and the CPU time from 14.4 to 9.1 s.

| Run | Steps a chip | CPU time |
|---|---|---|
| 350 us slice of the power deck at tt, pulse clock, 1 us cap, six slices side by side on 8 cores | 189 | 14.4 s |
| Same slice, clock as an event source, 0.5 us cap (not kept) | 122 | 9.1 s |

The whole 2,010 us power deck ran with the event source, but the longer trim and tones decks failed. 35
of 45 trim transients at tt crashed inside Icarus's co-simulation shim, which removed a stop callback that
had already run, and the tones deck reported a time reversal in the shim when ngspice redid a step that
the co-simulator had already taken. Every deck therefore kept the pulse clock of `benches/clock.spice`
through 1 kOhm at a 1 us cap, which agreed with a 50 ns reference within 0.01% on the supply current in
the slice (52.336 against 52.335 uW). No solver option was changed.

## The first two-core CI run

The first whole `.ci/run` in a clean clone pinned to two cores (`taskset -c 0,1`) was made before the
OTA's secant row was added. It took 170 CPU-minutes and 88.1 minutes of wall time, within the aims of
200 CPU-minutes and 110 minutes, and gave every figure of the run of Results again.

| Run or bench | CPU time |
|---|---|
| Trim run at a corner, one transient at a time | 14.3 to 15.5 min |
| Trim run of a mismatch sample, one transient at a time | 8.6 to 10.7 min |
| Trim, three corners | 44.7 min |
| Trim, eight mismatch samples | 78.1 min |
| Tones, three corners | 19.0 min |
| Power, noise, loop, reset, start-up, sequencer, flow and planted faults, with the build, the tests and the other configurations | 28.2 min |

The budget of the design review, done again on these figures, needs 3 x 1,274 + 8 x 644 = 8,974 chips of
trim and 3 x 443 = 1,329 of tones. In this run they took 0.63 to 0.89 s a chip and, with their block
runs, 142 CPU-minutes, and everything else, the build and tests included, 28 more. On 8 cores the same
`.ci/run` in a clean clone took 211 CPU-minutes and 34.1 minutes, just over both aims, because eight busy
cores make each transient dearer again (a corner's trim run 20.1 to 20.6 CPU-minutes against 14.3 to 15.5
on two cores).

A second two-core `.ci/run` in a clean clone, after the OTA's secant row was added, ran on another
machine of the same kind with nothing else running. It took 316 CPU-minutes and 162.7 minutes (exit 0),
and each bench group cost 1.5 to 2.0 times its CPU in the first run under the same load. The README
gives that run's figures.

## Simulation time with the pulse clock

The release before the event clock co-simulated the sequencer in Icarus and clocked it through a pulse
source, a 1 kOhm resistor and a bridge, at a 1 us step cap with the trapezoidal rule.


The figures are CPU time on one thread, and wall time where given, with the sequencer co-simulated in
Icarus. A transient takes about twice its CPU when every core is busy, so every bench starts one ngspice
process at a time (failure notes), but the run of Results still ran the five trim transients side by side.
Every deck keeps the pulse clock at a 1 us step cap, within 0.01% of a 50 ns reference on the slice's
supply current (52.336 against 52.335 uW), and at most 1.7 chips of lead-in. The 71 s window stands in
`signoff/pending`. The two-core run gave every figure of Results and Drawn cells again (exit 0), but each
bench group cost 1.5 to 2.0 times its CPU in the first two-core run (`doc/history.md`) on another machine
of the same kind. On a machine like the Xeon, the whole `.ci/run` misses both the 110 minutes aimed at and
the 120 minutes that CI allows.

| Run | Steps a chip | CPU time | Wall time | Aim |
|---|---|---|---|---|
| One 127-chip window at tt (power deck), beside one other run on an idle machine | 192 | 71 s | | 60 s |
| 350 us slice of the power deck at tt, pulse clock, 1 us cap, six slices side by side on 8 cores | 189 | 14.4 s | | |
| The rows' 3 x 1,274 + 8 x 644 = 8,974 chips of trim and 3 x 443 = 1,329 of tones at 0.55 s a chip, one window's cost with one ngspice process on an otherwise idle machine | | 94 min | | |
| Trim run at tt alone (`signoff sim signoff/hodra.toml trim --corner tt --samples 0`) | | 15.4 min | 3.8 min | |
| Trim run at a corner, whole run on 8 cores, five transients side by side (the run of Results), and in the whole `.ci/run` in a clean clone on 8 cores | | 25 to 26 min, 20.1 to 20.6 min | | |
| Trim run of a mismatch sample, whole run on 8 cores, five transients side by side (the run of Results) | | 14.1 to 15.0 min | | |
| Whole `signoff run signoff/hodra.toml` on 8 cores, transients side by side (the run of Results) | | 245 min | 34.5 min | 200 min, 30 min |
| Whole `.ci/run` in a clean clone on 8 cores, just over both aims | | 211 min | 34.1 min | 200 min, 30 min |
| Whole `.ci/run` in a clean clone pinned to two cores (`taskset -c 0,1`), with the OTA's secant row, on an 8-core Xeon at 2.0 GHz, otherwise idle | | 316 min | 162.7 min | 110 min wall |
| One 127-chip window at tt (power deck), alone on that machine, pinned to one core, not compared with the 71 s window, which ran beside another run | | 193 s | | 60 s |
| Trim bench at three corners (1,274 chips a run), in the run of Results and in the two-core run | | 77.5 min, 91.4 min | | |
| Trim bench on eight mismatch samples (644 chips a run), the same | | 117.4 min, 143.2 min | | |
| Tones bench at three corners (443 chips a run), the same | | 24.0 min, 37.7 min | | |
| Power, noise, loop, reset, start-up, sequencer, flow and planted faults, the same (two-core, with the build, the tests and the other configurations) | | 26.0 min, 43.3 min | | |

## The event clock and Gear integration

The release that took the clock as an event into a Verilator co-simulation (findings K1 and P6) was
compared at tt with the pulse-clock release and with its own decks at a 50 ns step cap, one `signoff sim`
run of each bench, on the schematic of the bias, DAC and bank as in Results.

| Figure at tt | Pulse clock, trapezoidal, 1 us cap | Event clock, Gear, 0.5 us cap | Event clock, Gear, 50 ns cap |
|---|---|---|---|
| Supply power | 52.4739 uW | 52.4745 uW | 52.4745 uW |
| Start-up to a valid first window | 185.55 us | 183.68 us | 183.72 us |
| Two-tone error, N = 63 | 0.1603% | 0.1290% | 0.1603% |
| Model against transistors | 0.3201% | 0.1036% | 0.1307% |
| Tone windows 4 to 7 | 0.10172, 0.11018, 0.14462, 0.10433 V | 0.10176, 0.11036, 0.14393, 0.10482 V | 0.10170, 0.11038, 0.14392, 0.10487 V |
| Zero-input window after trim, five points | 1.996 to 2.291 mV | 1.995 to 2.291 mV | not run |
| Gain error after trim, five points | -4.487 to +4.417% | -4.485 to +4.419% | not run |
| Latest chip edge after its tick | 96 ns (failure notes) | 1.8 ns | 1.8 ns |

The pulse clock's start-up figure was the same at a 50 ns cap (185.55 us), and Gear with the pulse clock
gave 183.77 us, so the 1% step in start-up comes from the integration method. The common mode settles into
its 10 mV band along a slow tail there, and 0.17 mV of common mode moves the figure by about 2 us. The
tone windows at the 0.5 us cap agree with the 50 ns cap within 0.06 mV, but the two-tone error is a small
difference of them and moves from 0.160% to 0.129%, beyond its rounding. The pulse clock's windows 6 and 7
carried the late chip edges of finding K1. At a 1 us cap the event clock gave 170.18 us of start-up and a
two-tone error of 0.221%, and was not kept.

Time points a chip of one power window at tt, by the kind of half tick, before and after the change:

| Half tick | Pulse clock, 1 us cap | Event clock, 0.5 us cap |
|---|---|---|
| No strobe edge (3.6 a chip) | 17 each, 60 a chip | 4 each, 14 a chip |
| A CMFB phase edge (4 a chip) | 28 to 32 each, 118 a chip | 27 to 29 each, 114 a chip |
| A mixer edge (0.45 a chip) | 31 each, 14 a chip | 31 each, 14 a chip |

The whole `.ci/run` in a clean clone with an empty HOME on the 8-core Xeon at 2.0 GHz took 398.4
CPU-minutes and 63.8 minutes of wall time on 8 cores with the pulse clock, and 340.4 and 53.9 with the
event clock. On the 8-core AMD EPYC the event-clock release took 123.9 CPU-minutes and 21.6 minutes on 8
cores. The sign-off tool's `ngbehavior=hsa` made device loads 40 to 50% longer than ngspice's
default in these decks.

# Hodra

Hodra is a compressive-sampling channel for machine monitoring, delivered as a SKY130 hard macro. It is
one random-demodulator path. A passive mixer multiplies the vibration sensor's differential signal by a
Gold sequence at a 64 kHz chip rate, and an active-RC integrator sums the product over one sequence period
of 63 or 127 chips. The few bearing and gear tones of a 32 kHz band are captured at one sample per window.
The channel runs from 1.62 to 1.98 V and from -40 to 125 C, and its offset and gain are trimmed in
production.

The mixer has three states (straight, crossed and open), so the same four switches that modulate the
signal also disconnect it while the integrator holds and resets. One integrator therefore serves windows
back to back, with a fixed gap of half a chip at the start of each.

```
            clk rst_n long freeze member[7:0]
             |    |    |     |       |
         +---+----+----+-----+-------+------+
         | hodra_sequencer (SystemVerilog)  |---- sample ----> ADC
         +--+---------+--------+--------+---+
    straight, cross   reset   phi_a, phi_b, precharge
            |           |           |
 inp -1k->+-+------+    |    +------+-----------------------+
          | mixer  |-R--+--->| hodra_integrator             |---> outp
 inn -1k->| TG quad|-R--+--->| OTA, C and gain bank, reset, |---> outn
          +--------+  4 MOhm | SC CMFB, offset DAC, bias    |
                             +---+-----------+-----------+--+
                                 |           |           |
                        offset_trim[4:0] gain_trim[3:0] ibias (1 uA), vcm (0.8 V)
```

## Getting started

You need ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Verilator 5, Magic, Netgen,
KLayout, OpenROAD with ORFS under `$FLOW_HOME` and Yosys, the SKY130 PDK under `$PDK_ROOT`, GNU make,
Python 3 with its venv module and access to PyPI, and `signoff`, the sign-off command that judges every
row of the specification. `signoff` prints its verdict on its last line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. If `PDK_ROOT` is unset,
`make` and every script that needs the PDK stop with one line that names it.

Run the main job, two-tone windows of the whole channel at tt with the model beside the transistors:

    make demo

and the tests of the measurement scripts, the model and the sequencer (its full bench and reset test):

    make test

Both commands first build a virtual environment in `build/venv` and install NumPy, pytest, Matplotlib
and KLayout's Python module into it from `requirements.txt`, and both build the sequencer's image, the
drawn cells' GDS and the model first. In a fresh clone with an empty HOME, `make test` took 2.8 minutes of
wall time (3.2 CPU-minutes), and then `make demo` 7.0 minutes (8.1 CPU-minutes), on a machine that was
running another simulation beside them. Alone, the demo's simulation takes about 5 CPU-minutes. The demo prints a progress line every
minute while `signoff sim signoff/hodra.toml tones --corner tt` runs into `build/demo/signoff`, stops with
an error if that has not ended after 45 minutes, and then prints one table of the tone windows and the
two-tone error. The same figures are plotted against their ideal in `build/demo/windows.png`.

| Column | Meaning |
|---|---|
| Measured less zero | window output at the falling edge of sample, less the zero-input running window |
| Ideal | measured gain times the chip-weighted integral of the input over the window |
| Error | measured less zero, less the ideal |
| Model less measured | the model's window on the same input, from the bench's block runs, less the measured window |

You can rebuild the table and plot from an earlier record without a simulation (the model's column then
stays out). A missing or garbled record leaves the last plot as it was.

    build/venv/bin/python3 scripts/demo.py --record build/demo/signoff/spec/tones/tt/waves.txt

`.ci/run` installs the Debian packages make, patch, python3 and python3-venv and the Python packages of
`requirements.txt`, checks that the EDA tools above are on the machine, builds everything from source, runs
`make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. It passes
on SIGNOFF PASS or OPEN only.

## Results

Every figure below comes from one whole `signoff run signoff/hodra.toml` of this tree on 8 cores. The
analog figures are simulated with the mixer, OTA, CMFB switches and reset switches taken from their
extracted layout (capacitance only), and the bias, offset DAC and gain bank on the schematic with junction
areas and estimated wire loads. The tool's own table calls such a figure schematic, because those three
cells are not simulated from their layout (Drawn cells says why). `signoff sim signoff/hodra.toml BENCH
--corner CORNER` repeats one bench at one corner. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast (ff, 1.98 V, 125 C, resistors and capacitors low). The trim rows
hold over the five points 1.8 V at 27 C and 1.62 and 1.98 V at -40 and 125 C, and show the worst, and the
mismatch rows hold over eight fixed-seed samples at tt. The datasheet, `doc/datasheet.md`, gives every
row with its least, typical and greatest value, and its plots. Every open item is listed in
`signoff/pending`. Both two-core CI runs of Simulation time gave every figure of this table again.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Supply power, N = 127 | at most 60 uW | 52.5 uW | | | power |
| Same, with the routed sequencer's 0.78 uW added | at most 60 uW | 53.3 uW | | | power, flow |
| Input noise at 10 kHz (.noise estimate) | at most 700 nV/rtHz | 492 | 445 | 562 | noise |
| Two-tone error, N = 63, four windows | at most 3% | 0.160% | 0.153% | 0.145% | tones |
| Model against transistors, two-tone windows | at most 4% | 0.320% | 0.292% | 0.268% | tones |
| Differential loop phase margin | at least 60 deg | 71.6 | 75.0 | 69.0 | loop |
| Common-mode loop phase margin | at least 60 deg | 91.1 | 89.7 | 93.0 | loop |
| Reset settling, slow at -40 and 125 C | at most 1 mV | | 0.0003 mV | | reset |
| Start-up to a valid first window | at most 1000 us | 186 us | 76 us | 295 us | startup |
| Zero-input window output after trim, N = 127, five points | at most 15 mV | 2.29 mV | 2.28 mV | 2.31 mV | trim |
| Same, eight mismatch samples at tt | at most 15 mV | 3.62 mV worst | | | trim |
| Zero-input window output before trim, eight samples | reported | 14.7 mV (3 sigma) | | | trim, block runs |
| Window gain error after trim, five points | within +-6% | -4.49 to +4.42% | -4.43 to +4.50% | -4.84 to +4.03% | trim |
| Sequencer bench failures, members checked | 0, at least 194 | 0, 194 | | | sequencer (RTL) |
| Unknown outputs after reset | 0 | 0 | | | sequencer_reset (RTL) |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 1170 ns, 0.244 ns | | | flow |
| Routing and antenna violations | 0 | 0 | | | flow |

Supply power counts the analog cells, the PDK buffer cells and the 1 uA reference over one window with
the sequence running, because the sequencer's gates run as RTL in the co-simulation. The routed
sequencer's own power, 0.78 uW at tt and 256 kHz from the flow's report (finding C4), is added in the
second row, which gives 53.3 uW against the specification's 60 uW. The flow's power takes the tt Liberty
at 25 C and an activity of 0.01 transitions a clock on every input but the clock, which overstates the
mode pins, and about half of it is the clock tree. The noise figure is an estimate from `.noise` with the
mixer static, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The input resistors give 55% of the output noise power at tt (52% at fast), the extracted OTA 45% (47% at
fast) and the offset DAC under 1%. The two loop margins are the worst of three states: integrating at
gain codes 0 and 15, and in reset at code 15, with the CMFB held in its sensing phase.

The OTA was re-biased for full-scale headroom (finding D1): its sinks are 1.8 times wider, and its cascode
biases come from replicas that track temperature. Against the previous release's whole run, that moved
the fast corner's differential margin from 71.1 to 69.0 degrees, start-up at fast from 248 to 295 us and
at tt from 92 to 186 us, power from 52.4 to 52.5 uW and noise at fast from 560 to 562 nV/rtHz.

The reset bench reads the tail's Vdsat from a bench-level copy of one tail unit, its gate on vbt and its
drain held at the tail node, because the extraction renames the OTA's devices (finding P2), and gives 163
mV of tail headroom at slow and -40 C (at least 50 mV, finding R7). The start-up bench leaves the
sequence's reset quarters out of the common-mode band. Each reset collapses the window's differential
output within 0.2 us, and the common mode dips by 15.6 mV at tt (14.7 mV at slow and 14.5 mV at fast)
while it does. The first window matches the third within 0.014 mV at every corner. The power, reset and
start-up benches check that each window is captured where the schedule puts it.

The model's trim task picked offset code 15 at every corner and gain code 6 at tt, 0 at slow and 15 at
fast. The transistors then put the gain 1.42%, 1.49% and 1.04% above nominal at 1.8 V and 27 C. The offset
DAC's step at the N = 127 output is 4.17 to 4.61 mV over the corners and samples, and its codes reach at
least +-64.7 mV about mid code (sample 2), 13 times the untrimmed sigma of 4.9 mV over the eight samples.
The untrimmed windows come from the block runs (Real-number model) and ranged from -14.2 to +2.0 mV. The
gain stretch row (+-3%) is missed at every corner, because the input resistors' temperature coefficient
alone moves the gain from -5.8% to +2.9% about its value at 27 C (finding R3).

The planted faults each fail their row: the tail mirror set ten times too high gives 281 uW in the power
row, the input resistor segments drawn at twice their length give 791 nV/rtHz at fast in the noise row,
the degree-7 register tapped from the wrong end gives 133 failures in the sequencer bench, and the OTA's
pair well left untied fails LVS in `signoff/ota.toml`.

## Real-number model

The channel's model in `model/` is SystemVerilog run in Verilator. It drives the same
`rtl/hodra_sequencer.sv` as the transistors and integrates

    d vout/dt = (p(t) vin(t) + voffset(code) + n(t)) / (R C(code)) - vout / (A(vout) R C(code))

while the mixer is straight (p = +1) or crossed (p = -1). The output holds while the mixer is open in the
hold quarter, goes to voffset while reset is high, and clips at the OTA's saturated swing. A(vout) is the
OTA's gain at the output level: the block run gives the output over the input error at eight held levels
from -0.8 to +0.8 V differential and the small-signal gain at rest, and the model interpolates 1/A between
them, so its leak grows as the cascodes' Vds shrinks toward a few kT/q at full scale. n(t) is white noise from
a seeded generator, with the input-referred density that `.noise` gives at 10 kHz, so the model's noise is
an estimate and says so. Every parameter comes from short block simulations that the tones and trim
benches make themselves at the same corner, or for the same mismatch sample, through the header and
netlist that signoff hands them (`scripts/model_params.py`):

| Parameter | Block run |
|---|---|
| R, one input resistor with its mixer switch | integrator operating point, 10 mV step on one input |
| C at each of the 16 gain codes | integrator, 1 kHz gain with the mixer straight |
| voffset at each of the 32 offset codes | integrator operating point with its 1 GH anchors, the noise bench's probes |
| A at rest | OTA alone, 1 Hz gain inside a 1 TH feedback loop |
| A at +-0.2, 0.4, 0.6 and 0.8 V | OTA alone, output difference held through 1 TH returns, output over input error |
| saturation | OTA alone, open loop, inputs forced 50 mV apart |
| noise density | integrator `.noise` at 10 kHz, mixer straight |

A mismatch sample draws each device's deviation in netlist order, so the integrator deck places seven
spare buffer cells ahead of the mixer and the integrator, as the channel does, and the script fails if
the channel's order ever changes. Benches share no results and write no cache: the tones bench runs its
block decks beside its own transient, and the trim bench runs them at 27 C and 1.8 V for the production
trim. The trim bench also reports the untrimmed N = 127 window at mid codes from these block runs, the
offset at code 16 carried through the model's equation, instead of simulating that window on the
transistors. In the previous release's whole run, where both were run, that prediction matched the
transistors' untrimmed window within 0.14 mV at every corner and in every one of the eight samples (worst
sample 6: 5.13 against 4.99 mV).

The tones bench runs the model on the transistor deck's own recorded input, reset and pins, with the
clock's phase taken from the record's first sample strobe, without the model's noise, and prints
`model_error_pct`, the rms difference of the four tone windows in % of the transistors' rms. The trim
bench runs the model's tester task (`model/hodra_trim_task.sv`), which searches the offset code on frozen
zero-input windows and then the gain code on 20 mV and zero windows, and hands both codes to the
transistors. The model's own figures are printed under names that begin with `model_`.

The model agrees with the transistors on the two-tone windows within 0.320% at tt, 0.292% at slow and
0.268% at fast (whole run above, extracted core against the model from the same corner's block runs), where
the previous release gave 0.061%, 0.147% and 0.052%. The difference comes from ngspice, not from the
model: late in the tones deck, ngspice steps from a clock tick straight to 100 ns after it without stopping
at the end of the clock's 5 ns ramp, so the sequencer sees those edges up to 100 ns late and the mixer's
edges in the last two tone windows move by about 96 ns. The transistors' windows and their ideal, which is
read from the recorded edges, agree, while the model clocks its sequence on time. Applied to the last two
windows, the first tone window's recorded chip pattern gives exactly the model's weighted input (failure
notes). At the trimmed codes the model's own trim task put the gain at 27 C and 1.8 V 1.62%, 1.42% and
1.01% above nominal at tt, slow and fast, where the transistors then measured 1.42%, 1.49% and 1.04%.

`make model-records` runs the long records that CI does not, on the model at each corner, twice: with the
block runs at the corner's own supply and temperature, and at 1.62 V and 125 C, where the OTA has least
headroom at full scale. For each it takes the trim codes from the model's task at 27 C and 1.8 V, as the
trim bench does, then `scripts/model_records.py`: frozen N = 127 windows at 33 DC inputs from -80 to +80
mV, and 64 two-tone windows (3.1 and 11.7 kHz, 200 mV each, member 2, N = 63) against their ideal at the
gain measured on the model. The model's noise is on (seed 1). The figures below come from one run of the
target and are the model's.

| Model figure | tt | slow | fast |
|---|---|---|---|
| Trim codes, offset and gain | 15, 6 | 15, 0 | 15, 15 |
| Window at +80 and -80 mV, N = 127, the corner's own point | +0.804, -0.799 V | +0.828, -0.824 V | +0.755, -0.750 V |
| Same at 1.62 V and 125 C | +0.757, -0.753 V | +0.758, -0.753 V | +0.754, -0.750 V |
| Gain of the DC transfer against 1/200 us, the corner's own point | +1.39% | +4.47% | -4.83% |
| Same at 1.62 V and 125 C | -4.51% | -4.43% | -4.86% |
| Worst deviation from the best straight line, the corner's own point | 0.023% of full scale | 0.020% | 0.027% |
| Same at 1.62 V and 125 C | 0.029% | 0.030% | 0.029% |
| Two-tone error over 64 windows, the corner's own point | 0.110% | 0.104% | 0.124% |
| Same at 1.62 V and 125 C | 0.129% | 0.131% | 0.127% |

Full scale holds at every corner and at 1.62 V and 125 C with no clipping, because the OTA saturates near
1.44 V differential. The windows at +-80 mV reach only 0.75 to 0.76 V at 1.62 V and 125 C because the
27 C trim leaves the gain 4.4 to 4.9% low there (finding R3), not for want of headroom. The deviation from a
straight line grows from 0.020 to 0.027% of full scale to 0.029 to 0.030% at 1.62 V and 125 C, where the
OTA's secant gain at full scale falls to 68.5 to 70.1 dB (56 to 58 dB incremental, Drawn cells), and the
rest of it is the model's estimated noise. The gain at slow and fast is the 27 C trim carried to -40 and
125 C, as the trim row shows. The transistors' own nonlinearity is judged by the two-tone row.

## Sequencer

`tests/rtl/hodra_sequencer_tb.sv` checks every member of both families (65 of degree 6 and 129 of degree
7) against reference registers of its own: the period, the three-valued cross-correlation of every pair at
every shift, the balance of the balanced members, the strobes in both halves of every tick, every code
above N + 1, freeze, and pin changes at random clocks inside a window (finding R11). It prints
`failures` and `members`. `tests/rtl/hodra_sequencer_reset_tb.sv` starts every pin and the clock at x or
z, releases reset with the clock running and stopped, and counts unknown outputs afterwards. The flow
script `flow/run.sh` takes the sequencer through the stock ORFS flow on sky130hd at the 3906.25 ns clock,
with CORNERS = slow fast, a 5% derate in `flow/constraint.sdc` and a hold margin of 0.1 ns, and
`scripts/flow_report.py` reads its reports. The slow and fast Liberty views nearest the corners are ss at
1.60 V and -40 C and ff at 1.95 V and 100 C, because the PDK has none at 1.62 V, 1.98 V or 125 C.

| Figure | Value | Source |
|---|---|---|
| Sequencer bench | 0 failures over 194 members | `signoff sim signoff/hodra.toml sequencer`, RTL in Icarus |
| Reset test | 0 unknown outputs | `sequencer_reset`, RTL in Icarus |
| Worst setup slack, slow and fast, 5% derate | 1170 ns | flow, routed netlist |
| Worst hold slack, slow and fast, 5% derate | 0.244 ns | flow, routed netlist |
| Routing and antenna violations | 0 | flow |
| Logic power at tt and 256 kHz | 0.78 uW | flow, routed netlist with its parasitics |
| Cells, area | 506 logic cells, 4150 um2 of cells in 9196 um2 of core | flow |

The worst setup path is the release of rst_n at the falling-edge registers, and the worst hold path is
freeze into its register at the fast corner. The planted logic fault
(`tests/faults/first_tap_mirrored.patch`) gives 133 failures. Neither KLayout's nor Magic's DRC, nor LVS,
was run on the sequencer's GDS, because it is a flow result that the macro's own layout does not yet hold.

## Drawn cells

Every transistor of the channel is drawn by the Magic scripts under `layout/`, one a cell, from the PDK's
device generators. `make layout` writes their GDS into `build/layout/`, and `make layout-png` redraws the
pictures below from it. The input pair is a 4 by 10 array of fingers in ABBA and BAAB rows with a dummy at
each row end, in an n-well of its own tied to the tail. The folding sinks stand in two rows, AB and BA,
with a dummy at each end and fold buses of equal length, and the PMOS sources are interdigitated with a
dummy at each end. The switch cells, the gain bank among them, mirror their p and n halves about the
differential axis. The offset DAC's 31 unit sources form a common-centroid array with a ring of dummies,
each bit's units spread about the centre and its steering pair mirrored about the axis, and the bias
cell's mirror legs are interdigitated with the reference diode between end dummies. Every resistor and
capacitor stays a schematic PDK device in `hodra_integrator` with its estimated wire loads.

Each cell has a configuration of its own in `signoff/` with DRC (KLayout and Magic), LVS (netgen) and rows
on the extracted cell alone. The figures below come from one `signoff run` of each configuration, the
OTA's secant row from the second two-core CI run of Simulation time, which gave every other figure here
again.

| Cell | Area | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| hodra_ota | 59204 um2 | differential DC gain | at least 70 dB | 74.3 dB | 73.4 dB | 74.2 dB |
| | | gain with the outputs at 0.4 and 1.2 V, 1.62 V, -40 C | at least 66 dB | 69.5 dB | 70.1 dB | 68.8 dB |
| | | same at 125 C (pending) | at least 66 dB | 57.1 dB | 58.1 dB | 55.7 dB |
| | | least secant gain, outputs held at -0.8 to +0.8 V, 1.62 V, -40 and 125 C | at least 68 dB | 69.3 dB | 70.1 dB | 68.5 dB |
| | | foldp against foldn capacitance | at most 5% | under 0.1% | under 0.1% | under 0.1% |
| | | srcp against srcn capacitance | at most 5% | 0.35% | 0.39% | 0.29% |
| hodra_mixer | 233 um2 | worst gate on-resistance, 0.5 to 0.9 V | at most 20 kOhm | 2.63 kOhm | 16.5 kOhm | 1.41 kOhm |
| hodra_reset | 161 um2 | gate on-resistance at 0.8 V, -40 and 125 C | at most 7 kOhm | 0.56 kOhm | 2.82 kOhm | 0.34 kOhm |
| hodra_cmfb | 663 um2 | worst switch on-resistance | at most 1000 kOhm | 20.0 kOhm | 83.3 kOhm | 7.98 kOhm |
| hodra_offset_dac | 8564 um2 | worst code step against the mean step | at most 0.5 LSB | 0.016 LSB | 0.019 LSB | 0.017 LSB |
| hodra_gain_bank | 1550 um2 | worst join gate on-resistance, 0.7 to 0.9 V | at most 160 kOhm | 6.70 kOhm | 66.0 kOhm | 3.22 kOhm |
| hodra_bias | 21588 um2 | worst mirrored current against its ideal | at most 10% | 3.57% | 4.60% | 5.38% |

The mixer's bound keeps its gates under 0.5% of the 4 MOhm input resistance, and the reset bound comes
from settling 75 pF within 1 mV in the 3.9 us reset quarter after an overload. A full-scale DC window
falls short by up to (1 + T/2RC)/A, where A is the OTA's secant gain (output over input error), which is
least at full scale. At the lowest trimmed R C of 191.4 us, 68 dB keeps that within 0.25%, and the swing
bench integrates the error from its held levels: 0.14 to 0.15% at -40 C and 0.15 to 0.18% at 125 C. The
incremental gain at full scale is bounded at 66 dB, the leak of a window at a constant gain. It is met at
-40 C and missed at 125 C, where the cascodes keep a Vds of only 3.1 to 3.3 kT/q (NMOS, low output) and
4.2 to 4.5 kT/q (PMOS, high output), short of the 5 kT/q that a weak-inversion cascode needs for its
output resistance. Those points stand in `signoff/pending` after one attempt. Gain boosting would lift
them at 4.5 to 6.3 uW of the 6.7 uW left under 60 uW, but would not reduce the window's error, so it is
not added (findings H1 and H2 in `doc/design_review.rst`). The DAC's bound keeps every step monotonic,
the bank's bound settles each trim capacitor to 0.1% within the 1.95 us before the read, and the bias
bound keeps power under 60 uW and the tail's noise within the noise row's margin. The OTA's planted
layout fault (`tests/faults/pair_well_untied.patch`, the vias from the tail to the pair's well left out)
fails LVS.

The channel's benches simulate the mixer, OTA, CMFB switches and reset switches from their capacitance-only
extraction and keep the bias, the offset DAC and the gain bank on the schematic. One 127-chip window at tt
(the power deck) took 110 s of CPU on the schematic of those three cells and 126 s with the DAC and bank
extracted, run side by side, 15% more, because the DAC's extraction holds its 29 dummy units as devices
(80 against 51). In a second side-by-side pair, with the bias extracted too (91 devices against 67), it
took 143 s against 82 s, 73% more. Carried through the bench-by-bench count in Simulation time, the 142
CPU-minutes of trim and tones in the two-core CI run would grow to about 245 and the run to about 135
minutes, beyond CI's 120, so the three stay schematic in the channel and are signed off on their own
extraction. Their extraction moved the power figure by under
0.01 uW.

| hodra_ota | hodra_mixer | hodra_reset | hodra_cmfb |
|---|---|---|---|
| ![OTA](doc/layout_hodra_ota.png) | ![mixer](doc/layout_hodra_mixer.png) | ![reset](doc/layout_hodra_reset.png) | ![CMFB](doc/layout_hodra_cmfb.png) |

| hodra_offset_dac | hodra_gain_bank | hodra_bias |
|---|---|---|
| ![DAC](doc/layout_hodra_offset_dac.png) | ![bank](doc/layout_hodra_gain_bank.png) | ![bias](doc/layout_hodra_bias.png) |

## Crossed corners

The locked corners pair slow transistors with cold, low supply and high resistors and capacitors, and
fast transistors with the opposite. `make crossed-corners` runs each block's shortest bench at the
crossings that the specification's ranges allow, outside CI, and writes its table to
`build/crossed/table.md`. Its configurations in `crossed/` add two corners to the project's own (slow
transistors with resistors and capacitors low, fast transistors with them high).

The table below is from one run of the target with the OTA as first drawn, before its re-bias for
full-scale headroom (finding D1), and was not run again on the present OTA. The loop margins are the worst
of the bench's three states.

| Row | Limit | ss, RC high, 1.62 V, 125 C | ff, RC low, 1.62 V, 125 C | ss, RC low, 1.62 V, -40 C | ss, RC low, 1.62 V, 125 C | ff, RC high, 1.62 V, 125 C | ff, RC high, 1.98 V, -40 C |
|---|---|---|---|---|---|---|---|
| Input noise at 10 kHz (nV/rtHz) | at most 700 | 621 | 563 | 391 | 557 | 651 | 452 |
| Differential loop margin (deg) | at least 60 | 76.8 | 71.1 | 78.6 | 75.7 | 72.2 | 73.9 |
| Common-mode loop margin (deg) | at least 60 | 89.1 | 91.0 | 91.5 | 92.0 | 88.0 | 87.4 |
| Reset settling (mV) | at most 1 | 0.0003 | 0.003 | 0.006 | 0.005 | 0.0004 | 0.0005 |
| Tail headroom in reset (mV) | at least 50 | 475 | 782 | 401 | 769 | 626 | 679 |
| OTA DC gain (dB) | at least 70 | 75.9 | 72.7 | 75.1 | 75.9 | 72.7 | 73.6 |
| Mixer gate on-resistance (kOhm) | at most 20 | 7.20 | 3.40 | 16.5 | 7.20 | 3.40 | 1.02 |
| Reset gate on-resistance (kOhm) | at most 7 | 1.48 | 0.76 | 2.82 | 1.48 | 0.76 | 0.22 |
| CMFB switch on-resistance (kOhm) | at most 1000 | 37.1 | 17.8 | 83.3 | 37.1 | 17.8 | 7.84 |

Every row held at every crossing then. The noise stayed within 700 nV/rtHz but exceeded the 600 nV/rtHz
stretch at two crossings, slow and fast transistors with high resistors at 1.62 V and 125 C, because the
pair's gm falls at 125 C while the resistors' own noise and the noise gain rise. The tail headroom is the
project's own stretch row in `crossed/hodra.toml`. The long channel transients (tones, trim, power,
start-up) are not run at the crossings.

## Other targets

| Target | What it does |
|---|---|
| `make all` | the sequencer's co-simulation image, the drawn cells' GDS and the model's two Verilator binaries |
| `make layout`, `make layout-png` | the drawn cells into `build/layout/`, and their pictures in `doc/` |
| `make model`, `make model-test` | the model's binaries, and a trim of a synthetic parameter file |
| `make model-records` | the long model records at tt, slow and fast, outside CI |
| `make flow` | the sequencer through ORFS into `build/flow/`, with its figures |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make datasheet` | the datasheet's plots and its table of rows, from the last whole run in `build/signoff/hodra/` |
| `make crossed-corners` | the crossed-corner table, outside CI |
| `make startup-cases` | the start-up bench at tt on patched copies of the recorded variants, on the schematic, outside CI |

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | sensor signal, 0.7 V common mode |
| outp, outn | output | window output, 0.8 V common mode, +-0.8 V differential full scale |
| vcm | input | 0.8 V common-mode reference |
| ibias | input | 1 uA reference current, sunk by an NMOS diode |
| clk, rst_n | input | 256 kHz sequencer clock, asynchronous reset (low) |
| long | input | 1 selects N = 127, 0 selects N = 63 |
| member[7:0] | input | Gold family member, 0 to N + 1; higher codes select member 0 |
| freeze | input | holds every integrating chip at +1 |
| offset_trim[4:0], gain_trim[3:0] | input | static trim codes |
| sample | output | high in the first half of the hold quarter |
| vdd, vss | supply | 1.62 to 1.98 V |

## Timing

The clock runs at four ticks a chip. Each window starts with one quarter chip of hold and one of reset,
with the mixer open, and integrates for the remaining N - 1/2 chips. The window value is the differential
output at the falling edge of sample, which comes half a tick into the hold quarter and half a tick before
reset rises. No strobe comes while rst_n is low or in the first hold quarter after it, so every strobe
reports exactly one completed window. long, member and freeze are registered at chip 0, quarter 0.

| Interval | straight, cross | reset | sample | precharge |
|---|---|---|---|---|
| rst_n low | open | 1 | 0 | 1 |
| chip 0, quarter 0 | open | 0 | 1 for the first half tick | 0 |
| chip 0, quarter 1 | open | 1 | 0 | 0 |
| chip 0, quarters 2 and 3, chips 1 to N - 1 | chip value | 0 | 0 | 0 |

Chip bit 0 is +1 (straight) and bit 1 is -1 (crossed). phi_a and phi_b never overlap and repeat every chip.

The testbenches take the clock from one definition, `benches/clock.spice`: a 256 kHz pulse of the supply
with 5 ns ramps through 1 kOhm, whose edges cross half the supply 2.5 ns after each tick and half tick. The
trim bench reads its period and phase from that file to place its windows, and the power, reset and
start-up benches check that each window is captured where the schedule puts it, so a lost clock edge
fails them.

## Simulation time

The figures below are CPU time on one thread, and wall time where it is given. Steps a chip are the
transient's time points over the chips simulated. A whole run keeps every core busy, and under that load
the CPU time of one transient is about twice what it is alone.

| Run | Steps a chip | CPU time | Wall time | Aim |
|---|---|---|---|---|
| One 127-chip window at tt (power deck), previous release's OTA, side by side with the next run on an idle machine | 192 | 62 s | | 60 s |
| Same, this release's OTA | 192 | 71 s | | 60 s |
| 350 us slice of the power deck at tt, pulse clock, 1 us cap, six slices side by side on 8 cores | 189 | 14.4 s | | |
| Same slice, clock as an event source, 0.5 us cap (not kept, below) | 122 | 9.1 s | | |
| Trim run at tt alone, previous release (`signoff sim signoff/hodra.toml trim --corner tt`) | | 30.2 min | 14 min | |
| Same, this release, with `--samples 0` | | 15.4 min | 3.8 min | |
| Trim run at a corner, whole run on 8 cores, previous release | | 41 to 42 min | | |
| Same, this release, five transients side by side (the run of Results) | | 25 to 26 min | | |
| Same, one transient at a time (two-core CI run) | | 14.3 to 15.5 min | | |
| Trim run of a mismatch sample, whole run on 8 cores, previous release | | 24 to 28 min | | |
| Same, this release, five transients side by side (the run of Results) | | 14.1 to 15.0 min | | |
| Same, one transient at a time (two-core CI run) | | 8.6 to 10.7 min | | |
| Whole `signoff run signoff/hodra.toml` on 8 cores, previous release | | 414 to 416 min | 59 to 62 min | 200 min, 30 min |
| Same, this release, transients side by side (the run of Results) | | 245 min | 34.5 min | 200 min, 30 min |
| Whole `.ci/run` in a clean clone on 8 cores, previous release | | 416 to 452 min | 60 to 69 min | 200 min, 30 min |
| Same, this release | | 211 min | 34.1 min | 200 min, 30 min |
| Whole `.ci/run` in a clean clone pinned to two cores (`taskset -c 0,1`), this release | | 170 min | 88.1 min | 110 min wall |
| Same, with the OTA's secant row, on a second machine of the same kind (8-core Xeon at 2.0 GHz, otherwise idle) | | 316 min | 162.7 min | 110 min wall |
| One 127-chip window at tt (power deck), alone on that second machine, pinned to one core | | 193 s | | 60 s |

Bench by bench, the whole run of Results and the two-core CI runs spent their CPU as follows. Chips count
every transient's lead-in.

| Bench | Chips a run, previous release | Chips a run, this release | CPU, run of Results | CPU, two-core CI | CPU, two-core CI, second machine |
|---|---|---|---|---|---|
| Trim, three corners | 1,518 | 1,274 | 77.5 min | 44.7 min | 91.4 min |
| Trim, eight mismatch samples | 888 | 644 | 117.4 min | 78.1 min | 143.2 min |
| Tones, three corners | 506 | 443 | 24.0 min | 19.0 min | 37.7 min |
| Power, noise, loop, reset, start-up, sequencer, flow and planted faults | | | 26.0 min | 28.2 min, with the build, the tests and the other configurations | 43.3 min, the same |

Four changes took the time. The trim bench measures each of its five points in a transient of its own,
at its own supply and temperature, so it simulates no settle window after a supply step, and it no longer
simulates the untrimmed window, whose figure the block runs give (Real-number model). The tones deck starts
with its frozen gain windows and drops the lead-in window it had. Every bench starts one ngspice process at
a time, because the sign-off tool already runs a job on every core, and processes that share a core took
about twice the CPU time each: in the run of Results, whose trim still ran its five transients side by
side, a sample's 127-chip transient took 150 to 170 s against 71 s for the same window alone (failure
notes). The bias, DAC and bank stay schematic in the channel, because their extraction made a window 73%
dearer (Drawn cells).

The clock was also tried as an XSPICE event source (d_osc) wired straight into the co-simulated
sequencer, because ngspice cuts its step to a tenth after each corner of the pulse source. The slice above
fell from 189 to 122 steps a chip, and the whole 2,010 us power deck ran, but the longer trim and tones
decks failed: 35 of 45 trim transients at tt crashed inside Icarus's co-simulation shim, which removed a
stop callback that had already run, and the tones deck reported a time reversal in the shim when ngspice
redid a step that the co-simulator had already taken. Every deck therefore keeps the pulse clock of
`benches/clock.spice` through 1 kOhm at a 1 us cap, which agreed with a 50 ns reference within 0.01% on the
supply current in the slice (52.336 against 52.335 uW). No solver option was changed.

The review's budget, done again on the measured figures: the rows need 3 x 1,274 + 8 x 644 = 8,974
chips of trim and 3 x 443 = 1,329 of tones, which the benches now simulate with no more than 1.7 chips of
lead-in a transient. At 0.55 s a chip, one window's cost with one ngspice process on an otherwise idle
machine, they would take 94 CPU-minutes. In the two-core CI run they took 0.63 to 0.89 s a chip and,
with their block runs, 142 CPU-minutes, and everything else, the build and tests included, 28 more. The
whole `.ci/run` therefore took 170 CPU-minutes and 88 minutes of wall time on two cores, within the
aims of 200 CPU-minutes and 110 minutes, with every figure equal to the run of Results. On 8 cores the
same `.ci/run` in a clean clone took 211 CPU-minutes and 34.1 minutes, just over both aims, because eight
busy cores make each transient dearer again (a corner's trim run 20.1 to 20.6 CPU-minutes against 14.3 to
15.5 on two cores). One 127-chip window still costs 71 s of CPU, beside one other run on an idle machine,
against the 60 s aimed at, and stands in `signoff/pending`.

A second two-core `.ci/run` in a clean clone, after the OTA's secant row was added, ran on another machine
of the same kind with nothing else running, and took 316 CPU-minutes and 162.7 minutes (exit 0), with every
figure of Results and Drawn cells again equal. Each bench group cost 1.5 to 2.0 times its CPU in the first
two-core run, under the same load, so machines of one kind differ that much in the CPU of a transient. One
window alone on the second machine, pinned to one core, took 193 s; the first machine's 71 s was
measured beside one other run, so the two are not compared. On such a machine the whole `.ci/run` misses both the 110 minutes aimed at and the 120 minutes that
CI allows.

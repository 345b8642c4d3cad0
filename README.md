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

## Results

Every figure below comes from one whole `signoff run signoff/hodra.toml` of this tree, on 8 cores. The
analog figures are simulated with the mixer, OTA, CMFB switches and reset switches taken from their
extracted layout (capacitance only) and the bias, offset DAC and gain bank on the schematic with junction
areas and estimated wire loads. The tool's own table calls such a figure schematic, because three of the
cells have no layout. `signoff sim signoff/hodra.toml BENCH --corner CORNER` repeats one bench at one
corner. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast
(ff, 1.98 V, 125 C, resistors and capacitors low). The trim rows hold over the five points 1.8 V at 27 C
and 1.62 and 1.98 V at -40 and 125 C, and show the worst, and the mismatch rows hold over eight
fixed-seed samples at tt. The datasheet, `doc/datasheet.md`, gives every row with its least, typical and
greatest value, and its plots. Every open item is listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Supply power, N = 127 | at most 60 uW | 52.4 uW | | | power |
| Same, with the routed sequencer's 0.78 uW added | at most 60 uW | 53.2 uW | | | power, flow |
| Input noise at 10 kHz (.noise estimate) | at most 700 nV/rtHz | 490 | 444 | 560 | noise |
| Two-tone error, N = 63, four windows | at most 3% | 0.16% | 0.15% | 0.15% | tones |
| Model against transistors, two-tone windows | at most 4% | 0.061% | 0.147% | 0.052% | tones |
| Differential loop phase margin | at least 60 deg | 75.3 | 79.7 | 71.1 | loop |
| Common-mode loop phase margin | at least 60 deg | 89.7 | 88.7 | 91.0 | loop |
| Reset settling, slow at -40 and 125 C | at most 1 mV | | 0.0003 mV | | reset |
| Start-up to a valid first window | at most 1000 us | 92 us | 19 us | 248 us | startup |
| Zero-input window output after trim, N = 127, five points | at most 15 mV | 2.33 mV | 2.31 mV | 2.34 mV | trim |
| Same, eight mismatch samples at tt | at most 15 mV | 3.68 mV worst | | | trim |
| Zero-input window output before trim, eight samples | reported | 22.9 mV (3 sigma) | | | trim |
| Window gain error after trim, five points | within +-6% | -4.48 to +4.43% | -4.41 to +4.51% | -4.85 to +4.03% | trim |
| Sequencer bench failures, members checked | 0, at least 194 | 0, 194 | | | sequencer (RTL) |
| Unknown outputs after reset | 0 | 0 | | | sequencer_reset (RTL) |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 1170 ns, 0.244 ns | | | flow |
| Routing and antenna violations | 0 | 0 | | | flow |

Supply power counts the analog cells, the PDK buffer cells and the 1 uA reference over one window with
the sequence running, because the sequencer's gates run as RTL in the co-simulation. The routed
sequencer's own power, 0.78 uW at tt and 256 kHz from the flow's report (finding C4), is added in the
second row, which gives 53.2 uW against the specification's 60 uW. The flow's power takes the tt Liberty
at 25 C and an activity of 0.01 transitions a clock on every input but the clock, which overstates the
mode pins, and about half of it is the clock tree. The noise figure is an estimate from `.noise` with the
mixer static, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The input resistors give 55% of the output noise power at tt (53% at fast), the extracted OTA 44% (47% at
fast) and the offset DAC under 1%. The two loop margins are the worst of three states: integrating at
gain codes 0 and 15, and in reset at code 15, with the CMFB held in its sensing phase.

The reset bench reads the tail's Vdsat from its bias diode, because the extracted OTA renames its
devices, and gives 163 mV of tail headroom at slow and -40 C (at least 50 mV, finding R7). The start-up
bench leaves the sequence's reset quarters out of the common-mode band. Each reset collapses the window's
differential output within 0.2 us, and the common mode dips by 15.6 mV at tt (14.0 mV at slow and 13.9 mV
at fast) while it does, against 7.2 mV with the OTA on its schematic. The first window matches the third
within 0.002 mV at every corner.

The model's trim task picked offset code 15 at every corner and gain code 6 at tt, 0 at slow and 15 at
fast, the same gain codes as the transistor search before it. The transistors then put the gain 1.43%,
1.51% and 1.04% above nominal at 1.8 V and 27 C. The offset DAC's step at the N = 127 output is 4.1 to 4.6
mV over the corners and samples, and its codes reach at least +-63 mV about mid code (sample 2), 8.3 times
the untrimmed sigma of 7.6 mV over the eight samples. Before trim the samples ranged from -19.5 to +5.0
mV. The gain stretch row (+-3%) is missed at every corner, because the input resistors' temperature
coefficient alone moves the gain from -5.8% to +2.9% about its value at 27 C (finding R3).

The planted faults each fail their row: the tail mirror set ten times too high fails the power row, the
input resistor segments drawn at twice their length fail the noise row (787 nV/rtHz at fast in `signoff
sim` of the noise bench on a patched copy, cells extracted), the
degree-7 register tapped from the wrong end fails the sequencer bench, and the OTA's pair well left
untied fails LVS in `signoff/ota.toml`. With the doubled resistors, the model's trim task at tt finds
the gain 37.5% low even at gain code 0, where the intact channel lands 1.6% high at code 6 (records bench
at tt on the same patched copy, model from its block runs).

## Real-number model

The channel's model in `model/` is SystemVerilog run in Verilator. It drives the same
`rtl/hodra_sequencer.sv` as the transistors and integrates

    d vout/dt = (p(t) vin(t) + voffset(code) + n(t)) / (R C(code)) - vout / (A0 R C(code))

while the mixer is straight (p = +1) or crossed (p = -1). The output holds while the mixer is open in the
hold quarter, goes to voffset while reset is high, and clips at the OTA's saturated swing. n(t) is white
noise from a seeded generator, with the input-referred density that `.noise` gives at 10 kHz, so the
model's noise is an estimate and says so. Every parameter comes from short block simulations that the
tones and trim benches make themselves at the same corner, or for the same mismatch sample, through the
header and netlist that signoff hands them (`scripts/model_params.py`):

| Parameter | Block run |
|---|---|
| R, one input resistor with its mixer switch | integrator operating point, 10 mV step on one input |
| C at each of the 16 gain codes | integrator, 1 kHz gain with the mixer straight |
| voffset at each of the 32 offset codes | integrator operating point with its 1 GH anchors, the noise bench's probes |
| A0 | OTA alone, 1 Hz gain inside a 1 TH feedback loop |
| saturation | OTA alone, open loop, inputs forced 50 mV apart |
| noise density | integrator `.noise` at 10 kHz, mixer straight |

A mismatch sample draws each device's deviation in netlist order, so the integrator deck places seven
spare buffer cells ahead of the mixer and the integrator, as the channel does, and the script fails if
the channel's order ever changes. In the whole run of Results, the block runs' offset at mid code, carried
through the model's equation to an N = 127 window, predicted the transistors' untrimmed window within 0.14
mV at every corner and in every one of the eight samples (worst sample 6: 5.13 against 4.99 mV). Benches share no results and write no cache: the tones bench runs its block decks beside
its own transient, and the trim bench runs them at 27 C and 1.8 V for the production trim.

The tones bench runs the model on the transistor deck's own recorded input, clock, reset and pins, without
its noise, and prints `model_error_pct`, the rms difference of the four tone windows in % of the
transistors' rms. The trim bench runs the model's tester task (`model/hodra_trim_task.sv`), which searches
the offset code on frozen zero-input windows and then the gain code on 20 mV and zero windows, and hands
both codes to the transistors. The model's own figures are printed under names that begin with `model_`.

The model agrees with the transistors on the two-tone windows within 0.061% at tt, 0.147% at slow and
0.052% at fast (whole run above, extracted core against the model from the same corner's block runs). At
the trimmed codes the model's own trim task put the gain at 27 C and 1.8 V 1.63%, 1.43% and 1.01% above
nominal at tt, slow and fast, where the transistors then measured 1.43%, 1.51% and 1.04%.

`make model-records` runs the long records that CI does not, on the model at each corner. For each corner
it takes the trim codes from the model's task at 27 C and 1.8 V, as the trim bench does, then block runs at
the corner's own supply and temperature, then `scripts/model_records.py`: frozen N = 127 windows at 33 DC
inputs from -80 to +80 mV, and 64 two-tone windows (3.1 and 11.7 kHz, 200 mV each, member 2, N = 63)
against their ideal at the gain measured on the model. The model's noise is on (seed 1). The figures
below come from one run of the target and are the model's.

| Model figure | tt | slow | fast |
|---|---|---|---|
| Trim codes, offset and gain | 15, 6 | 15, 0 | 15, 15 |
| Window at +80 and -80 mV, N = 127 | +0.804, -0.800 V | +0.828, -0.824 V | +0.755, -0.750 V |
| Gain of the DC transfer against 1/200 us | +1.41% | +4.49% | -4.83% |
| Worst deviation from the best straight line | 0.022% of full scale | 0.020% | 0.026% |
| Two-tone error over 64 windows | 0.106% | 0.098% | 0.124% |

Full scale holds at every corner with no clipping, because the OTA saturates at 1.44 V differential at tt.
The deviation from a straight line is the model's estimated noise, because the model holds no nonlinearity
below saturation. The transistors' own nonlinearity is judged by the two-tone row, and a frozen 80 mV
window on the transistors at slow reached 0.798 V within 0.03% of the gain at 20 mV in the review of the
first cut. The gain at slow and fast is the 27 C trim carried to -40 and 125 C, as the trim row shows.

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
freeze into its register at the fast corner. The flow takes about 6 minutes on 2 cores. The planted logic
fault (`tests/faults/first_tap_mirrored.patch`) gives 133 failures. Neither KLayout's nor Magic's DRC,
nor LVS, was run on the sequencer's GDS, because it is a flow result that the macro's own layout does not
yet hold.

## Drawn cells

The mixer, the OTA, the CMFB switches and the reset switches are drawn by the Magic scripts under
`layout/`, one a cell, from the PDK's device generators. `make layout` writes their GDS into
`build/layout/`, and `make layout-png` redraws the pictures below from it. The input pair is a 4 by 10
array of fingers in ABBA and BAAB rows with a dummy at each row end, in an n-well of its own tied to the
tail. The folding sinks share one row whose stripes give both sides one centroid, the PMOS sources are
interdigitated, and the switch cells mirror their p and n halves about the differential axis. Every
resistor and capacitor stays a schematic PDK device in `hodra_integrator` with its estimated wire loads.

The channel's benches simulate each drawn cell from its capacitance-only extraction. Each cell also has
a configuration of its own in `signoff/` with DRC (KLayout and Magic), LVS (netgen) and one row on the
extracted cell. The figures below come from one `signoff run` of each configuration.

| Cell | Area | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| hodra_ota | 36301 um2 | differential DC gain | at least 70 dB | 75.5 dB | 75.1 dB | 73.9 dB |
| hodra_mixer | 233 um2 | worst gate on-resistance, 0.5 to 0.9 V | at most 20 kOhm | 2.63 kOhm | 16.5 kOhm | 1.41 kOhm |
| hodra_reset | 161 um2 | gate on-resistance at 0.8 V, -40 and 125 C | at most 7 kOhm | 0.56 kOhm | 2.82 kOhm | 0.34 kOhm |
| hodra_cmfb | 663 um2 | worst switch on-resistance | at most 1000 kOhm | 20.0 kOhm | 83.3 kOhm | 7.98 kOhm |

The mixer's bound keeps its gates under 0.5% of the 4 MOhm input resistance, and the reset bound comes
from settling 75 pF within 1 mV in the 3.9 us reset quarter after an overload. The OTA's planted layout
fault (`tests/faults/pair_well_untied.patch`, the vias from the tail to the pair's well left out) fails
LVS.

| hodra_ota | hodra_mixer | hodra_reset | hodra_cmfb |
|---|---|---|---|
| ![OTA](doc/layout_hodra_ota.png) | ![mixer](doc/layout_hodra_mixer.png) | ![reset](doc/layout_hodra_reset.png) | ![CMFB](doc/layout_hodra_cmfb.png) |

## Crossed corners

The locked corners pair slow transistors with cold, low supply and high resistors and capacitors, and
fast transistors with the opposite. `make crossed-corners` runs each block's shortest bench at the
crossings that the specification's ranges allow, outside CI, and writes its table to
`build/crossed/table.md`. Its configurations in `crossed/` add two corners to the project's own (slow
transistors with resistors and capacitors low, fast transistors with them high). The figures below come
from one run of the target, with the drawn cells extracted and the bias, DAC and gain bank on the
schematic. The loop margins are the worst of the bench's three states.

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

Every row holds at every crossing. The noise stays within 700 nV/rtHz but exceeds the 600 nV/rtHz stretch
at two crossings, slow and fast transistors with high resistors at 1.62 V and 125 C, because the pair's
gm falls at 125 C while the resistors' own noise and the noise gain rise. The first run of the target
gave no reset figure at any crossing, because the reset bench then read the tail's Vdsat from an OTA
device that the extraction renames. The bench was mended, and every figure above comes from a second whole run. The
tail headroom is the project's own stretch row in `crossed/hodra.toml`. The long channel transients
(tones, trim, power, start-up) are not run at the crossings.

## Tools

The project needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Verilator 5 (5.046 is
installed here) for the model, OpenROAD with ORFS under `$FLOW_HOME` and Yosys for the sequencer's flow,
Magic, Netgen and KLayout for the drawn cells, Python 3 with its venv module, GNU make, the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification against
the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Commands

Run the main job, two-tone windows of the whole channel at tt, with

    make demo

and the tests of the measurement scripts, the model and the sequencer (its full bench and reset test)
with

    make test

Both commands first build a virtual environment in `build/venv` and install NumPy, pytest, Matplotlib and KLayout
into it from `requirements.txt`, so they need nothing but `python3 -m venv` and access to PyPI. The
environment is built again when `requirements.txt` changes. The benches' scripts run as `python3`, so
the demo puts `build/venv/bin` first in `PATH`.

The demo runs `signoff sim signoff/hodra.toml tones --corner tt` into `build/demo/signoff` and prints a
progress line every minute while the transient and the block runs go on. It stops with an error if the
simulation has not ended after 45 minutes or if `signoff sim` fails. When the simulation ends, the demo
prints the output of `signoff sim`, runs the bench's own script on the window record, and prints a table
of the tone windows, the two-tone error and the model's windows beside the transistors'. The plot of the
windows against their ideal goes to `build/demo/windows.png`.

| Column | Meaning |
|---|---|
| Measured | window output at the falling edge of sample |
| Ideal | measured gain times the chip-weighted integral of the input over the window |
| Error | measured, less the zero-input running window, less the ideal |
| Model | the model's window on the same input, from the bench's block runs |

You can rebuild the table and plot from an earlier record without a simulation (the model's column then
stays out):

    build/venv/bin/python3 scripts/demo.py --record build/demo/signoff/spec/tones/tt/waves.txt

Other targets:

| Target | What it does |
|---|---|
| `make all` | the sequencer's co-simulation image, the four drawn cells' GDS and the model's two Verilator binaries |
| `make layout`, `make layout-png` | the drawn cells into `build/layout/`, and their pictures in `doc/` |
| `make model`, `make model-test` | the model's binaries, and a trim of a synthetic parameter file |
| `make model-records` | the long model records at tt, slow and fast, outside CI (below) |
| `make flow` | the sequencer through ORFS into `build/flow/`, with its figures |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make datasheet` | the datasheet's plots and its table of rows, from the last whole run in `build/signoff/hodra/` |
| `make crossed-corners` | the crossed-corner table described below, outside CI |

`.ci/run` installs what it uses, builds everything from source, runs `make test`, prints `signoff/pending`
and runs `signoff run` on each configuration in `signoff/`. It passes on SIGNOFF PASS or OPEN only.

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

## Simulation time

The figures below are CPU time on one thread. Steps a chip are the transient's time points over the chips
simulated.

| Run | Steps a chip | CPU time | Aim |
|---|---|---|---|
| One 127-chip window at tt, first cut on the schematic, trtol cut to 1 (power bench) | 238 | 115 s | 60 s |
| Same, four cells extracted, `xtrtol` 7 (`signoff sim signoff/hodra.toml power --corner tt`) | 192 | 170 s | 60 s |
| Trim run at a corner, codes searched on the transistors (earlier whole run) | | 47 to 49 min | |
| Trim run at tt, codes from the model, alone on the machine (`signoff sim ... trim --corner tt`) | | 30.2 min, 14 min wall | |
| Trim run at a corner, codes from the model (whole run below) | | 41 to 42 min | |
| Trim run of a mismatch sample (whole run below) | | 24 to 28 min | |
| Block runs for the model, one set (tones and trim benches) | | 0.7 to 1.5 min | |
| Whole `signoff run signoff/hodra.toml` on 8 cores, sharing them with other runs (earlier) | | 414 min (63.7 min wall) | 200 min |
| Whole `signoff run signoff/hodra.toml` on 8 cores (run above) | | 59 min wall | 200 min |
| Whole `.ci/run` in a clean clone on 8 cores, every configuration, build and tests included | | 452 min (69 min wall) | |

With its codes from the model, the trim bench no longer simulates the offset search, its check and the
gain search on the transistors. It measures the untrimmed window and the five points, in three
transients side by side, after about a minute of block runs. A corner's run took 41 to 42 CPU-minutes in
the whole run, against 47 to 49 before, and 30 when it ran alone. In the whole run the eleven trim runs
each start three ngspice processes on 8 cores, and the CPU time of a run grows by about a third under that
load. A mismatch sample's run did not fall,
because it never searched the gain and its offset search was short. The clean-clone CI run shared the
machine with one run of `make model-records` and gave the same figures as the run in Results. Its
signoff run of `signoff/hodra.toml` took 62 minutes for the rows and 2.6 for the planted faults.

Counted on a 520 us slice of the power deck at tt on the schematic, each clock edge (eight a chip) costs
16 to 17 steps, four on its 5 ns ramp and twelve to grow back, because ngspice starts at a tenth of the
step after a breakpoint and at most doubles it each step. These edges alone cost about 130 steps a chip.
A half tick in which a sequencer output switches costs 40 to 46 steps, because ngspice cuts trtol from 7
to 1 in any circuit that holds XSPICE devices and then resolves each PDK buffer edge in steps of 2 to 30
ps. With about five such events a chip they cost about 110 steps. The channel's benches therefore set
`xtrtol` back to 7 (in `signoff/hodra.toml` and the trim bench's own decks), which took the two-tone deck
at tt from 236 to 182 steps a chip while its four window errors moved by under 6 uV against a run with a
0.2 us step cap.

The extracted cells did not give that time back. The OTA's extraction holds 76 devices where its
schematic had 30 (every finger and dummy of the pair is a device), and the offset DAC's units are 31
instances, so each step costs nearly twice the CPU it did. The aims of 60 s a window and 200 CPU-minutes
for the whole run are still missed and stand in `signoff/pending`. On a 2-core machine the whole run
would take over 3 hours, beyond CI's 2 hours.

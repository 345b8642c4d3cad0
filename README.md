# Hodra

Hodra is a compressive-sampling channel for machine monitoring, delivered as a SKY130 hard macro. In this
random-demodulator path a passive mixer multiplies the vibration sensor's differential signal by a Gold
sequence at a 64 kHz chip rate, and an active-RC integrator sums the product over one sequence period of
63 or 127 chips, which captures the few bearing and gear tones of a 32 kHz band at one sample per window.
The channel runs from 1.62 to 1.98 V and from -40 to 125 C, with offset and gain trimmed in production.
The mixer is straight, crossed or open, so its four switches also disconnect the signal while the
integrator holds and resets, and one integrator serves windows back to back with half a chip's gap.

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

Every figure below comes from one whole `signoff run signoff/hodra.toml` of this release in `.ci/run`,
pinned to two cores of an 8-core AMD EPYC (Simulation time), with the sequencer co-simulated in Verilator.
The mixer, OTA, CMFB and reset switches, input resistors and capacitors are simulated from their
capacitance-only extraction, and the bias, offset DAC and gain bank from the schematic with junction areas
and estimated wire loads, so the tool calls the figures schematic (Drawn cells says why). Corners are tt
(1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C,
resistors and capacitors low). Trim rows show the worst of five points (1.8 V at 27 C, 1.62 and 1.98 V at
-40 and 125 C), and mismatch rows hold over eight fixed-seed samples at tt. `doc/datasheet.md` gives each
row's least, typical and greatest value, and `signoff/pending` every open item.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Supply power, N = 127 | at most 60 uW | 52.5 uW | | | power |
| Same, with the routed sequencer's 0.78 uW added | at most 60 uW | 53.3 uW | | | power, flow |
| Input noise at 10 kHz (.noise estimate), at each corner's own supply and temperature; the 600 nV/rtHz stretch row is missed at 1.62 V and 125 C (Crossed corners) | at most 700 nV/rtHz | 493 | 448 | 570 | noise |
| Two-tone error, N = 63, four windows | at most 3% | 0.149% | 0.154% | 0.159% | tones |
| Model against transistors, two-tone windows | at most 4% | 0.114% | 0.114% | 0.115% | tones |
| Differential loop phase margin | at least 60 deg | 77.4 | 79.6 | 75.5 | loop |
| Common-mode loop phase margin | at least 60 deg | 91.8 | 90.6 | 93.5 | loop |
| Reset settling, slow at -40 and 125 C | at most 1 mV | | 0.0001 mV | | reset |
| Start-up to a valid first window | at most 1000 us | 171 us | 76 us | 279 us | startup |
| Zero-input window output after trim, N = 127, five points | at most 15 mV | 2.27 mV | 2.26 mV | 2.26 mV | trim |
| Same, eight mismatch samples at tt | at most 15 mV | 3.89 mV worst | | | trim |
| Zero-input window output before trim, eight samples | reported | 14.7 mV (3 sigma) | | | trim, block runs |
| Window gain error after trim, five points | within +-6% | -3.57 to +5.42% | -4.22 to +4.72% | -4.67 to +4.22% | trim |
| Sequencer bench failures, members checked | 0, at least 194 | 0, 194 | | | sequencer (RTL) |
| Unknown outputs after reset | 0 | 0 | | | sequencer_reset (RTL) |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 1170 ns, 0.244 ns | | | flow |
| Routing and antenna violations | 0 | 0 | | | flow |

Findings are cited as entries of the review table in `doc/design_review.rst` (C4, for example), and
failure notes as those of `doc/failures.md`. Supply power counts the analog cells, PDK buffer cells and 1
uA reference over one window, with the sequencer as RTL. The flow gives the sequencer's power (finding C4)
from the tt Liberty at 25 C and 0.01 transitions a clock on every input but the clock, which overstates
the mode pins, and about half of it is the clock tree. The noise is a `.noise` estimate with the mixer
static, as ngspice has no periodic noise analysis. The input resistors give 54% of the output noise power
at tt (51% at fast), the extracted OTA 45% (49%) and the offset DAC under 1%. Loop margins are the worst
of three states (integrating at gain codes 0 and 15, reset at code 15), with the CMFB in its sensing
phase. The OTA's tail keeps 163 mV of headroom at slow and -40 C (at least 50 mV, findings D1, P2 and R7).
Each reset collapses the differential output within 0.2 us while the common mode dips by 22.6 mV at tt
(20.3 and 21.9 mV at slow and fast), and the first window matches the third within 0.03 mV at every
corner. Every chip edge comes within 2.1 ns of its clock tick (finding K1).

The transistors put the gain at the model's trim codes (Real-number model) 2.39%, 1.71% and 1.22% above
nominal at 1.8 V and 27 C (tt, slow, fast), where the model's task gave 2.59%, 1.78% and 1.17%, with gain
codes 6, 1 and 14 (Drawn cells gives the bank's margins). The offset DAC's step at the N = 127 output is
4.21 to 4.65 mV over corners and samples, and its codes reach at least +-65.2 mV about mid code (sample
2), 13 times the untrimmed sigma of 4.9 mV. The untrimmed windows, from the block runs, ranged from -14.1
to +2.0 mV. The gain stretch row (+-3%) is missed at every corner, because the input resistors'
temperature coefficient alone moves the gain from -5.8% to +2.9% about 27 C (finding R3). The planted
faults fail their rows: a tail mirror ten times too high (281 uW), input resistor strips at twice their
length in the cell's schematic and layout (722 to 775 nV/rtHz), the degree-7 register tapped from the wrong
end (`tests/faults/first_tap_mirrored.patch`, 133 failures) and the OTA's pair well left untied
(`tests/faults/pair_well_untied.patch`, LVS in `signoff/ota.toml`).

## Getting started

You need ngspice 45 with XSPICE and its d_cosim code model, Verilator 5 and a C++ compiler, Icarus
Verilog, Magic, Netgen, KLayout, OpenROAD with ORFS under `$FLOW_HOME`, Yosys, the SKY130 PDK under
`$PDK_ROOT`, GNU make, Python 3.11 or later (for tomllib) with its venv module and access to PyPI, and
`signoff`, the project's sign-off command, a separate tool installed at `/opt/signoff` and on the PATH. It
judges every row of the specification, and only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`. `make rtl` compiles the sequencer and
its wrapper into `build/rtl/hodra_sequencer_cosim.so` with ngspice's `vlnggen` script, for Verilator to
co-simulate, and Icarus Verilog runs the sequencer's own bench and reset test. If `PDK_ROOT` is unset,
`make` and every script that needs the PDK stop with one line that says what it must hold.

`make demo` runs the main job, two-tone windows of the whole channel at tt with the model beside the
transistors, and `make test` the tests of the measurement scripts, the model and the sequencer's bench and
reset test. Both first build a virtual environment in `build/venv` with NumPy, pytest, Matplotlib and
KLayout's Python module from `requirements.txt`, the co-simulation library, the GDS and the model.

    make demo
    make test

In a fresh clone with an empty HOME, in this order, `make test` took 5.0 minutes of wall time (5.1
CPU-minutes), and then `make demo` 9.6 minutes (9.6 CPU-minutes), pinned to two cores of an 8-core Xeon
at 2.0 GHz while a CI run kept two other cores busy.

While `make demo` runs `signoff sim signoff/hodra.toml tones --corner tt`, it prints the minutes elapsed
every minute and stops the simulation if it has not ended after 45 minutes. It then prints the rows that
`signoff` judged and one table of the tone windows and the two-tone error, plotted against their ideal in
`build/demo/windows.png`. Windows are numbered as the record captures them: windows 1 and 2 hold the
sequence frozen for the gain, window 3 has zero input, and windows 4 to 7 carry the two tones. The model
runs on the same input without its noise.

| Column | Meaning |
|---|---|
| Measured less zero | window output at the falling edge of sample, less the zero-input running window |
| Ideal | measured gain times the chip-weighted integral of the input over the window |
| Error | measured less zero, less the ideal |
| Model less measured | the model's window on the same input, from the bench's block runs, less the measured window |

Each run simulates into `build/demo/run`, and only a run that has given its table and plot replaces the
last record (`build/demo/signoff`), its log (`build/demo/signoff.log`) and the plot. A failed or
interrupted run leaves them as they were and keeps its own output in `build/demo/run`. `signoff`'s full
output, with its note on which cells ran from their schematics, stays in the log. You can rebuild the
table and plot from the last record without a simulation (without the model's column):

    build/venv/bin/python3 scripts/demo.py --record build/demo/signoff/spec/tones/tt/waves.txt

`signoff sim signoff/hodra.toml BENCH --corner CORNER` repeats one bench at one corner. `.ci/run` installs
make, patch, g++, python3 and python3-venv from Debian and the packages of `requirements.txt`, checks the
EDA tools above, builds everything, runs `make test`, prints `signoff/pending` and runs `signoff run` on
each configuration in `signoff/`. It passes on SIGNOFF PASS or OPEN only.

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
output at the falling edge of sample, half a tick into the hold quarter. No strobe comes while rst_n is
low or in the first hold quarter after it, so every strobe reports exactly one completed window. long,
member and freeze are registered at chip 0, quarter 0. Chip bit 0 is +1 (straight) and bit 1 is -1
(crossed). phi_a and phi_b never overlap and repeat every chip.

| Interval | straight, cross | reset | sample | precharge |
|---|---|---|---|---|
| rst_n low | open | 1 | 0 | 1 |
| chip 0, quarter 0 | open | 0 | 1 for the first half tick | 0 |
| chip 0, quarter 1 | open | 1 | 0 | 0 |
| chip 0, quarters 2 and 3, chips 1 to N - 1 | chip value | 0 | 0 | 0 |

The testbenches take the clock from `benches/clock.spice`, a 256 kHz pulse of the supply with 5 ns ramps
through 1 kOhm, whose edges cross half the supply 2.5 ns after each tick and half tick. The trim bench
reads its period and phase from that file, and the power, reset and start-up benches check that each
window is captured where the schedule puts it, so a lost clock edge fails them.

## Real-number model

The model (`model/`, SystemVerilog in Verilator) drives the same `rtl/hodra_sequencer.sv` and integrates

    d vout/dt = (p(t) vin(t) + voffset(code) + n(t)) / (R C(code)) - vout / (A(vout) R C(code))

while the mixer is straight (p = +1) or crossed (p = -1), holds while it is open, goes to voffset in reset
and clips at the OTA's saturated swing. 1/A is interpolated between the gain at rest and eight held levels
from -0.8 to +0.8 V differential, and n(t) is seeded white noise at the `.noise` density at 10 kHz, an
estimate. The tones and trim benches make every parameter in block runs of their own
(`scripts/model_params.py`), with no cache. A mismatch sample draws deviations in netlist order, so the
integrator deck places seven spare buffer cells first, as the channel does, and the script fails otherwise.

| Parameter | Block run |
|---|---|
| R, one input resistor with its mixer switch | integrator operating point, 10 mV step on one input |
| C at each of the 16 gain codes | integrator, 1 kHz gain with the mixer straight |
| voffset at each of the 32 offset codes | integrator operating point with its 1 GH anchors, the noise bench's probes |
| A at rest | OTA alone, 1 Hz gain inside a 1 TH feedback loop |
| A at +-0.2, 0.4, 0.6 and 0.8 V | OTA alone, output difference held through 1 TH returns, output over input error |
| saturation | OTA alone, open loop, inputs forced 50 mV apart |
| noise density | integrator `.noise` at 10 kHz, mixer straight |

At 27 C and 1.8 V the trim bench runs the model's tester task (`model/hodra_trim_task.sv`), which searches
the offset code on frozen zero-input windows and then the gain code on 20 mV and zero windows for the
transistors. The untrimmed N = 127 window comes from the block runs (offset code 16), not from a
simulation. The tones bench runs the model without noise on the transistor deck's recorded input and pins,
and prints `model_error_pct`, the rms difference of the four tone windows in % of the transistors' rms.

One run of `make model-records`, outside CI and before the passives were drawn, gave the table below, from
frozen N = 127 windows at 33 DC inputs from -80 to +80 mV and 64 two-tone windows (3.1 and 11.7 kHz, 200
mV each, member 2, N = 63) with the model's noise (seed 1), trimmed at 27 C and 1.8 V, at each corner's
own point and at 1.62 V and 125 C. At 1.62 V and 125 C the windows at +-80 mV reach only 0.75 to 0.76 V
because the 27 C trim leaves the gain 4.4 to 4.9% low (finding R3).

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

## Sequencer

`tests/rtl/hodra_sequencer_tb.sv` checks every member of both families (65 of degree 6, 129 of degree 7)
against its own reference registers: period, cross-correlation of every pair at every shift, balance,
strobes, every code above N + 1, freeze, and pin changes at random clocks (finding R11).
`tests/rtl/hodra_sequencer_reset_tb.sv` starts every pin and the clock at x or z, releases reset with the
clock running and stopped, and counts unknown outputs. `flow/run.sh` runs the stock ORFS flow on sky130hd
at the 3906.25 ns clock, with CORNERS = slow fast, a 5% derate in `flow/constraint.sdc` and a 0.1 ns hold
margin, on the ss Liberty at 1.60 V and -40 C and the ff at 1.95 V and 100 C (the PDK has none at 1.62 V,
1.98 V or 125 C), and `scripts/flow_report.py` reads its reports. The worst setup path is the release of
rst_n at the falling-edge registers, and the worst hold path freeze into its register at fast. Neither
DRC nor LVS was run on the sequencer's GDS, because the macro's own layout does not yet hold it.

| Figure | Value | Source |
|---|---|---|
| Logic power at tt and 256 kHz | 0.78 uW | flow, routed netlist with its parasitics |
| Cells, area | 506 logic cells, 4150 um2 of cells in 9196 um2 of core | flow |

## Drawn cells

Magic scripts under `layout/` draw each of the integrator's cells from the PDK's device generators (the
input pair as a 4 by 10 array, the DAC's sources and the capacitor units in common-centroid arrays). Each
cell's `signoff/` configuration holds DRC (KLayout and Magic), LVS (netgen) and rows on the extracted cell,
which the table gives from the two-core CI run (Results).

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
| hodra_gain_bank | 1550 um2 | worst join gate on-resistance, 0.7 to 0.9 V | at most 138 kOhm | 6.70 kOhm | 66.0 kOhm | 3.22 kOhm |
| hodra_bias | 21588 um2 | worst mirrored current against its ideal | at most 10% | 3.57% | 4.60% | 5.38% |
| hodra_input_resistors | 8188 um2 | worse leg's resistance against the schematic's | at most 0.5% | 0.000% | 0.000% | 0.000% |
| | | positive leg against negative leg | at most 0.1% | 0.000% | 0.000% | 0.000% |
| | | one leg's noise at 1 kHz over sqrt(4kTR) | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 |
| hodra_feedback_caps | 199921 um2 | worst bank step against 1:2:4:8, clear bits parked | at most 0.5% | 0.089% | 0.079% | 0.100% |
| | | Cf and the bank's full scale against the schematic | at most 1% | 0.114% | 0.101% | 0.129% |
| | | Cfp against Cfn | at most 0.2% | 0.0002% | 0.0002% | 0.0003% |
| | | Cf and bank bit 0 (no limit) | | 37.84, 1.803 pF | 42.46, 2.022 pF | 33.47, 1.594 pF |

The mixer's bound keeps its gates under 0.5% of the 4 MOhm input resistance, and the reset bound settles
75 pF within 1 mV in the 3.9 us reset quarter after an overload. A full-scale window falls short by up to
(1 + T/2RC)/A, with A the secant gain, so 68 dB at the lowest trimmed R C of 189.7 us keeps it within 0.25%
(the swing bench gives 0.14 to 0.15% at -40 C and 0.15 to 0.18% at 125 C). The incremental gain at full
scale (66 dB) is missed at 125 C, where the cascodes keep only 3.1 to 3.3 kT/q of Vds (NMOS, low output)
and 4.2 to 4.5 kT/q (PMOS, high output), short of the 5 kT/q a weak-inversion cascode needs. Those points
stand in `signoff/pending` after one attempt. Gain boosting would cost 4.5 to 6.3 uW of the 6.7 uW left
under 60 uW without reducing the window's error, so it is not added (findings H1 and H2). The bank's bound
settles each trim capacitor to 0.1% within the 1.95 us before the read.

The bias, offset DAC and gain bank stay schematic in the channel. With the DAC and bank extracted, one
127-chip window at tt (power deck) took 126 s of CPU against 110 s side by side, because the DAC's
extraction holds 29 dummy units, and with the bias too 73% more, which would take a two-core CI run beyond
its 120 minutes (`doc/history.md`). The three are signed off on their own extraction, which moved power by
under 0.01 uW.

The input resistors and capacitors add only passive devices, and the channel simulates their extraction,
because one window's CPU stayed within 5% of the schematic's: 827 against 806 s (2.6% more) over thirteen
rounds side by side on the EPYC, one pair at a time, and 563 against 536 s over eight run four pairs at
once, with rounds ranging from 13% less to 34% more. Cf is 21 and the bank's bits 1, 2, 4 and 8 units of
one 29.85 um square, so the kit's perimeter term scales with the area at every corner (finding D4). The
corners land at codes 1.05, 6.24 and 13.91 (slow, tt, fast), about one code inside each end, and a part
landing half-way near code 1 keeps up to 2.27% of gain from the aim (finding Q1). Each unit's top-plate
contact is a 2 um landing, because Magic counts a full one as about 80 fF more (failure notes).

| hodra_ota | hodra_mixer | hodra_reset | hodra_cmfb | hodra_offset_dac | hodra_gain_bank | hodra_bias | hodra_input_resistors (lower end) | hodra_feedback_caps |
|---|---|---|---|---|---|---|---|---|
| ![OTA](doc/layout_hodra_ota.png) | ![mixer](doc/layout_hodra_mixer.png) | ![reset](doc/layout_hodra_reset.png) | ![CMFB](doc/layout_hodra_cmfb.png) | ![DAC](doc/layout_hodra_offset_dac.png) | ![bank](doc/layout_hodra_gain_bank.png) | ![bias](doc/layout_hodra_bias.png) | ![resistors](doc/layout_hodra_input_resistors.png) | ![capacitors](doc/layout_hodra_feedback_caps.png) |

## Crossed corners

`make crossed-corners` runs each block's shortest bench, outside CI, at the crossings of the locked
corners that the specification allows, adding the two corners of `crossed/` (slow transistors with
resistors and capacitors low, fast with them high), and writes `build/crossed/table.md`. The table is from
one run on the present OTA (finding X1), with the OTA and switches extracted, before the passives were
drawn and before the event clock. Loop margins are the worst of three states.

| Row | Limit | ss, RC high, 1.62 V, 125 C | ff, RC low, 1.62 V, 125 C | ss, RC low, 1.62 V, -40 C | ss, RC low, 1.62 V, 125 C | ff, RC high, 1.62 V, 125 C | ff, RC high, 1.98 V, -40 C |
|---|---|---|---|---|---|---|---|
| Input noise at 10 kHz (nV/rtHz) | at most 700 | 622 | 566 | 392 | 558 | 654 | 454 |
| Differential loop margin (deg) | at least 60 | 71.1 | 69.1 | 73.8 | 69.9 | 70.2 | 73.0 |
| Common-mode loop margin (deg) | at least 60 | 90.0 | 93.1 | 92.9 | 93.4 | 89.8 | 89.2 |
| Reset settling (mV) | at most 1 | 0.0002 | 0.0008 | 0.005 | 0.003 | 0.0002 | 0.002 |
| Tail headroom in reset (mV) | at least 50 | 460 | 699 | 324 | 672 | 624 | 680 |
| OTA DC gain (dB) | at least 70 | 74.4 | 73.5 | 73.4 | 74.4 | 73.5 | 73.6 |
| Mixer gate on-resistance (kOhm) | at most 20 | 7.20 | 3.40 | 16.5 | 7.20 | 3.40 | 1.02 |
| Reset gate on-resistance (kOhm) | at most 7 | 1.48 | 0.76 | 2.82 | 1.48 | 0.76 | 0.22 |
| CMFB switch on-resistance (kOhm) | at most 1000 | 37.1 | 17.8 | 83.3 | 37.1 | 17.8 | 7.84 |

Every row holds at every crossing. The noise exceeds the 600 nV/rtHz stretch at 1.62 V and 125 C with
high resistors (622 at ss and 654 at ff). The long transients are not run at the crossings. The run took
32.6 minutes and 57.1 CPU-minutes, two simulations at a time, on the busy Xeon.

## Other targets

| Target | What it does |
|---|---|
| `make all` | the sequencer's co-simulation library, the drawn cells' GDS and the model's two Verilator binaries |
| `make layout`, `make layout-png` | the drawn cells into `build/layout/`, and their pictures in `doc/` |
| `make model`, `make model-test` | the model's binaries, and a trim of a synthetic parameter file |
| `make model-records` | the long model records at tt, slow and fast, outside CI |
| `make flow` | the sequencer through ORFS into `build/flow/`, with its figures |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make datasheet` | the datasheet's plots and its table of rows, from the last whole run in `build/signoff/hodra/` |
| `make crossed-corners` | the crossed-corner table, outside CI |
| `make startup-cases` | the start-up bench at tt on patched copies of the recorded variants, on the schematic, outside CI |

## Simulation time

The sequencer takes its clock as an event in Verilator, and the channel's decks integrate with Gear at a
0.5 us step cap (K1, P6). Each strobe edge still costs about 27 time points (`run_time` in
`signoff/pending`, and the count by kind of half tick in `doc/history.md`). Windows ran side by side on an
8-core Xeon at 2.0 GHz, one core each, and whole runs alone on it and on an 8-core AMD EPYC (exit 0).

| Run | Steps a chip | CPU time |
|---|---|---|
| One 127-chip window at tt (`make window-time`), pulse clock, Icarus, trapezoidal, 1 us cap | 192 | 248.6 s |
| Same, event clock, Verilator, Gear, 0.5 us cap (aim: a third less) | 142 | 207.7 s, 16% less |
| Event clock at 1 us, not kept (start-up and tones off their 50 ns reference), ngspice alone | 130 | 148.7 s against 192.2 s |
| Whole `.ci/run`, clean clone, empty HOME, EPYC, pinned to two cores (`taskset -c 0,1`), pulse clock, event clock | | 119.9, 104.7 CPU-min; 62.3, 54.6 min wall |
| Same, this release with the passives drawn and extracted (Results); then on 8 cores | | 127.2, 129.6 CPU-min; 66.8, 22.5 min wall |

Two cores took 22% more CPU than for the last release, 8 cores about the same (129.6 against 123.9 and
129.7 CPU-minutes), and the trim decks as many time points as with the passives on the schematic.

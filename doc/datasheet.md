# Hodra compressive-sampling channel

Hodra is one random-demodulator path for machine monitoring, delivered as a SKY130 hard macro. It
multiplies a vibration sensor's differential signal by a Gold sequence at 64 kHz in a passive mixer and
integrates the product over one sequence period of 63 or 127 chips. A few bearing and gear tones in a
32 kHz band are then captured at one sample per window. The channel runs from 1.62 to 1.98 V and from
-40 to 125 C, takes about 53 uW at 1.8 V and 27 C, and its offset and gain are trimmed in production.

The mixer has three states (straight, crossed and open). The same four switches that modulate the signal
also disconnect it while the integrator holds and resets, so one integrator serves windows back to back
with a fixed gap of half a chip at the start of each. The integrator is a fully differential
folded-cascode OTA with a weak-inversion input pair, two 4 MOhm input resistors, 37.8 pF of fixed feedback
capacitance and a 4-bit bank of binary trim capacitors in 1.8 pF steps on each side, all the capacitors
built of one 29.85 um MIM unit. A switched-capacitor loop holds the output common mode at vcm, and a 5-bit
current DAC into the folding nodes trims the offset.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | sensor signal, 0.7 V common mode, up to 400 mVpp differential per tone |
| outp, outn | output | window output, 0.8 V common mode, +-0.8 V differential full scale, for a 1 pF sampler on each side |
| vcm | input | 0.8 V common-mode reference |
| ibias | input | 1 uA reference current, sunk by an NMOS diode |
| clk | input | 256 kHz clock, four ticks a chip |
| rst_n | input | asynchronous reset, low |
| long | input | 1 selects N = 127, 0 selects N = 63 |
| member[7:0] | input | Gold family member, see the table below |
| freeze | input | holds every integrating chip at +1 (straight) |
| offset_trim[4:0] | input | static offset code, mid code 16 |
| gain_trim[3:0] | input | static gain code, binary in capacitance |
| sample | output | strobe, high for the first half tick of each window's hold quarter |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

A window lasts N chips of four clock ticks. It begins with one quarter chip of hold, in which the mixer is
open and the output keeps the value of the window that just ended, and one quarter chip of reset, in which
the feedback capacitors are shorted. The channel then integrates for the remaining N - 1/2 chips. You
should read the window value at the falling edge of sample, which comes half a tick into the hold quarter.
No strobe comes while rst_n is low or in the first hold quarter after it, so every strobe reports exactly
one complete window.

| Interval | Mixer | reset | sample | precharge |
|---|---|---|---|---|
| rst_n low | open | 1 | 0 | 1 |
| chip 0, quarter 0 | open | 0 | 1 for the first half tick | 0 |
| chip 0, quarter 1 | open | 1 | 0 | 0 |
| chip 0, quarters 2 and 3, chips 1 to N - 1 | chip value | 0 | 0 | 0 |

The window value is g times the integral of the input multiplied by the chip sequence (+1 straight, -1
crossed) over the integrating chips, with g = 1/(200 us) after trim. An 80 mV differential DC input
reaches the 0.8 V full scale at N = 127. The pins long, member and freeze are registered at chip 0,
quarter 0, where both sequence registers are reloaded, so a pin change never splits a window and acts
from the next one. While rst_n is low, the reset switches stay closed, the mixer stays open and the CMFB
control node is precharged to its bias, so the first window after reset is valid.

Each member starts from a register fill of one in its first stage and zeros elsewhere. The families are
those of the preferred pairs x^7 + x^3 + 1 with x^7 + x^3 + x^2 + x + 1 (N = 127) and x^6 + x + 1 with
x^6 + x^5 + x^2 + x + 1 (N = 63).

| member | Sequence |
|---|---|
| 0 | first m-sequence |
| 1 | second m-sequence |
| 2 to N + 1 | first m-sequence XOR the second advanced by member - 2 chips |
| above N + 1 | first m-sequence, as member 0 |

Every pair of members has a periodic cross-correlation of -1, -17 or 15. Chip bit 0 is +1 (straight) and
bit 1 is -1 (crossed).

## Trim procedure

Trim the channel once at 27 C and 1.8 V, with the 256 kHz clock running.

1. Short the input (inp = inn at 0.7 V), set freeze high and long low, and run N = 63 windows. Choose the
   offset code that gives the smallest zero-input window. One code moves the N = 127 window by about 4.4 mV
   (trim bench at tt in the whole run below, transistors).
2. Keep that offset code. At each gain code, take a window at 20 mV differential DC and one at zero
   input, and take the gain from their difference, so that the offset does not enter it. Choose the code
   whose gain lies nearest 1.0145 times 1/(200 us), because the input resistors' temperature coefficient
   moves the gain by +2.9% at -40 C and -5.8% at 125 C from its value at 27 C. The +-6% gain row is shown
   at the tt, slow and fast corners, and a part whose R C lands near half-way between two gain codes can
   leave it at -40 or 125 C (findings R3 and Q1).
3. Store both codes and drive offset_trim and gain_trim with them.

The project runs this procedure as a SystemVerilog tester task on the channel's real-number model
(`model/hodra_trim_task.sv`), whose parameters come from short block simulations of the same corner or
mismatch sample at 27 C and 1.8 V. The codes it picks are then held on the transistors, which are measured
at 1.8 V and 27 C and at 1.62 and 1.98 V with -40 and 125 C.

## Characteristics

The table gives every row of the specification from one whole `signoff run signoff/hodra.toml` (the run
recorded in the README's Results). Transistor figures are simulated with the mixer, OTA, CMFB switches,
reset switches, input resistors and capacitors from their capacitance-only extraction and the bias, offset
DAC and gain bank on the schematic, at tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast (ff, 1.98 V, 125 C, resistors and capacitors low). Each corner column holds the value
nearest the limit at that corner. Min and Max run over these three corners, their points and the samples,
and Typical is the first value at tt: for the trim rows that is the 1.8 V, 27 C point, and for the loop
rows the integrating state at gain code 15. Rows over mismatch samples have no typical value. The
sequencer rows come from its RTL in Icarus, and the flow rows from the routed netlist timed with the slow
and fast Liberty views.

<!-- rows: written by scripts/datasheet_plots.py from the run's spec/values.csv -->
| Row | Limit | tt | slow | fast | Min | Typical | Max | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| supply power, N = 127, transistors | at most 60 | 52.47 |  |  | 52.47 | 52.47 | 52.47 | uW | transistors |
| input noise at 10 kHz, mixer static, .noise estimate, extracted core | at most 700 | 493.4 | 448.2 | 570.4 | 448.2 | 493.4 | 570.4 | nV/rtHz | transistors |
| input noise at 10 kHz, stretch | at most 600 | 493.4 | 448.2 | 570.4 | 448.2 | 493.4 | 570.4 | nV/rtHz | transistors |
| zero-input window output, N = 127, after trim at 27 C | at most 15 | 2.27 | 2.258 | 2.258 | 1.951 | 2.119 | 2.27 | mV | transistors |
| zero-input window output after trim, mismatch samples | at most 15 | 3.889 |  |  | 0.01111 |  | 3.889 | mV | transistors |
| zero-input window output before trim, reported | reported | -19.01 |  |  | -19.01 |  | 10.3 | mV | transistors |
| window gain against 1/200 us, after trim at 27 C | -6 to 6 | 5.418 | 4.724 | -4.666 | -4.666 | 2.389 | 5.418 | % | transistors |
| window gain after trim, stretch | -3 to 3 | 5.418 | 4.724 | -4.666 | -4.666 | 2.389 | 5.418 | % | transistors |
| two tones, N = 63, four windows, rms error against the ideal at tt | at most 3 | 0.1488 |  |  | 0.1488 | 0.1488 | 0.1488 | % | transistors |
| two tones, N = 63, four windows, rms error against the ideal, extracted core | at most 3 | 0.1488 | 0.1544 | 0.1586 | 0.1488 | 0.1488 | 0.1586 | % | transistors |
| model against transistors on the two-tone window vector | at most 4 | 0.1139 | 0.1144 | 0.1149 | 0.1139 | 0.1139 | 0.1149 | % | model and transistors |
| differential loop phase margin, CMFB in its sensing phase, extracted core | at least 60 | 77.4 | 79.64 | 75.5 | 75.5 | 78.19 | 80.47 | deg | transistors |
| common-mode loop phase margin, CMFB in its sensing phase, extracted core | at least 60 | 91.83 | 90.57 | 93.45 | 90.57 | 91.83 | 93.68 | deg | transistors |
| output against its reset level at the end of the reset quarter | at most 1 |  | 0.0001081 |  | 7.69e-05 |  | 0.0001081 | mV | transistors |
| from the start of a 10 us supply ramp until the output common mode stays within 10 mV of vcm, with a valid first window | at most 1000 | 170.5 | 76.32 | 279.3 | 76.32 | 170.5 | 279.3 | us | transistors |
| self-checking bench: periods, three-valued cross-correlation, balance, strobes | at most 0 | 0 |  |  | 0 | 0 | 0 |  | RTL |
| Gold family members checked, 129 of degree 7 and 65 of degree 6 | at least 194 | 194 |  |  | 194 | 194 | 194 |  | RTL |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  |  | 0 | 0 | 0 |  | RTL |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1170 |  |  | 1170 | 1170 | 1170 | ns | routed netlist |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.2442 |  |  | 0.2442 | 0.2442 | 0.2442 | ns | routed netlist |
| routing and antenna violations after the stock flow | at most 0 | 0 |  |  | 0 | 0 | 0 |  | routed netlist |
<!-- end of rows -->

Every binding row is met at the three corners, their points and the samples. Power counts the analog
cells, the buffer cells and the reference, and the routed sequencer adds 0.78 uW at tt and 256 kHz, so the
channel takes 53.3 uW against 60 uW. The noise is an estimate from `.noise` with the mixer static, because
ngspice has no periodic noise analysis, and each corner's noise is taken at that corner's own supply and
temperature only. At 1.62 V and 125 C the 600 nV/rtHz stretch row is missed: 622 nV/rtHz with slow
transistors and 654 with fast ones, both with resistors and capacitors high, where the 700 nV/rtHz row
holds (`make crossed-corners`, one run with the OTA and switches extracted, before the passives were
drawn; README, Crossed corners). The gain after trim spans -4.67 to +5.42% over the corners and points and
misses the +-3% stretch row. The input resistors' temperature coefficient (514 ppm/K and 1.22 ppm/K^2 about
30 C) moves the gain by +2.9% at -40 C and -5.8% at 125 C from its trimmed value, and the capacitors have
none, so no trim at 27 C can keep the gain within +-3% over temperature. The trim therefore aims 1.45%
above nominal to centre the drift. One gain code is 4.5% of gain at code 1 and 2.8% at code 15, and the
corners trim to codes 1, 6 and 14 (slow, tt, fast). Tt lands a quarter of a code from a whole code, which
leaves it 0.9% above the aim and gives the +5.42% at -40 C.

## Mismatch

Eight fixed-seed mismatch samples at tt were trimmed like a corner in the whole run, each with its codes
from the model of that sample, and measured on the transistors with the same cells extracted as above. The
offset after trim stays within 3.89 mV at every one of the five points of every sample. The window before
trim is the sample's offset at mid codes from its block runs, carried through the model's window equation,
which matched the transistors within 0.14 mV where both were run in an earlier release.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Before trim, 27 C, from the block runs (mV) | -4.50 | -7.25 | -5.23 | -3.46 | 1.99 | -0.88 | -1.35 | -14.14 |
| Offset code | 15 | 14 | 15 | 15 | 16 | 16 | 16 | 13 |
| After trim, worst of five points (mV) | 1.34 | 1.33 | 1.93 | 1.55 | 2.18 | 1.30 | 1.54 | 3.89 |

The untrimmed spread is 4.9 mV (one sigma) about a mean of -4.4 mV. One DAC code moves the N = 127 window
by 4.2 to 4.6 mV, and the codes reach at least +-65.2 mV about mid code, 13 sigma of the untrimmed
spread. The residual after trim is about half a step plus the offset's drift over supply and temperature.

## Real-number model

The channel's real-number model is SystemVerilog run in Verilator (`model/`). It drives the same sequencer
RTL and integrates the mixed input on R C(code) with the OTA's finite gain at the output level as a leak,
its input-referred
offset at each DAC code, its saturated swing, the hold and reset gaps, and noise drawn from a seeded
generator whose density is the `.noise` estimate. Its parameters come from block simulations of the same
corner or mismatch sample. The model agrees with the transistors on the two-tone windows within 0.11% at
every corner (limit 4%).

Long records on the model (`make model-records`, one run before the passives were drawn, noise on):

| Model figure | tt | slow | fast |
|---|---|---|---|
| Window at +80 and -80 mV, N = 127 | +0.804, -0.799 V | +0.828, -0.824 V | +0.755, -0.750 V |
| Same with the blocks at 1.62 V and 125 C | +0.757, -0.753 V | +0.758, -0.753 V | +0.754, -0.750 V |
| Worst deviation from the best straight line | 0.023% of full scale | 0.020% | 0.027% |
| Same with the blocks at 1.62 V and 125 C | 0.029% | 0.030% | 0.029% |
| Two-tone error over 64 windows | 0.110% | 0.104% | 0.124% |

Below its 1.44 V saturation the model's only nonlinearity is the OTA's gain falling toward full scale,
which its block run measures at eight output levels as the secant gain (output over input error). At
1.62 V and 125 C, where that gain falls to 68.5 to 70.1 dB at full scale, the deviation from a straight line
rises from about 0.02% to 0.03% of full scale, and the rest is the model's estimated noise. The
transistors' nonlinearity is judged by the two-tone row.

## Sequencer logic

The sequencer's self-checking bench checks every member of both families against reference registers of
its own (period, three-valued cross-correlation of every pair, balance, strobes, pin changes within a
window) and found 0 failures over 194 members in the whole run. Its reset test found no unknown output after reset. The
stock ORFS flow on sky130hd at a 3906.25 ns clock, timed at the slow and fast corners with a 5% derate,
gives 1170 ns of setup slack and 0.244 ns of hold slack with no routing or antenna violation, in 506 cells
and 4150 um2 of cell area.

## Plots

Each plot is written by `scripts/datasheet_plots.py` (`make datasheet`) from the whole run above. The
transistor curves are simulated with the mixer, OTA, CMFB and reset switches, input resistors and
capacitors extracted and the bias, DAC and gain bank on the schematic, and the model's points are the
model's.

![Two-tone windows at each corner: transistors, model and ideal](datasheet_tones.png)

![Input noise against frequency, .noise estimate with the mixer static](datasheet_noise.png)

![Gain error after trim at 27 C against temperature, at each corner and supply](datasheet_gain.png)

![Offset before trim and worst after trim over the mismatch samples](datasheet_offset.png)

![Differential and common-mode loop gains, integrating at gain code 15](datasheet_loops.png)

The drawn cells, from their Magic scripts:

| hodra_ota | hodra_mixer | hodra_reset | hodra_cmfb |
|---|---|---|---|
| ![OTA](layout_hodra_ota.png) | ![mixer](layout_hodra_mixer.png) | ![reset](layout_hodra_reset.png) | ![CMFB](layout_hodra_cmfb.png) |

| hodra_offset_dac | hodra_gain_bank | hodra_bias |
|---|---|---|
| ![DAC](layout_hodra_offset_dac.png) | ![bank](layout_hodra_gain_bank.png) | ![bias](layout_hodra_bias.png) |

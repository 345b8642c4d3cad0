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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads,
no layout yet), from one whole `signoff run signoff/hodra.toml`, and from the bench named in the table.
`signoff sim signoff/hodra.toml BENCH --corner CORNER` repeats one bench at one corner. Corners are tt
(1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C,
resistors and capacitors low). The trim rows hold over the five points 1.8 V at 27 C and 1.62 and 1.98 V
at -40 and 125 C, and show the worst. The rows that the specification holds on the extracted core are met
on the schematic only, and every open item is listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Supply power, N = 127 | at most 60 uW | 51.0 uW | | | power |
| Input noise at 10 kHz (.noise estimate) | at most 700 nV/rtHz | 492 | 441 | 560 | noise |
| Two-tone error, N = 63, four windows | at most 3% | 0.14% | 0.13% | 0.14% | tones |
| Differential loop phase margin | at least 60 deg | 76.7 | 81.2 | 72.4 | loop |
| Common-mode loop phase margin | at least 60 deg | 84.6 | 84.0 | 85.5 | loop |
| Reset settling, slow at -40 and 125 C | at most 1 mV | | below 0.001 mV | | reset |
| Start-up to a valid first window | at most 1000 us | 76 us | 45 us | 232 us | startup |
| Zero-input window output after trim, N = 127, five points | at most 15 mV | 1.13 mV | 1.16 mV | 1.17 mV | trim |
| Same, eight mismatch samples at tt | at most 15 mV | 4.15 mV worst | | | trim |
| Zero-input window output before trim, eight samples | reported | 35.9 mV (3 sigma) | | | trim |
| Window gain error after trim, five points | within +-6% | -6.10% (missed) | +5.89% | +5.05% | trim |

Supply power counts the analog cells, the kit buffer cells and the 1 uA reference, over one window with
the sequence running. The sequencer's own gates run as RTL in the co-simulation and are not counted.
The noise figure is an estimate from `.noise` with the mixer static, because ngspice has no periodic
noise analysis and its devices are silent in a transient. The two loop margins are the worst of three
states: integrating at gain codes 0 and 15, and in reset at code 15, with the CMFB held in its sensing phase.

## Tools

The project needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Python 3 with its
venv module, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
every row of the specification against the benches. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Commands

Run the main job, two-tone windows of the whole channel at tt, with

    make demo

and the tests of the measurement scripts and the sequencer with

    make test

Both commands first build a virtual environment in `build/venv` and install NumPy, pytest and Matplotlib
into it from `requirements.txt`, so they need nothing but `python3 -m venv` and access to PyPI. The
environment is built again when `requirements.txt` changes. The benches' scripts run as `python3`, so
the demo puts `build/venv/bin` first in `PATH`.

The demo runs `signoff sim signoff/hodra.toml tones --corner tt` into `build/demo/signoff` and prints a
progress line every minute while the transient runs. It stops with an error if the simulation has not
ended after 45 minutes. When the simulation ends, the demo prints the output of `signoff sim`. It then
runs the bench's own script on the window record and prints a table of the tone windows and the two-tone
error. The plot of the windows against their ideal goes to `build/demo/windows.png`.

| Column | Meaning |
|---|---|
| Measured | window output at the falling edge of sample |
| Ideal | measured gain times the chip-weighted integral of the input over the window |
| Error | measured, less the zero-input running window, less the ideal |

The exit status of `signoff sim` does not stop the demo. The tones bench also holds the model agreement
row, which has no value until the real-number model is built, and `signoff sim` exits with 1 for as long
as that row is empty. The demo fails instead when the window record is missing, garbled or short of
windows, or when the bench's script rejects it. You can rebuild the table and plot from an earlier record
without a simulation:

    build/venv/bin/python3 scripts/demo.py --record build/demo/signoff/spec/tones/tt/waves.txt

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

The figures below are CPU time on one thread, read from the runs named. The trim figures come from one
whole `signoff run signoff/hodra.toml`.

| Run | CPU time | Plan |
|---|---|---|
| One 127-chip window of the whole channel at tt (`signoff sim signoff/hodra.toml power --corner tt`) | 115 s | 60 s |
| One trim run at a corner, codes searched and five points measured (trim bench) | 33 to 34 min | 15 min |
| One trim run of a mismatch sample, offset only (trim bench) | 18 to 19 min | |
| Whole `signoff run signoff/hodra.toml` on 8 cores (wall time) | 39.5 min | 30 min |

Runs of the power deck's first 500 us, made outside the project's benches, showed about 3 ms of CPU per
time step and about 30 steps at each clock edge, because the kit's buffer cells switch in tens of
picoseconds. Both the window and the trim run are therefore
slower than planned, and a corner's trim run alone lasts longer than the 30 minutes planned for the whole
run. The trim bench is allowed 60 minutes a run.

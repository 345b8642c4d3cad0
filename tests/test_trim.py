# Trim search tests on a fake channel

import os
import sys

import numpy as np
import pytest

from test_waves import ROOT, figures, run_script

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim  # noqa: E402
import waves  # noqa: E402

TICK = trim.TICK
CHIP = trim.CHIP
STEP = TICK / 8


class FakeChannel:
    """Window output linear in the codes, on the sequencer's schedule.

    The output slope from offset is slope * (zero_code - code) per second of
    integration, and the gain is 1 / (base + step * code), so that the
    capacitance grows linearly with the gain code.
    """

    def __init__(self, zero_code=19.3, slope=40.0, base=1.6e-4, step=5e-6, shift=0.0,
                 drift=None, gain_drift=None, tamper=None):
        self.zero_code = zero_code
        self.slope = slope
        self.base = base
        self.step = step
        self.shift = shift
        self.drift = drift or (lambda temp, supply: 0.0)
        self.gain_drift = gain_drift or (lambda temp, supply: 0.0)
        self.tamper = tamper
        self.plans = []
        self.rng = np.random.default_rng(5)

    def gain(self, code, temp=27, supply=1.8):
        return (1 + self.gain_drift(temp, supply)) / (self.base + self.step * code)

    def offset_slope(self, code, temp=27, supply=1.8):
        return self.slope * (self.zero_code + self.drift(temp, supply) - code)

    def __call__(self, plan):
        self.plans.append(plan)
        plan.cpu_s = 1.5
        starts = trim.window_starts(plan)
        time = np.arange(0.0, trim.stop_time(plan), STEP)
        vout = np.zeros_like(time)
        vin = np.zeros_like(time)
        straight = np.zeros_like(time)
        cross = np.zeros_like(time)
        sample = np.zeros_like(time)
        reset = np.where(time < starts[0], 1.8, 0.0)
        held = 0.0
        for j, window in enumerate(plan.windows):
            start, end = starts[j], starts[j + 1]
            begin = start + 2 * TICK

            # Hold, sample strobe and reset
            hold = (time >= start) & (time < start + TICK)
            vout[hold] = held
            if j > 0:
                sample[(time >= start) & (time < start + TICK / 2)] = 1.8
            reset[(time >= start + TICK) & (time < begin)] = 1.8

            # Chips and input
            vin[time >= start + trim.CHANGE] = window.input_v
            chips = np.ones(window.chips) if window.freeze else self.rng.choice([-1.0, 1.0], window.chips)
            inside = (time >= begin) & (time < end)
            if not inside.any():
                continue
            index = np.minimum(((time[inside] - start) // CHIP).astype(int), window.chips - 1)
            weight = chips[index]
            straight[inside] = np.where(weight > 0, 1.8, 0.0)
            cross[inside] = np.where(weight < 0, 1.8, 0.0)

            # Integrate offset slope and input
            gain = self.gain(window.gain, plan.temp, plan.supply)
            slope = self.offset_slope(window.offset, plan.temp, plan.supply)
            elapsed = time[inside] - begin
            steps = np.concatenate([[0.0], np.cumsum(weight[:-1] * window.input_v * STEP)])
            vout[inside] = gain * steps + slope * elapsed + (self.shift if window.freeze else 0.0)
            total = gain * window.input_v * np.sum(chips[1:]) * CHIP + gain * window.input_v * chips[0] * 2 * TICK
            held = total + slope * (end - begin) + (self.shift if window.freeze else 0.0)
        last = len(plan.windows)
        vout[time >= starts[last]] = held
        sample[(time >= starts[last]) & (time < starts[last] + TICK / 2)] = 1.8
        table = {"time": time, "vout": vout, "vin": vin, "straight": straight, "cross": cross,
                 "sample": sample, "reset": reset}
        if self.tamper:
            self.tamper(plan, table)
        return table


def gain_errors(output):
    return [float(line.split(" = ")[1]) for line in output.splitlines() if line.startswith("gain_error_pct")]


CODES = trim.Codes(offset=19, gain=7, offset_step_v=-0.4e-3, gain_per_s=5000.0, untrimmed_v=-7.5e-3)


def run_trim(channel, sample=False, capsys=None, codes=CODES):
    trim.trim(channel, sample, codes)
    return capsys.readouterr().out if capsys else ""


def test_codes_and_untrimmed_window_are_reported(capsys):
    print("fake channel trimmed to 19 and 7, untrimmed window given by the block runs")
    channel = FakeChannel()
    values = figures(run_trim(channel, capsys=capsys))
    assert values["offset_code"] == 19
    assert values["gain_code"] == 7
    assert values["untrimmed_mv"] == pytest.approx(-7.5)
    assert all(window.role != "untrimmed" for plan in channel.plans for window in plan.windows)


def test_untrimmed_window_from_an_input_offset():
    print("1 mV and -2 mV input offsets over 127 and 63 chips at 1/200 us")
    assert trim.window_offset(1e-3, 5000.0, 127) == pytest.approx(1e-3 * 10.8828125, rel=1e-9)
    assert trim.window_offset(-2e-3, 5000.0, 63) == pytest.approx(-2e-3 * (1 + 62.5 * 0.078125), rel=1e-9)
    with pytest.raises(waves.InputError, match="not positive"):
        trim.window_offset(1e-3, -5000.0, 127)


def test_every_measured_window_holds_the_given_codes(capsys):
    channel = FakeChannel()
    run_trim(channel, capsys=capsys, codes=trim.Codes(11, 3, 0.4e-3, 5000.0))
    held = [(w.offset, w.gain) for plan in channel.plans for w in plan.windows]
    assert held and all(pair == (11, 3) for pair in held)


def test_each_point_is_its_own_transient(capsys):
    print("five plans, one a point, each at its own supply and temperature")
    channel = FakeChannel()
    run_trim(channel, capsys=capsys)
    assert [(plan.temp, plan.supply) for plan in channel.plans] == trim.POINTS
    assert [window.role for window in channel.plans[0].windows] == ["offset", "zero", "dc"]
    assert len({plan.name for plan in channel.plans}) == 5


def test_clock_timing_comes_from_the_clock_file(tmp_path):
    print("clock period and edge from the testbenches' clock definition")
    period, edge = trim.clock_timing(ROOT)
    assert period == pytest.approx(TICK, rel=1e-9)
    assert edge == 0.0
    (tmp_path / "benches").mkdir()
    with pytest.raises(waves.InputError, match="no clock definition"):
        trim.clock_timing(str(tmp_path))
    (tmp_path / "benches" / "clock.spice").write_text(".param clock_period=7.8125u clock_edge=2.5n\n")
    with pytest.raises(waves.InputError, match="not the sequencer's tick"):
        trim.clock_timing(str(tmp_path))
    (tmp_path / "benches" / "clock.spice").write_text(".param clock_period=3.90625u clock_edge=2.5n\n")
    assert trim.clock_timing(str(tmp_path))[1] == pytest.approx(2.5e-9, rel=1e-9)
    (tmp_path / "benches" / "clock.spice").write_text(".param clock_period=3.90625u\n")
    with pytest.raises(waves.InputError, match="no clock_edge"):
        trim.clock_timing(str(tmp_path))


def test_points_are_reported_in_order(capsys):
    print("offset and gain that move with temperature and supply")
    channel = FakeChannel(drift=lambda temp, supply: 0.02 * (temp - 27) + 2 * (supply - 1.8),
                          gain_drift=lambda temp, supply: -0.0004 * (temp - 27))
    lines = run_trim(channel, capsys=capsys).splitlines()
    names = [line for line in lines if "point" in line]
    assert names == ["trim: point 1.8 V, 27 C", "trim: point 1.62 V, -40 C", "trim: point 1.98 V, -40 C",
                     "trim: point 1.62 V, 125 C", "trim: point 1.98 V, 125 C"]
    offsets = [float(line.split(" = ")[1]) for line in lines if line.startswith("offset_mv")]
    gains = [float(line.split(" = ")[1]) for line in lines if line.startswith("gain_error_pct")]
    for (temp, supply), offset, gain in zip(
            [(27, 1.8), (-40, 1.62), (-40, 1.98), (125, 1.62), (125, 1.98)], offsets, gains):
        slope = channel.offset_slope(CODES.offset, temp, supply)
        assert offset == pytest.approx(abs(1e3 * slope * (127 * CHIP - 2 * TICK)), rel=2e-3)
        expected = 100 * (channel.gain(CODES.gain, temp, supply) / trim.NOMINAL_GAIN - 1)
        assert gain == pytest.approx(expected, abs=0.02)
    # The hot points read lower gain than the cold ones
    assert gains[3] < gains[0] < gains[1]


def test_offset_in_gain_windows_leaves_gain_alone(capsys):
    print("60 mV shift on every frozen window")
    clean = gain_errors(run_trim(FakeChannel(), capsys=capsys))
    shifted = gain_errors(run_trim(FakeChannel(shift=0.06), capsys=capsys))
    assert len(clean) == 5
    assert shifted == pytest.approx(clean, abs=1e-3)


def test_sample_measures_offset_only(capsys):
    channel = FakeChannel()
    values = run_trim(channel, sample=True, capsys=capsys).splitlines()
    assert not any(line.startswith("gain_error_pct") for line in values)
    assert sum(line.startswith("offset_mv") for line in values) == 5
    assert sum(line.startswith("untrimmed_mv") for line in values) == 1
    assert all(window.input_v == 0 for plan in channel.plans for window in plan.windows)
    assert [[window.chips for window in plan.windows] for plan in channel.plans] == [[127]] * 5


def test_cpu_time_is_reported(capsys):
    values = figures(run_trim(FakeChannel(), capsys=capsys))
    assert values["measure_27c_1v80_cpu_s"] == 1.5
    assert values["cpu_s"] == pytest.approx(1.5 * 5)


def test_late_sequencer_fails(capsys):
    print("record whose windows end 0.4 of a tick late")

    def late(plan, table):
        table["sample"] = np.interp(table["time"] - 0.4 * TICK, table["time"], table["sample"])
    with pytest.raises(waves.InputError, match="the schedule says"):
        trim.trim(FakeChannel(tamper=late), False, CODES)


def test_crossed_chip_in_frozen_window_fails():
    def crossed(plan, table):
        if plan.name == "measure_27c_1v80":
            table["straight"], table["cross"] = table["cross"].copy(), table["straight"].copy()
    with pytest.raises(waves.InputError, match="crossed chip"):
        trim.trim(FakeChannel(tamper=crossed), False, CODES)


def test_code_out_of_range_fails():
    for codes in (trim.Codes(32, 7, 1e-3, 5000.0), trim.Codes(19, -1, 1e-3, 5000.0), trim.Codes(19, 16, 1e-3, 5000.0)):
        with pytest.raises(waves.InputError, match="is not a code"):
            trim.trim(FakeChannel(), False, codes)


def test_dead_offset_dac_fails():
    with pytest.raises(waves.InputError, match="no step"):
        trim.trim(FakeChannel(), False, trim.Codes(19, 7, 0.0, 5000.0))


def test_deck_text_follows_the_plan(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    plan = trim.Plan("measure_minus40c_1v62", -40, 1.62, [
        trim.Window(127, False, 19, 7, "offset"),
        trim.Window(63, True, 19, 7, "dc", 0.02)])
    text = trim.deck_text(plan, str(header), str(netlist), ROOT)
    lines = text.splitlines()
    assert lines[0].startswith("Hodra trim")
    assert lines.index(f".include {header}") < lines.index(".temp -40") < lines.index(".param vdd=1.62")
    assert "vsupply vdd 0 {vdd}" in lines
    assert "set num_threads=1" in lines
    assert f".include {os.path.join(ROOT, 'benches', 'clock.spice')}" in lines
    assert not any(line.startswith("vclk") for line in lines)

    # The 20 mV input steps in during the hold quarter of the second window
    change = trim.window_starts(plan, 0.0)[1] + trim.CHANGE
    source = next(line for line in lines if line.startswith("vinp "))
    assert f"{change:.9g} 0.7 {change + trim.EDGE:.9g} 0.71" in source

    # Code 19 is 10011 on offset4..offset0
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("voffset")}
    assert [levels[f"voffset{bit}_level"] for bit in range(5)] == ["dc"] * 5
    assert [line.split()[4] for line in lines if line.startswith("voffset")] == ["1", "1", "0", "0", "1"]


def test_missing_environment_fails():
    result = run_script("trim.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_missing_header_fails(tmp_path):
    result = run_script("trim.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none"),
                                        "SIGNOFF_NETLIST": str(tmp_path / "none"), "SIGNOFF_CORNER": "tt"})
    assert result.returncode != 0
    assert "names no file" in result.stderr


def test_ngspice_failure_stops_the_trim(tmp_path):
    print("deck whose header ngspice cannot read")
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    runner = trim.Ngspice(str(tmp_path), str(header), str(netlist), ROOT)
    plan = trim.Plan("measure_27c", 27, 1.8, [trim.Window(63, True, 16, 8, "check")])
    with pytest.raises(waves.InputError, match="ngspice failed on measure_27c"):
        runner(plan)
    assert (tmp_path / "measure_27c.log").exists()


def test_unconnected_sequencer_counts_as_failure():
    log = "Instance: a.xdut.asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 12/0.\n"
    assert trim.Ngspice.FAILURE.search(log)
    assert not trim.Ngspice.FAILURE.search("Reducing trtol to 1 for xspice 'A' devices\n")


def test_output_step_scales_the_input_step():
    print("input step of 1 mV at a gain of 1/200 us")
    # 1 + 126.5 chips * g, with g * chip = 0.078125
    assert trim.output_step(1e-3, 5000.0) == pytest.approx(1e-3 * 10.8828125, rel=1e-9)
    assert trim.output_step(-2e-3, 5000.0) == pytest.approx(-2e-3 * 10.8828125, rel=1e-9)


def test_output_step_grows_with_gain():
    print("DAC step at two gains, in both orders")
    assert trim.output_step(1e-3, 6000.0) > trim.output_step(1e-3, 4000.0)
    assert trim.output_step(1e-3, 4000.0) < trim.output_step(1e-3, 6000.0)


def test_output_step_without_gain_fails():
    print("DAC step with no gain")
    with pytest.raises(waves.InputError):
        trim.output_step(1e-3, 0.0)


def test_dac_step_and_range_are_reported(capsys):
    print("fake channel: DAC step and range at the window output")
    values = figures(run_trim(FakeChannel(), capsys=capsys))
    assert values["offset_step_mv"] == pytest.approx(0.4 * 10.8828125, rel=1e-5)
    assert values["offset_range_mv"] == pytest.approx(15.5 * values["offset_step_mv"], rel=1e-4)

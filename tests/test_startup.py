# Start-up script tests

import os
import sys

import numpy as np
import pytest

from test_waves import ROOT, STEP, TICK, VDD, Constant, figures, make_record, run_script

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import startup  # noqa: E402

CHIPS = [[1] * 63] * 4
ARGUMENTS = ["--vdd", "1.8", "--vcm", "0.8"]


def common_mode(settle_step, bump_step=None):
    """Output common mode: linear from 0.85 V to 0.8 V over ten steps ending at settle_step."""
    def shape(time):
        index = np.rint(time / STEP)
        level = np.interp(index, [0, settle_step - 10, settle_step], [0.0, 0.85, 0.80])
        if bump_step is not None:
            level = level + np.interp(index, [bump_step, bump_step + 4, bump_step + 8], [0.0, -0.03, 0.0])
        return level
    return shape


def build(path, first, third, settle_step=4000, bump_step=None, third_input=0.02):
    vcm_out = common_mode(settle_step, bump_step)
    source = Constant(0.02)
    make_record(path, CHIPS, source, [first, 0.5 * (first + third), third], vcm_out=vcm_out)
    if third_input != 0.02:
        # Redo with a different input after the second capture
        class Step(Constant):
            def __call__(self, t):
                t = np.asarray(t)
                return np.where(t > 5 * TICK + 2 * 252 * TICK + TICK, third_input, 0.02)

            def primitive(self, t):
                edge = 5 * TICK + 2 * 252 * TICK + TICK
                return 0.02 * min(t, edge) + third_input * max(t - edge, 0.0)
        make_record(path, CHIPS, Step(0.0), [first, 0.5 * (first + third), third], vcm_out=vcm_out)


def test_ready_time_and_windows(tmp_path):
    print("common mode settles at step 4000, windows 4 mV apart")
    path = str(tmp_path / "waves.txt")
    build(path, 0.3, 0.304)
    result = run_script("startup.py", "--waves", path, *ARGUMENTS)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    # 0.85 V falls to 0.81 V after 8 of the 10 steps
    assert values["ready_us"] == pytest.approx((4000 - 10 + 8) * STEP * 1e6, rel=1e-5)
    assert values["first_window_v"] == pytest.approx(0.3, abs=1e-6)
    assert values["third_window_v"] == pytest.approx(0.304, abs=1e-6)
    assert values["first_window_mismatch_mv"] == pytest.approx(4.0, rel=1e-4)


def test_late_excursion_sets_the_ready_time(tmp_path):
    print("30 mV dip at step 20000")
    path = str(tmp_path / "waves.txt")
    build(path, 0.3, 0.3, bump_step=20000)
    values = figures(run_script("startup.py", "--waves", path, *ARGUMENTS).stdout)
    # Back inside 10 mV two thirds of the way up the second ramp
    assert values["ready_us"] == pytest.approx((20000 + 4 + 4 * 2 / 3) * STEP * 1e6, rel=1e-5)


@pytest.mark.parametrize("first, third", [(0.32, 0.30), (0.30, 0.32)])
def test_first_window_mismatch_fails_in_both_orders(tmp_path, first, third):
    print(f"first {first} V, third {third} V")
    path = str(tmp_path / "waves.txt")
    build(path, first, third)
    result = run_script("startup.py", "--waves", path, *ARGUMENTS)
    assert result.returncode != 0
    values = figures(result.stdout)
    assert values["first_window_mismatch_mv"] == pytest.approx(20.0, rel=1e-4)
    assert "ready_us" not in values


@pytest.mark.parametrize("first, third", [(0.315, 0.30), (0.30, 0.315)])
def test_mismatch_inside_one_percent_passes(tmp_path, first, third):
    path = str(tmp_path / "waves.txt")
    build(path, first, third)
    result = run_script("startup.py", "--waves", path, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    assert "ready_us" in figures(result.stdout)


def test_wrong_vcm_never_settles(tmp_path):
    path = str(tmp_path / "waves.txt")
    build(path, 0.3, 0.3)
    result = run_script("startup.py", "--waves", path, "--vdd", "1.8", "--vcm", "0.9")
    assert result.returncode != 0
    assert "end of the record" in result.stderr
    assert "ready_us" not in result.stdout


def test_different_inputs_fail(tmp_path):
    path = str(tmp_path / "waves.txt")
    build(path, 0.3, 0.3, third_input=0.04)
    result = run_script("startup.py", "--waves", path, *ARGUMENTS)
    assert result.returncode != 0
    assert "different inputs" in result.stderr


def test_too_few_windows_fail(tmp_path):
    path = str(tmp_path / "waves.txt")
    make_record(path, [[1] * 63] * 2, Constant(0.02), [0.3])
    result = run_script("startup.py", "--waves", path, *ARGUMENTS)
    assert result.returncode != 0
    assert "three are needed" in result.stderr


def drop_column(path, name):
    lines = open(path).read().splitlines()
    column = lines[0].split().index(name)
    with open(path, "w") as handle:
        for line in lines:
            fields = line.split()
            del fields[column]
            handle.write(" ".join(fields) + "\n")


def test_missing_common_mode_column_fails(tmp_path):
    path = str(tmp_path / "waves.txt")
    build(path, 0.3, 0.3)
    drop_column(path, "vcm_out")
    result = run_script("startup.py", "--waves", path, *ARGUMENTS)
    assert result.returncode != 0
    assert "missing column vcm_out" in result.stderr


def test_garbled_row_fails(tmp_path):
    path = str(tmp_path / "waves.txt")
    build(path, 0.3, 0.3)
    with open(path, "a") as handle:
        handle.write(" 1.0e-02 0.1 0.8 0.0 0.0 0.0 0.0 -\n")
    result = run_script("startup.py", "--waves", path, *ARGUMENTS)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def reset_dip(step):
    """Common mode settled at step 4000, with a 30 mV dip from step on."""
    settled = common_mode(4000)

    def shape(time):
        index = np.rint(time / STEP)
        return settled(time) + np.interp(index, [step, step + 2, step + 6], [0.0, -0.03, 0.0])
    return shape


def test_dip_inside_a_reset_quarter_is_reported_apart(tmp_path):
    print("30 mV dip inside the reset quarter of window 3")
    path = str(tmp_path / "waves.txt")
    # window 3 starts at 5 + 2 * 252 ticks, and its reset quarter is the tick after the next
    step = (5 + 2 * 252 + 1) * 32 + 8
    make_record(path, CHIPS, Constant(0.02), [0.3, 0.3, 0.3], vcm_out=reset_dip(step))
    values = figures(run_script("startup.py", "--waves", path, *ARGUMENTS).stdout)
    assert values["ready_us"] == pytest.approx((4000 - 10 + 8) * STEP * 1e6, rel=1e-5)
    assert values["reset_cm_dip_mv"] == pytest.approx(30.0, rel=1e-3)


def test_dip_outside_the_reset_quarters_sets_the_ready_time(tmp_path):
    print("the same dip in the middle of window 3")
    path = str(tmp_path / "waves.txt")
    step = (5 + 2 * 252 + 100) * 32
    make_record(path, CHIPS, Constant(0.02), [0.3, 0.3, 0.3], vcm_out=reset_dip(step))
    values = figures(run_script("startup.py", "--waves", path, *ARGUMENTS).stdout)
    # back inside 10 mV two thirds of the way up the dip's second ramp
    assert values["ready_us"] == pytest.approx((step + 2 + 4 * 2 / 3) * STEP * 1e6, rel=1e-5)
    assert values["reset_cm_dip_mv"] < 1.0


def test_missing_reset_column_fails(tmp_path):
    path = str(tmp_path / "waves.txt")
    build(path, 0.3, 0.3)
    drop_column(path, "reset")
    result = run_script("startup.py", "--waves", path, *ARGUMENTS)
    assert result.returncode != 0
    assert "missing column reset" in result.stderr


def test_long_reset_at_power_up_still_counts():
    print("reset held for 30 us at power-up, then one reset quarter")
    time = np.arange(0.0, 100e-6, 0.1e-6)
    high = (time < 30e-6) | ((time >= 60e-6) & (time < 63.9e-6))
    quarters = startup.reset_quarters(time, high)
    assert not quarters[time < 30e-6].any()
    assert quarters[(time >= 60e-6) & (time < 63.8e-6)].all()
    assert quarters.sum() == np.sum((time >= 60e-6) & (time < 63.9e-6))

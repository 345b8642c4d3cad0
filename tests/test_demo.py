# Demo script tests

import os
import sys
import time

import pytest

from test_tones import ERRORS, GAIN, build
from test_waves import ROOT, run_script

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import demo  # noqa: E402
import waves  # noqa: E402

ROLES = ["--gain-zero", "1", "--gain-dc", "2", "--zero", "3", "--tones", "4,5,6,7"]


@pytest.fixture(scope="module")
def known_record(tmp_path_factory):
    """Record with tone errors of 2, -1, 3 and 0 percent, built once."""
    path = tmp_path_factory.mktemp("record") / "waves.txt"
    ideals = build(str(path), errors=ERRORS)
    return path.read_text(), ideals


def table_rows(output):
    rows = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0].isdigit():
            rows[int(cells[0])] = [float(cell) for cell in cells[1:]]
    return rows


def test_table_and_plot_from_known_record(tmp_path, known_record):
    print("record with tone errors of 2, -1, 3 and 0 percent")
    record = tmp_path / "waves.txt"
    record.write_text(known_record[0])
    ideals = known_record[1]
    result = run_script("demo.py", "--record", str(record), "--out", str(tmp_path / "out"))
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # Ideal and error of each window, in mV
    rows = table_rows(result.stdout)
    assert sorted(rows) == [4, 5, 6, 7]
    tone = GAIN * ideals[2:6] * 1e3
    for k, target, error in zip(range(4, 8), tone, ERRORS):
        measured, ideal, difference = rows[k]
        assert ideal == pytest.approx(target, abs=2e-3)
        assert difference == pytest.approx(target * error, abs=2e-3)
    assert rows[6][2] < -1.0 and rows[5][2] > 0.3
    assert "two-tone error = " in result.stdout

    # Plot after the table
    image = tmp_path / "out" / "windows.png"
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert result.stdout.index("| 7 |") < result.stdout.index("plot written")


def test_table_rows_follow_the_figures():
    print("errors of opposite sign in both orders")
    figures = {"zero_window_v": 0.004, "error_pct": 1.0,
               "window4_v": 0.104, "window4_ideal_v": 0.1, "window5_v": -0.196, "window5_ideal_v": -0.2,
               "window6_v": 0.014, "window6_ideal_v": 0.0, "window7_v": 0.004, "window7_ideal_v": 0.01}
    rows = demo.window_table(figures, ROLES)
    assert [row[0] for row in rows] == [4, 5, 6, 7]
    assert [row[3] for row in rows] == pytest.approx([0.0, 0.0, 0.01, -0.01])
    del figures["window5_ideal_v"]
    with pytest.raises(waves.InputError, match="window5_ideal_v"):
        demo.window_table(figures, ROLES)


@pytest.mark.parametrize("damage, message", [
    ("absent", "no such file"),
    ("garbled", "not a number"),
    ("truncated", "window 7 needed"),
])
def test_bad_record_fails(tmp_path, known_record, damage, message):
    print(f"record {damage}")
    record = tmp_path / "waves.txt"
    lines = known_record[0].splitlines(keepends=True)
    if damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 1)
        record.write_text("".join(lines))
    elif damage == "truncated":
        record.write_text("".join(lines[:len(lines) * 3 // 4]))
    result = run_script("demo.py", "--record", str(record), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert message in result.stderr
    assert "| 4 |" not in result.stdout
    assert not (tmp_path / "out" / "windows.png").exists()


@pytest.mark.parametrize("damage", ["absent", "garbled"])
def test_bad_record_keeps_the_last_plot(tmp_path, known_record, damage):
    print(f"good record, then a {damage} one into the same folder")
    good = tmp_path / "good.txt"
    good.write_text(known_record[0])
    out = tmp_path / "out"
    assert run_script("demo.py", "--record", str(good), "--out", str(out)).returncode == 0
    image = out / "windows.png"
    before = image.read_bytes()
    bad = tmp_path / "bad.txt"
    if damage == "garbled":
        lines = known_record[0].splitlines(keepends=True)
        lines[40] = lines[40].replace("e", "x", 1)
        bad.write_text("".join(lines))
    result = run_script("demo.py", "--record", str(bad), "--out", str(out))
    assert result.returncode != 0
    assert image.read_bytes() == before
    assert not (out / "windows.partial.png").exists()


def test_table_columns_match_the_plot(capsys):
    print("measured 104 mV with a 4 mV zero window against a 100 mV ideal")
    demo.print_table([(4, 0.104, 0.1, 0.0), (5, -0.196, -0.2, 0.0)], 0.004, 0.0, model=[0.105, -0.197])
    lines = capsys.readouterr().out.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("| Window"))
    assert "Measured less zero (mV)" in lines[header]
    assert lines[header + 2] == "| 4 | 100.000 | 100.000 | +0.000 | +1.000 |"
    assert lines[header + 3] == "| 5 | -200.000 | -200.000 | +0.000 | -1.000 |"


def test_roles_come_from_the_bench(tmp_path):
    assert demo.bench_roles(os.path.join(ROOT, "signoff", "hodra.toml")) == ROLES
    other = tmp_path / "other.toml"
    other.write_text('[[bench]]\nname = "tones"\ncommand = "python3 scripts/noise_shares.py"\n')
    with pytest.raises(waves.InputError, match="does not run scripts/tones_bench.py"):
        demo.bench_roles(str(other))
    other.write_text('[[bench]]\nname = "power"\n')
    with pytest.raises(waves.InputError, match="0 benches named tones"):
        demo.bench_roles(str(other))


def test_simulation_returns_its_status(tmp_path, capsys):
    print("command that prints and exits 3 after a few polls")
    log = tmp_path / "run.log"
    command = [sys.executable, "-c", "import time, sys; time.sleep(0.5); print('ran'); sys.exit(3)"]
    assert demo.simulate(command, str(log), poll_seconds=0.05, polls_per_line=2, poll_limit=200) == 3
    assert log.read_text() == "ran\n"
    assert "simulation running" in capsys.readouterr().out


def test_simulation_stops_after_the_poll_limit(tmp_path):
    print("command that outlasts five polls and is stopped")
    marker = tmp_path / "finished"
    command = [sys.executable, "-c", f"import time; time.sleep(0.6); open({str(marker)!r}, 'w')"]
    with pytest.raises(waves.InputError, match="did not end within 5 polls"):
        demo.simulate(command, str(tmp_path / "run.log"), poll_seconds=0.05, polls_per_line=2, poll_limit=5)
    time.sleep(1.0)
    assert not marker.exists()


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(waves.InputError, match="cannot run"):
        demo.simulate([str(tmp_path / "absent")], str(tmp_path / "run.log"), poll_seconds=0.05, poll_limit=5)


def test_model_figures_come_from_the_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("window5_v = 0.1\nmodel_window5_v = 0.101\nmodel_window6_v = -0.2\nmodel_error_pct = 0.4\n")
    assert demo.model_figures(str(log), [5, 6]) == ([0.101, -0.2], 0.4)
    with pytest.raises(waves.InputError, match="model_window7_v"):
        demo.model_figures(str(log), [5, 7])

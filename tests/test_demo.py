# Demo script tests

import os
import shutil
import signal
import subprocess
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


def one_error_line(stderr):
    """Exactly one line, with one error prefix and no traceback."""
    lines = stderr.strip().splitlines()
    return len(lines) == 1 and lines[0].startswith("demo: error: ") and lines[0].count("error:") == 1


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
    ("not UTF-8", "is not UTF-8 text"),
    ("truncated", "window 7 needed"),
])
def test_bad_record_fails(tmp_path, known_record, damage, message):
    print(f"record {damage}")
    record = tmp_path / "waves.txt"
    lines = known_record[0].splitlines(keepends=True)
    if damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 1)
        record.write_text("".join(lines))
    elif damage == "not UTF-8":
        record.write_bytes("".join(lines).encode().replace(b"e", b"\xff", 1))
    elif damage == "truncated":
        record.write_text("".join(lines[:len(lines) * 3 // 4]))
    result = run_script("demo.py", "--record", str(record), "--out", str(tmp_path / "out"))
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert one_error_line(result.stderr)
    if damage != "truncated":
        assert str(record) in result.stderr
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
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("demo: ")]
    assert lines and all(line == "demo: simulation running for 0 minutes" for line in lines)


def test_minutes_in_words():
    assert [demo.minutes_text(seconds) for seconds in (20, 60, 100, 2700)] == \
        ["0 minutes", "1 minute", "2 minutes", "45 minutes"]


def test_simulation_stops_after_the_poll_limit(tmp_path):
    print("command that outlasts five polls and is stopped")
    marker = tmp_path / "finished"
    command = [sys.executable, "-c", f"import time; time.sleep(0.6); open({str(marker)!r}, 'w')"]
    with pytest.raises(waves.InputError, match="did not end within 0 minutes and was stopped"):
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
    log.write_bytes(b"model_window5_v = 0.1\xff\nmodel_window6_v = -0.2\nmodel_error_pct = 0.4\n")
    with pytest.raises(waves.InputError, match="model_window5_v is not a number"):
        demo.model_figures(str(log), [5, 6])
    with pytest.raises(waves.InputError, match="no such file"):
        demo.model_figures(str(tmp_path / "absent.log"), [5, 6])


FAKE_SIGNOFF = """
import os
import shutil
import sys
import time

out = sys.argv[sys.argv.index("--out") + 1]
mode = os.environ["FAKE_SIGNOFF_MODE"]
folder = os.path.join(out, "spec", "tones", "tt")
os.makedirs(folder)
model = "".join(f"model_window{k}_v = {0.01 * k}\\n" for k in range(4, 8)) + "model_error_pct = 0.5\\n"
print("tones tt: window4_v=0.104, error_pct=2.1, model_error_pct=0.5", flush=True)

if mode == "good":
    shutil.copy(os.environ["FAKE_RECORD"], os.path.join(folder, "waves.txt"))
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(model)
    print("row tones, met on the schematic: 2.1 % (at most 5) at tt")
    print(f"Not a sign-off. Schematic of hodra_bias; runs in {out}/spec")
elif mode == "fails":
    with open(os.path.join(folder, "waves.txt"), "w") as handle:
        handle.write("time v(outp)\\n0 0\\n")
    print("Traceback (most recent call last):")
    print('  File "spice.py", line 96, in models')
    print('    raise slot["error"]')
    print("FileNotFoundError: [Errno 2] No such file or directory: 'sky130.lib.spice'")
    sys.exit(1)
elif mode == "not UTF-8":
    with open(os.path.join(folder, "waves.txt"), "wb") as handle:
        handle.write(b"time v(outp)\\n0 \\xff\\n")
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(model)
elif mode == "waits":
    with open(os.environ["FAKE_MARK"], "w") as handle:
        handle.write(str(os.getpid()))
    for _ in range(600):
        time.sleep(0.1)
"""


def fake_run(tmp_path, mode, record=None):
    """Environment in which signoff is a script that acts out one kind of run."""
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    signoff = tools / "signoff"
    signoff.write_text(f"#!{sys.executable}\n" + FAKE_SIGNOFF)
    signoff.chmod(0o755)
    kit = tmp_path / "kit"
    (kit / "sky130A").mkdir(parents=True, exist_ok=True)
    environment = {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "PDK_ROOT": str(kit),
                   "FAKE_SIGNOFF_MODE": mode, "FAKE_MARK": str(tmp_path / "started")}
    if record is not None:
        environment["FAKE_RECORD"] = str(record)
    return environment


def kept_files(out):
    names = ["signoff/spec/tones/tt/waves.txt", "signoff/spec/tones/tt/command.log", "signoff.log", "windows.png"]
    return {name: (out / name).read_bytes() for name in names}


@pytest.fixture(scope="module")
def last_run(tmp_path_factory, known_record):
    """One whole run of the demo on a fake simulation, kept as the last record."""
    folder = tmp_path_factory.mktemp("last")
    record = folder / "source.txt"
    record.write_text(known_record[0])
    result = run_script("demo.py", "--out", str(folder / "out"), env=fake_run(folder, "good", record))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder / "out", result


def copy_of_last_run(last_run, tmp_path):
    out = tmp_path / "out"
    shutil.copytree(last_run[0], out)
    return out


def test_run_keeps_its_record_log_and_plot(last_run, known_record):
    print("simulation that writes the known record and ends with status 0")
    out, result = last_run
    assert (out / "signoff" / "spec" / "tones" / "tt" / "waves.txt").read_text() == known_record[0]
    assert not (out / "run").exists()
    assert (out / "windows.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # Check signoff's row on the console, and its note and figures in the log only
    assert "row tones, met on the schematic" in result.stdout
    assert "Not a sign-off" not in result.stdout and "tones tt:" not in result.stdout
    log = (out / "signoff.log").read_text()
    assert "Not a sign-off. Schematic of hodra_bias" in log and "tones tt:" in log

    # Check the table's model column, then where the record is kept
    assert "| Model less measured (mV) |" in result.stdout
    assert "model against transistors = 0.5 %" in result.stdout
    assert "demo: record kept in " in result.stdout
    assert result.stdout.index("| 7 |") < result.stdout.index("record kept") < result.stdout.index("plot written")


@pytest.mark.parametrize("mode", ["fails", "not UTF-8"])
def test_failed_run_keeps_the_last_record(tmp_path, last_run, mode):
    print(f"whole run kept, then a simulation that {'fails' if mode == 'fails' else 'writes a record not in UTF-8'}")
    out = copy_of_last_run(last_run, tmp_path)
    before = kept_files(out)
    result = run_script("demo.py", "--out", str(out), env=fake_run(tmp_path, mode))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert one_error_line(result.stderr)
    assert kept_files(out) == before
    assert not (out / "windows.partial.png").exists()

    # Find the failed run beside the last record
    fresh = out / "run"
    if mode == "fails":
        assert f"signoff sim exited with status 1 (see {fresh / 'signoff.log'})" in result.stderr
        assert "FileNotFoundError: [Errno 2]" in result.stdout
        assert "Traceback" not in result.stdout and "raise slot" not in result.stdout
        assert "Traceback (most recent call last):" in (fresh / "signoff.log").read_text()
    else:
        assert f"{fresh / 'signoff' / 'spec' / 'tones' / 'tt' / 'waves.txt'}: byte 15 is not UTF-8" in result.stderr


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_interrupted_run_keeps_the_last_record(tmp_path, last_run, number):
    print(f"whole run kept, then {signal.Signals(number).name} while the simulation runs")
    out = copy_of_last_run(last_run, tmp_path)
    before = kept_files(out)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(fake_run(tmp_path, "waits"))

    # Start the demo with Ctrl-C at its default, which a shell may have set to ignore for a background job
    process = subprocess.Popen([sys.executable, os.path.join(ROOT, "scripts", "demo.py"), "--out", str(out)],
                               cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    mark = tmp_path / "started"
    for _ in range(600):
        if mark.exists() and mark.read_text():
            break
        time.sleep(0.05)
    else:
        process.kill()
        pytest.fail("the fake simulation never started")
    process.send_signal(number)
    stdout, stderr = process.communicate()
    print(stdout, stderr)

    # Check that the simulation stopped with the demo
    simulation = int(mark.read_text())
    try:
        os.kill(simulation, 0)
    except ProcessLookupError:
        pass
    else:
        os.kill(simulation, signal.SIGKILL)
        pytest.fail("the simulation outlived the demo")

    assert process.returncode == 130
    assert stderr.strip().splitlines() == ["demo: interrupted, so the last record and plot were kept"]
    assert kept_files(out) == before

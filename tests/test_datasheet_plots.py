# Datasheet plot inputs

import os
import shutil
import sys

import numpy as np
import pytest

from test_waves import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots  # noqa: E402
import waves  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def place(source, target):
    os.makedirs(os.path.dirname(target), exist_ok=True)
    shutil.copy(os.path.join(CASES, source), target)


def write_loop(path, gain_dc):
    """Loop files whose gain is gain_dc / (1 + j f / 100 Hz), from Tian's two injections."""
    frequency = np.logspace(0, 6, 25)
    gain = gain_dc / (1 + 1j * frequency / 100)
    # With ix2 = 0, Tian's gain reduces to vx1 / (1 - vx1)
    vx1 = gain / (1 + gain)
    ix2 = np.zeros_like(vx1)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("frequency vx1 vx1 ix1 ix1 vx2 vx2 ix2 ix2\n")
        for row in zip(frequency, vx1, ix2):
            f, v, i = row
            handle.write(f"{f} {v.real} {v.imag} 0 0 0 0 {i.real} {i.imag}\n")


def spec_tree(root):
    for corner in datasheet_plots.CORNERS:
        place("datasheet_tones.log", os.path.join(root, "tones", corner, "command.log"))
        place("datasheet_trim.log", os.path.join(root, "trim", corner, "command.log"))
        spectrum = os.path.join(root, "tones", corner, "blocks", "noise_spectrum.txt")
        os.makedirs(os.path.dirname(spectrum), exist_ok=True)
        with open(spectrum, "w") as handle:
            handle.write("frequency density\n10 9e-7\n100 6e-7\n1000 5e-7\n10000 4.9e-7\n")
        for mode in ("dm", "cm"):
            write_loop(os.path.join(root, "loop", corner, f"loop_{mode}_integrating15.txt"), 1e4)
    for k in range(1, datasheet_plots.SAMPLES + 1):
        place("datasheet_trim.log", os.path.join(root, "trim", f"tt_sample_{k}", "command.log"))


def test_tone_windows_add_the_zero_window_to_the_ideal(tmp_path):
    print("tone windows with a 2 mV zero window")
    spec_tree(str(tmp_path))
    measured, modelled, ideal, error = datasheet_plots.tone_windows(str(tmp_path), "tt")
    assert measured == pytest.approx([0.102, -0.198, 0.302, -0.398])
    assert ideal == pytest.approx([0.102, -0.198, 0.302, -0.398])
    assert modelled == pytest.approx([0.103, -0.197, 0.303, -0.397])
    assert error == 0.5


def test_trim_points_pair_each_gain_with_its_point():
    print("five measuring points in printed order")
    points = datasheet_plots.trim_points(os.path.join(CASES, "datasheet_trim.log"))
    assert points == [(27, 1.8, 1.4), (-40, 1.62, 4.3), (-40, 1.98, 4.4), (125, 1.62, -4.5), (125, 1.98, -4.4)]


def test_sample_offsets_take_the_worst_point(tmp_path):
    print("worst of five offsets, in both orders")
    spec_tree(str(tmp_path))
    before, after = datasheet_plots.sample_offsets(str(tmp_path))
    assert list(before) == [-7.5] * 8
    assert list(after) == [3.5] * 8
    path = tmp_path / "trim" / "tt_sample_2" / "command.log"
    text = path.read_text().replace("offset_mv = 3.5", "offset_mv = 0.2").replace("offset_mv = 1.5", "offset_mv = 4.5")
    path.write_text(text)
    _, after = datasheet_plots.sample_offsets(str(tmp_path))
    assert after[1] == 4.5 and after[0] == 3.5


def test_loop_response_recovers_the_gain(tmp_path):
    print("single-pole loop of 80 dB")
    spec_tree(str(tmp_path))
    frequency, gain = datasheet_plots.loop_response(str(tmp_path), "tt", "dm")
    assert abs(gain[0]) == pytest.approx(1e4 / abs(1 + 1j * frequency[0] / 100), rel=1e-6)
    assert np.angle(gain[-1], deg=True) == pytest.approx(-90, abs=0.1)


def test_every_plot_is_written(tmp_path):
    spec_tree(str(tmp_path / "spec"))
    datasheet_plots.main(["--spec", str(tmp_path / "spec"), "--out", str(tmp_path / "doc")])
    names = sorted(os.listdir(tmp_path / "doc"))
    assert names == ["datasheet_gain.png", "datasheet_loops.png", "datasheet_noise.png", "datasheet_offset.png",
                     "datasheet_tones.png"]


def test_missing_trim_point_fails(tmp_path):
    path = tmp_path / "trim.log"
    path.write_text(open(os.path.join(CASES, "datasheet_trim.log")).read().replace("trim: point 1.98 V, 125 C\n", ""))
    with pytest.raises(waves.InputError, match="measuring points"):
        datasheet_plots.trim_points(str(path))


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "tones.log"
    path.write_text("window4_v = 1.2.3\n")
    with pytest.raises(waves.InputError, match="not a number"):
        datasheet_plots.read_log(str(path))


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_plots.main(["--spec", str(tmp_path / "none"), "--out", str(tmp_path / "doc")])
    with pytest.raises(waves.InputError, match="no such log"):
        datasheet_plots.tone_windows(str(tmp_path), "tt")


def write_values(path, rows):
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row in rows:
            handle.write(",".join(str(item) for item in row) + ",schematic\n")


def test_rows_table_picks_the_worst_against_each_limit(tmp_path):
    print("two rows, values in both orders at each corner")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "noise"\nfigure = "noise.input_nv"\nmax = 700\nunit = "nV/rtHz"\n'
                      'about = "input noise"\n\n[[spec]]\nname = "gain"\nfigure = "trim.gain_error_pct"\n'
                      'min = -6\nmax = 6\nunit = "%"\nabout = "gain"\n\n[[spec]]\nname = "margin"\n'
                      'figure = "loop.dm_margin_deg"\nmin = 60\nabout = "margin"\n')
    values = tmp_path / "values.csv"
    write_values(values, [("noise", "tt", 490), ("noise", "slow", 444), ("noise", "fast", 560),
                          ("gain", "tt", 1.4), ("gain", "tt", -4.5), ("gain", "slow", 4.5), ("gain", "slow", 4.3),
                          ("gain", "fast", -4.8), ("gain", "fast", 1.0),
                          ("margin", "tt", 80), ("margin", "tt", 75), ("margin", "slow", 79),
                          ("margin", "fast", 71), ("margin", "fast", 72)])
    lines = datasheet_plots.rows_table(str(values), str(limits))
    assert lines[2] == "| input noise | at most 700 | 490 | 444 | 560 | 444 | 490 | 560 | nV/rtHz | transistors |"
    assert lines[3] == "| gain | -6 to 6 | -4.5 | 4.5 | -4.8 | -4.8 | 1.4 | 4.5 | % | transistors |"
    assert lines[4] == "| margin | at least 60 | 75 | 79 | 71 | 71 | 80 | 80 |  | transistors |"


def test_rows_table_without_a_value_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "noise"\nfigure = "noise.input_nv"\nmax = 700\n')
    values = tmp_path / "values.csv"
    write_values(values, [("power", "tt", 52)])
    with pytest.raises(waves.InputError, match="no value for row noise"):
        datasheet_plots.rows_table(str(values), str(limits))
    write_values(values, [("noise", "tt", "n/a")])
    with pytest.raises(waves.InputError, match="not a number"):
        datasheet_plots.rows_table(str(values), str(limits))


def test_rows_replace_only_the_marked_section(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"intro\n{datasheet_plots.BEGIN}\nold\n{datasheet_plots.END}\nafter\n")
    datasheet_plots.write_rows(str(document), ["| a |", "|---|", "| 1 |"])
    assert document.read_text() == f"intro\n{datasheet_plots.BEGIN}\n| a |\n|---|\n| 1 |\n{datasheet_plots.END}\nafter\n"
    document.write_text("no markers\n")
    with pytest.raises(waves.InputError, match="markers"):
        datasheet_plots.write_rows(str(document), ["| a |"])

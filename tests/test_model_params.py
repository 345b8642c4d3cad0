# Block-run parameters of the model

import os
import sys

import pytest

from test_waves import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_params  # noqa: E402
import waves  # noqa: E402


def test_figures_read_each_name_once():
    print("figures among ngspice's own lines")
    log = "Doing analysis\nresistance = 4.01368E+06\nNote: gmin\ncapacitance_0 = 3.99e-11\n"
    assert model_params.figures(log, ["resistance", "capacitance_0"], "log") == {
        "resistance": 4.01368e6, "capacitance_0": 3.99e-11}


@pytest.mark.parametrize("log, message", [
    ("resistance = 4e6\nresistance = 4e6\n", "printed twice"),
    ("resistance = 4e6\n", "no capacitance_0"),
    ("resistance = 4e6\ncapacitance_0 = nan\n", "not finite"),
    ("resistance = \ncapacitance_0 = 1e-11\n", "no resistance"),
])
def test_bad_figures_fail(log, message):
    with pytest.raises(waves.InputError, match=message):
        model_params.figures(log, ["resistance", "capacitance_0"], "log")


def test_operating_point_limits():
    model_params.check_operating_point({"operating_cm": 0.019, "operating_dm": -0.0049}, "deck")
    for values in ({"operating_cm": 0.021, "operating_dm": 0.0}, {"operating_cm": -0.021, "operating_dm": 0.0},
                   {"operating_cm": 0.0, "operating_dm": 0.0051}, {"operating_cm": 0.0, "operating_dm": -0.0051}):
        with pytest.raises(waves.InputError):
            model_params.check_operating_point(values, "deck")


def test_channel_order_is_held(tmp_path):
    print("the project's channel, then one with the mixer ahead of the buffers")
    model_params.check_channel_order(ROOT)
    text = open(os.path.join(ROOT, "circuits", "hodra_channel.spice")).read()
    mixer = [line for line in text.splitlines() if line.startswith("xmix ")][0]
    moved = text.replace(mixer + "\n", "").replace("* buffers\n", "* buffers\n" + mixer + "\n")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "hodra_channel.spice").write_text(moved)
    with pytest.raises(waves.InputError, match="not in the order"):
        model_params.check_channel_order(str(tmp_path))


def test_written_file_holds_every_name_once(tmp_path):
    params = {name: float(index + 1) for index, name in enumerate(model_params.NAMES)}
    path = tmp_path / "params.txt"
    model_params.write(str(path), params, "tt")
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [name for name, _ in rows] == model_params.NAMES
    assert [float(value) for _, value in rows] == [params[name] for name in model_params.NAMES]
    assert len(model_params.NAMES) == 1 + 16 + 1 + 32 + 2 + 8

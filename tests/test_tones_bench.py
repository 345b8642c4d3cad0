# Two-tone bench: deck reading and model windows

import os
import sys

import numpy as np
import pytest

from test_waves import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import tones_bench  # noqa: E402
import waves  # noqa: E402

DECK = open(os.path.join(ROOT, "benches", "tones.sp")).read()


class Record:
    """Captures at known times, as a window record gives them."""

    def __init__(self, captures):
        self.captures = captures

    def capture(self, k):
        return self.captures[k - 1]


def test_deck_parameters_follow_the_deck():
    print("codes and release times of benches/tones.sp")
    codes = tones_bench.deck_parameters(DECK)
    assert (codes["long_pin"], codes["member_code"], codes["offset_code"], codes["gain_code"]) == (0, 2, 16, 6)
    assert codes["release"] == pytest.approx(21.5025e-6, rel=1e-9)
    assert codes["thaw"] == pytest.approx(1107.815e-6, rel=1e-9)


def test_deck_without_its_sources_fails():
    with pytest.raises(waves.InputError, match="no .param line"):
        tones_bench.deck_parameters(DECK.replace(".param", "* param"))
    with pytest.raises(waves.InputError, match="not in the form"):
        tones_bench.deck_parameters(DECK.replace("vfreeze freeze 0 pwl", "vfreeze freeze 0 dc"))


def test_clock_phase_from_the_first_capture():
    print("clock phase from captures half a tick after a rising edge, on either side of a tick")
    tick = 1 / 256e3
    assert tones_bench.clock_phase(Record([6 * tick + tick / 2 + 4e-9])) == pytest.approx(4e-9, abs=1e-12)
    assert tones_bench.clock_phase(Record([9 * tick + 3e-9])) == pytest.approx(tick / 2 + 3e-9, abs=1e-12)


def test_chip_edge_lateness_is_the_worst_edge():
    print("chip edges 1.8 ns after their ticks, one 15 ns late, in either order")
    tick = 1 / 256e3
    on_time = [k * tick + 1.8e-9 for k in (4, 9, 30)]
    late = 17 * tick + 15e-9
    for edges in (on_time + [late], [late] + on_time):
        assert tones_bench.chip_edge_lateness(edges, tick, 0.0) == pytest.approx(15e-9, abs=1e-13)
    assert tones_bench.chip_edge_lateness(on_time, tick, 1e-9) == pytest.approx(0.8e-9, abs=1e-13)


def test_chip_edge_past_the_limit_fails():
    print("a chip edge 96 ns after its tick, as a lost clock breakpoint gave")
    tick = 1 / 256e3
    with pytest.raises(waves.InputError, match="96.0 ns after its clock edge"):
        tones_bench.chip_edge_lateness([3 * tick + 2e-9, 1280 * tick + 96e-9], tick, 0.0)
    with pytest.raises(waves.InputError, match="no chip edges"):
        tones_bench.chip_edge_lateness([], tick, 0.0)


def test_model_windows_take_the_record_numbers(tmp_path):
    print("model windows captured a few ns from the record's, listed out of order")
    record = Record([1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    rows = {"time": np.array([3e-3 + 5e-9, 1e-3, 2e-3 - 5e-9, 5e-3, 4e-3]),
            "vout": np.array([0.3, 0.1, 0.2, 0.5, 0.4])}
    path = tones_bench.model_table(str(tmp_path / "model.txt"), record, rows, [4, 2])
    assert open(path).read() == "window vout\n4 0.4\n2 0.2\n"


def test_model_window_far_from_a_capture_fails(tmp_path):
    record = Record([1e-3, 2e-3])
    rows = {"time": np.array([1e-3, 2e-3 + 2e-6]), "vout": np.array([0.1, 0.2])}
    with pytest.raises(waves.InputError, match="window 2"):
        tones_bench.model_table(str(tmp_path / "model.txt"), record, rows, [1, 2])

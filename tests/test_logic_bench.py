"""Logic bench's own arithmetic"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402
from soncorepll import provenance  # noqa: E402
from logic_bench import Counts, T_REF  # noqa: E402

QUIET = {"window_phase": 0, "ack_event": 0, "ack_phase": 0, "count_pending": 0, "tracking": 0, "lock_pending": 0,
         "result": 0}


@pytest.fixture(autouse=True)
def fresh_tally(monkeypatch):
    monkeypatch.setattr(Counts, "checked", 0)
    monkeypatch.setattr(Counts, "errors", [])


def entry(index, edges, **outputs):
    return {"index": index, "div_edges": edges, "outputs": {**QUIET, **outputs}}


def window_trace(edge_s, result, taken=True, opened=2, closed=6, periods=10):
    """One edge a period at edge_s, a window from opened to closed and its count returned at the end."""
    counts = Counts()
    for k in range(periods):
        phase = int(opened <= k < closed)
        extra = {}
        if k == periods - 1:
            extra = {"ack_event": 1, "ack_phase": phase, "count_pending": int(taken), "result": result}
        counts.add(entry(k, [edge_s], window_phase=phase, **extra))
    return counts


def test_a_count_that_matches_its_window_passes():
    window_trace(15e-9, 4)
    assert Counts.checked == 1 and Counts.errors == []


@pytest.mark.parametrize("result", [3, 5, 8])
def test_a_count_off_its_window_is_named(result):
    window_trace(15e-9, result)
    assert Counts.checked == 1
    assert len(Counts.errors) == 1 and "holds 4 divided edges" in Counts.errors[0]
    assert f"counted {result}" in Counts.errors[0]


def test_an_edge_before_the_falling_edge_belongs_to_the_window_before():
    # Edges at 5 ns of periods 3 to 6 fall between the falling edges of periods 2 and 6
    window_trace(5e-9, 4)
    assert Counts.errors == []
    window_trace(T_REF / 2, 4)
    assert Counts.errors == []
    window_trace(T_REF / 2 - 1e-12, 3)
    assert len(Counts.errors) == 1


def test_a_lock_window_is_checked_while_tracking():
    counts = Counts()
    for k in range(10):
        phase = int(2 <= k < 6)
        extra = {"ack_event": 1, "ack_phase": phase, "tracking": 1, "lock_pending": 1, "result": 9} \
            if k == 9 else {}
        counts.add(entry(k, [15e-9], window_phase=phase, **extra))
    assert Counts.checked == 1 and "counted 9" in Counts.errors[0]


def test_a_result_that_the_logic_does_not_take_is_not_compared():
    window_trace(15e-9, 99, taken=False)
    assert Counts.checked == 0 and Counts.errors == []


def test_a_stale_phase_is_not_compared():
    counts = Counts()
    for k in range(10):
        phase = int(2 <= k < 6)
        extra = {"ack_event": 1, "ack_phase": 1 - phase, "count_pending": 1, "result": 99} if k == 9 else {}
        counts.add(entry(k, [15e-9], window_phase=phase, **extra))
    assert Counts.checked == 0


def test_a_count_before_any_window_fails():
    counts = Counts()
    counts.add(entry(0, [], ack_event=1, ack_phase=0, count_pending=1, result=0))
    assert len(Counts.errors) == 1 and "before a window had closed" in Counts.errors[0]


def test_the_count_saturates_as_the_counter_does():
    counts = Counts()
    for k in range(40):
        phase = int(1 <= k < 31)
        extra = {"ack_event": 1, "ack_phase": phase, "count_pending": 1, "result": logic_bench.COUNT_MAX} \
            if k == 39 else {}
        counts.add(entry(k, [1e-9 * j + 10.5e-9 for j in range(9)] + [1e-9 * j for j in range(9)],
                         window_phase=phase, **extra))
    assert Counts.errors == [] and Counts.checked == 1


# Corner files

def corner_root(tmp_path, recorded):
    folder = tmp_path / "soncorepll" / "corners"
    folder.mkdir(parents=True)
    for name in logic_bench.CORNERS:
        text = (ROOT / "tests" / "cases" / f"logic_corner_{name}.json").read_text()
        document = json.loads(text)
        if recorded is not None:
            document["inputs"] = recorded
        (folder / f"{name}.json").write_text(json.dumps(document))
    return tmp_path


DIGEST = {"netlist:build/xschem/ring_vco.spice": "a" * 64, "corner:tt": "b" * 64}


def test_missing_corner_files_stop_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="does not exist, run `make corners`"):
        logic_bench.load_corners()


def test_corner_files_without_a_digest_stop_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "ROOT", corner_root(tmp_path, None))
    with pytest.raises(logic_bench.BenchError, match="holds no digest"):
        logic_bench.load_corners()


def test_a_stale_corner_file_names_the_input_that_differs(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "ROOT", corner_root(tmp_path, DIGEST))
    monkeypatch.setattr(provenance, "inputs", lambda corner: {**DIGEST, "netlist:build/xschem/ring_vco.spice": "c" * 64})
    with pytest.raises(logic_bench.BenchError, match="netlist:build/xschem/ring_vco.spice differs"):
        logic_bench.load_corners()


def test_corner_files_that_match_their_inputs_load(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "ROOT", corner_root(tmp_path, DIGEST))
    monkeypatch.setattr(provenance, "inputs", lambda corner: dict(DIGEST))
    corners = logic_bench.load_corners()
    assert sorted(corners) == sorted(logic_bench.CORNERS)

"""Plot scripts"""

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
VDD = 1.8


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"doc/plots/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tuning_curves = load("tuning_curves")
lock_transient = load("lock_transient")


def straight():
    return json.loads((CASES / "corner_straight.json").read_text())


def written(tmp_path, document):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(document))
    return path


# Tuning curves from a corner file

def test_bands_are_read_in_mhz_with_the_window_and_command():
    curves, window, command = tuning_curves.read_bands(CASES / "corner_straight.json")
    document = straight()
    assert sorted(curves) == [entry["band"] for entry in document["bands"]]
    assert curves[0][0] == pytest.approx((0.4, 290.0))
    assert curves[0][1] == pytest.approx((0.6, 410.0))
    assert window == pytest.approx((0.6, 1.1))
    assert command == document["generated_by"]


def test_points_are_sorted_by_vctrl(tmp_path):
    document = straight()
    entry = document["bands"][1]
    entry["vctrl"], entry["freq_hz"] = entry["vctrl"][::-1], entry["freq_hz"][::-1]
    curves, _, _ = tuning_curves.read_bands(written(tmp_path, document))
    levels = [point[0] for point in curves[1]]
    assert levels == sorted(levels)
    assert curves[1][0] == pytest.approx((0.4, 380.0))


@pytest.mark.parametrize("name", ["corner_missing.json", "corner_garbled.json", "corner_nan.json"])
def test_a_missing_garbled_or_nan_corner_file_fails(name):
    with pytest.raises(SystemExit):
        tuning_curves.read_bands(CASES / name)


@pytest.mark.parametrize("change", ["short", "uneven", "twice", "no_bands", "no_taps", "no_command"])
def test_a_corner_file_without_whole_bands_fails(tmp_path, change):
    document = straight()
    if change == "short":
        document["bands"][0]["vctrl"] = document["bands"][0]["vctrl"][:1]
        document["bands"][0]["freq_hz"] = document["bands"][0]["freq_hz"][:1]
    elif change == "uneven":
        document["bands"][0]["freq_hz"] = document["bands"][0]["freq_hz"][:-1]
    elif change == "twice":
        document["bands"][1]["band"] = 0
    elif change == "no_bands":
        document["bands"] = []
    elif change == "no_taps":
        del document["taps"]
    else:
        del document["generated_by"]
    with pytest.raises(SystemExit):
        tuning_curves.read_bands(written(tmp_path, document))


def test_tuning_plot_is_written(tmp_path):
    output = tmp_path / "tuning.png"
    tuning_curves.main([str(CASES / "corner_straight.json"), str(output)])
    assert output.stat().st_size > 1000


# Lock transient from a settling run

def square(time, edges, width=5e-9, rise=100e-12):
    value = np.zeros(time.size)
    for edge in edges:
        value += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1)
    return VDD * value


def settling(offset, count=12):
    time = np.arange(0, 10e-9 + count * 20e-9, 5e-12)
    ref = 10e-9 + 20e-9 * np.arange(count)
    return {"time": time, "v(xcore.ref_pfd)": square(time, ref), "v(div_clk)": square(time, ref + offset),
            "v(xcore.vctrl)": np.full(time.size, 0.9)}


@pytest.mark.parametrize("offset", [35e-12, -35e-12, 70e-12])
def test_phase_error_is_the_divided_edge_less_the_reference_edge(offset):
    times, errors = lock_transient.phase_errors(settling(offset), VDD)
    assert len(errors) == 6
    assert errors == pytest.approx([offset * 1e12] * 6, abs=0.5)
    assert times[0] == pytest.approx(0.130, abs=1e-4)


def test_divided_edges_out_of_reach_give_no_phase_error():
    waves = settling(0.0)
    waves["v(div_clk)"] = square(waves["time"], 10e-9 + 20e-9 * np.arange(4))
    _, errors = lock_transient.phase_errors(waves, VDD)
    assert errors == []


def write_record(path, waves, names):
    table = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_lock_plot_is_written(tmp_path):
    waves = settling(35e-12)
    record = tmp_path / "settling.txt"
    write_record(record, waves, list(waves))
    output = tmp_path / "lock.png"
    lock_transient.main([str(record), str(output), "--title", "synthetic settling run"])
    assert output.stat().st_size > 1000


def test_a_record_without_vctrl_fails(tmp_path):
    waves = settling(35e-12)
    record = tmp_path / "settling.txt"
    write_record(record, waves, ["time", "v(xcore.ref_pfd)", "v(div_clk)"])
    with pytest.raises(SystemExit, match="vctrl"):
        lock_transient.read_run(record)


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_text.txt", "missing.txt"])
def test_an_empty_garbled_or_missing_record_fails(name):
    with pytest.raises(SystemExit):
        lock_transient.read_run(CASES / name)

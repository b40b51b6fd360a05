"""Loop bench helpers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def reference_edges(pwl):
    values = [float(word) for word in pwl[len("pwl("):-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rising = np.flatnonzero((levels[:-1] == 0) & (levels[1:] > 0))
    return times[rising]


def test_reference_keeps_its_period_and_moves_after_the_first_compared_edge():
    edges = reference_edges(loop.reference_pwl(1.8, 2e-9, 400e-9))
    assert np.allclose(np.diff(edges[:6]), loop.T_REF)
    moved = edges[edges > loop.T_FIRST - 1e-9]
    assert moved[0] == pytest.approx(loop.T_FIRST + 2e-9)
    assert np.allclose(np.diff(moved), loop.T_REF)


def test_reference_moves_the_other_way_for_a_negative_shift():
    edges = reference_edges(loop.reference_pwl(1.8, -3e-9, 400e-9))
    assert edges[edges > loop.T_CLOSE][0] == pytest.approx(loop.T_FIRST - 3e-9)


def test_first_error_is_feedback_minus_reference():
    time = np.linspace(0, 250e-9, 250001)

    def square(edges):
        return np.where(np.any([(time >= edge) & (time < edge + 5e-9) for edge in edges], axis=0), 1.8, 0.0)

    ref = [loop.T_FIRST - 20e-9 * k for k in range(8, 0, -1)] + [loop.T_FIRST, loop.T_FIRST + 20e-9]
    late = [loop.T_RESTART + 2e-9, loop.T_FIRST + 2.3e-9, loop.T_FIRST + 22.3e-9]
    waves = {"time": time, "v(xcore.ref_pfd)": square(ref), "v(div_clk)": square(late)}
    assert loop.initial_error(waves, 1.8) == pytest.approx(2.3e-9, abs=2e-12)
    early = [loop.T_RESTART + 2e-9, loop.T_FIRST - 1.6e-9, loop.T_FIRST + 18.4e-9]
    waves["v(div_clk)"] = square(early)
    assert loop.initial_error(waves, 1.8) == pytest.approx(-1.6e-9, abs=2e-12)


def test_first_error_fails_without_a_divided_edge():
    time = np.linspace(0, 200e-9, 2001)
    waves = {"time": time, "v(xcore.ref_pfd)": np.where(time % 20e-9 < 10e-9, 1.8, 0.0),
             "v(div_clk)": np.where(time < 100e-9, 1.8 * (time % 20e-9 < 10e-9), 0.0)}
    with pytest.raises(loop.BenchError):
        loop.initial_error(waves, 1.8)


def test_spur_is_given_only_for_extracted_pfd_and_pump(tmp_path, monkeypatch):
    listing = tmp_path / "cells.spice"
    listing.write_text('.include "/p/build/xschem/pfd.spice"\n.include "/p/build/xschem/charge_pump.spice"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(listing))
    assert not loop.drawn(["pfd", "charge_pump"])
    listing.write_text('.include "/p/build/extracted/pfd.spice"\n.include "/p/build/xschem/charge_pump.spice"\n')
    assert not loop.drawn(["pfd", "charge_pump"])
    listing.write_text('.include "/p/build/extracted/pfd.spice"\n.include "/p/build/extracted/charge_pump.spice"\n')
    assert loop.drawn(["pfd", "charge_pump"])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert not loop.drawn(["pfd", "charge_pump"])

"""Verilated pll_ctrl harness"""

import subprocess
from pathlib import Path

import pytest

from soncorepll import model
from soncorepll.closed_loop import cold_start, run
from soncorepll.logic import (BAND, CALFAIL, CTRL, CTRL_ENABLE, CTRL_MANUAL, N, STATUS, STATUS_BUSY,
                              STATUS_LOCKED, TRIM, Logic, LogicError)

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def logic():
    built = subprocess.run(["make", "--no-print-directory", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, f"make logic failed:\n{built.stdout}{built.stderr}"
    harness = Logic()
    yield harness
    harness.close()


def test_reset_values(logic):
    logic.reset()
    assert logic.apb_read(N) == (20, False)
    assert logic.apb_read(TRIM) == (16, False)
    assert logic.apb_read(CALFAIL) == (0, False)
    outputs = logic.cycle()
    assert (outputs["enable"], outputs["out_enable"], outputs["hold"], outputs["n"]) == (0, 0, 1, 20)


def test_write_then_read_back(logic):
    logic.reset()
    assert logic.apb_write(N, 15) is False
    assert logic.apb_read(N) == (15, False)
    assert logic.apb_write(BAND, 6) is False
    assert logic.apb_read(BAND) == (6, False)
    assert logic.cycle()["n"] == 15


def test_refused_write_keeps_the_old_value(logic):
    logic.reset()
    logic.apb_write(N, 13)
    for value in (0, 11, 21, 31):
        assert logic.apb_write(N, value) is True
        assert logic.apb_read(N) == (13, False)


def test_unmapped_address_is_refused(logic):
    logic.reset()
    assert logic.apb_write(0x18, 5) is True
    assert logic.apb_read(0x18) == (0, True)
    assert logic.apb_read(0x06) == (0, True)


def test_write_while_busy_is_refused(logic):
    logic.reset()
    logic.apb_write(N, 14)
    logic.apb_write(CTRL, CTRL_ENABLE | CTRL_MANUAL)
    assert logic.apb_read(STATUS)[0] & STATUS_BUSY
    assert logic.apb_write(N, 16) is True
    assert logic.apb_write(TRIM, 9) is True
    assert logic.apb_read(N) == (14, False)
    assert logic.apb_read(TRIM) == (16, False)


def test_manual_start_locks_on_an_aligned_clock(logic):
    logic.reset()
    logic.idle_edges = (0.4e-9,)
    logic.apb_write(CTRL, CTRL_ENABLE | CTRL_MANUAL)
    for _ in range(400):
        outputs = logic.cycle((0.4e-9,))
    assert outputs["locked"] == 1
    assert outputs["out_enable"] == 1
    assert logic.apb_read(STATUS)[0] & STATUS_LOCKED


def test_edge_outside_the_period_is_refused(logic):
    with pytest.raises(LogicError, match="outside the reference period"):
        logic.cycle((20e-9,))


def test_missing_build_fails_clearly(tmp_path):
    with pytest.raises(LogicError, match="make logic"):
        Logic(library=tmp_path / "libpll_ctrl.so")


def test_cold_start_around_the_model(logic):
    logic.reset()
    corner = model.Corner.load(ROOT / "tests" / "cases" / "logic_corner_tt.json")
    logic.apb_write(N, 20)
    trace = run(logic, model.Loop(corner, n=20), 1300, stop=lambda entry: entry["outputs"]["locked"],
                actions={0: lambda harness: harness.queue_write(CTRL, CTRL_ENABLE)})
    assert trace[-1]["outputs"]["locked"] == 1
    assert len(trace) * 20e-9 < 25e-6
    assert logic.apb_read(CALFAIL) == (0, False)


def test_cold_start_counts_from_the_start_write(logic):
    logic.reset()
    corner = model.Corner.load(ROOT / "tests" / "cases" / "logic_corner_ss.json")
    cycles = cold_start(logic, model.Loop(corner, n=12), 12, 1300)
    assert cycles is not None and 900 < cycles < 1250


def test_cold_start_reports_no_lock(logic):
    logic.reset()
    corner = model.Corner.load(ROOT / "tests" / "cases" / "logic_corner_tt.json")
    assert cold_start(logic, model.Loop(corner, n=20, ring_scale=0.5), 20, 1300) is None


def test_cold_start_takes_the_step_lengths(logic):
    logic.reset()
    corner = model.Corner.load(ROOT / "tests" / "cases" / "logic_corner_tt.json")
    cycles = cold_start(logic, model.Loop(corner, n=16), 16, 1300)
    print(f"lock flag {cycles} cycles after the start write")

    # Add the cycle in which the write raises enable to the 912 of the steps
    assert cycles == 913


@pytest.mark.parametrize("hold_lag_s", [0.0, 0.3e-9])
def test_hold_and_preset_fall_with_sync_a_period_before_the_restart(logic, hold_lag_s):
    logic.reset()
    corner = model.Corner.load(ROOT / "tests" / "cases" / "logic_corner_tt.json")
    logic.apb_write(N, 16)
    loop = model.Loop(corner, n=16, ring_scale=1.1, hold_lag_s=hold_lag_s)
    trace = run(logic, loop, 1300, stop=lambda entry: entry["outputs"]["locked"],
                actions={0: lambda harness: harness.queue_write(CTRL, CTRL_ENABLE)})

    # Read the controls from the period before sync to the restart
    sync = next(k for k, entry in enumerate(trace) if entry["controls"]["sync"])
    window = trace[sync - 1:sync + 4]
    table = {name: [entry["controls"][name] for entry in window] for name in ("sync", "hold", "preset_mid", "boost")}
    compared = next(k for k, entry in enumerate(trace) if entry["phase_error_s"] is not None)
    print(f"controls from the period before sync {table}, first pair in period {compared - sync} after sync, "
          f"{trace[compared]['phase_error_s'] * 1e9:.2f} ns")
    assert table == {"sync": [0, 1, 1, 0, 0], "hold": [1, 1, 1, 0, 0], "preset_mid": [1, 1, 1, 0, 0],
                     "boost": [0, 1, 1, 1, 1]}

    # Compare the restart edge, a period after sync falls, with the divided edge after the lag
    assert compared == sync + 3
    assert trace[compared]["phase_error_s"] == pytest.approx(corner.restart_lag_s, abs=0.1e-9)

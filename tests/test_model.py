"""Loop model tests"""

import json
import time
from pathlib import Path

import numpy as np
import pytest

from soncorepll import gentable, model
from soncorepll.model import Controls, Corner, CornerError, Loop

CASES = Path(__file__).parent / "cases"
STRAIGHT = CASES / "corner_straight.json"
PS = 1e-12

# Code of the straight corner's pump (trim x 1.25 uA) that crosses near 2 MHz on its 600 MHz/V curves
TRIM = 26
ICP = TRIM * 1.25e-6


@pytest.fixture(scope="module")
def straight():
    return Corner.load(STRAIGHT)


@pytest.fixture(scope="module")
def straight_table():
    # Straight curves need no curvature correction, so every bin holds 64 K
    return [round(64 * model.straight_count_difference(span=0.5))] * 8


def corner_data(gain_hz_v=600e6, centres_mhz=(560, 650, 740, 830, 920, 1010, 1100, 1190)):
    data = json.loads(STRAIGHT.read_text())
    for entry, centre in zip(data["bands"], centres_mhz):
        entry["freq_hz"] = [centre * 1e6 + gain_hz_v * (v - 0.85) for v in entry["vctrl"]]
    return data


def close_to_plan(figures):
    return abs(figures["bw_mhz"] - 2.0) < 0.05 and abs(figures["pm_deg"] - 61.9) < 0.5


# Open-loop gain

def test_plan_values_give_two_megahertz_and_62_degrees():
    figures = model.nominal_gain(n=20, kvco_hz=960e6).figures()
    print(f"nominal loop: {figures}")
    assert figures["bw_mhz"] == pytest.approx(2.0, abs=0.02)
    assert figures["pm_deg"] == pytest.approx(61.9, abs=0.1)
    assert figures["pm_delay_deg"] == pytest.approx(54.7, abs=0.1)
    assert figures["f3db_mhz"] > figures["bw_mhz"]
    assert close_to_plan(figures)


@pytest.mark.parametrize("fault", ["icp_doubled", "kvco_doubled", "c1_c2_swapped", "kvco_halved"])
def test_a_wrong_parameter_moves_the_figures_past_the_tolerance(fault):
    gain = model.nominal_gain(n=20, kvco_hz=960e6)
    if fault == "icp_doubled":
        gain.icp *= 2
    elif fault == "kvco_doubled":
        gain.kvco *= 2
    elif fault == "kvco_halved":
        gain.kvco /= 2
    else:
        gain.c1, gain.c2 = gain.c2, gain.c1
    figures = gain.figures()
    print(f"{fault}: bw {figures['bw_mhz']:.3f} MHz, pm {figures['pm_deg']:.1f} deg")
    assert not close_to_plan(figures)


def test_boosted_loop_crosses_at_twice_the_frequency_with_the_same_margin():
    normal = model.nominal_gain()
    boosted = normal.boosted(r1b=14.0e3)
    assert boosted.crossover_hz() == pytest.approx(2 * normal.crossover_hz(), rel=0.01)
    assert boosted.phase_margin_deg() == pytest.approx(normal.phase_margin_deg(), abs=0.1)
    assert boosted.phase_margin_deg(delay=True) < normal.phase_margin_deg(delay=True)


def test_phase_step_of_the_linear_loop_settles_and_frequency_step_returns_to_zero():
    gain = model.nominal_gain()
    t = np.linspace(0, 5e-6, 2001)
    _, phase = model.step_response(gain, "phase", 1e-9, t)
    _, frequency = model.step_response(gain, "frequency", 1e-3, t)
    assert phase[0] == pytest.approx(1e-9, rel=1e-3)
    assert abs(phase[-1]) < 1e-12
    assert frequency[1] > 0 and abs(frequency[-1]) < 0.01 * np.max(np.abs(frequency))


# Corner files

def test_straight_corner_loads(straight):
    assert straight.vdd == 1.8 and straight.tap("mid") == 0.85
    assert float(straight.curve(5)(0.85)) == pytest.approx(1010e6)
    up, dn = straight.pump_current(TRIM, 0.85)
    assert up == pytest.approx(ICP) and dn == pytest.approx(ICP)
    up, dn = straight.pump_current(TRIM, 0.85, boost=True)
    assert up == pytest.approx(4 * ICP)


def test_pump_falls_to_zero_past_the_measured_range(straight):
    up_edge, _ = straight.pump_current(TRIM, 1.3)
    up_past, _ = straight.pump_current(TRIM, 1.55)
    up_rail, _ = straight.pump_current(TRIM, 1.8)
    _, dn_rail = straight.pump_current(TRIM, 0.0)
    _, dn_past = straight.pump_current(TRIM, 0.2)
    assert up_edge == pytest.approx(ICP)
    assert up_past == pytest.approx(ICP / 2)
    assert up_rail == 0.0 and dn_rail == 0.0
    assert dn_past == pytest.approx(ICP / 2)


@pytest.mark.parametrize("name", ["corner_missing.json", "corner_garbled.json", "corner_nan.json"])
def test_bad_corner_files_are_refused(name):
    with pytest.raises(CornerError) as caught:
        Corner.load(CASES / name)
    print(f"{name}: {caught.value}")
    assert isinstance(caught.value, ValueError)
    assert name in str(caught.value)


def edit_missing_key(data):
    del data["filter"]["c2"]


def edit_missing_top(data):
    del data["restart_lag_s"]


def edit_falling_vctrl(data):
    data["bands"][3]["vctrl"] = [0.4, 0.6, 0.6, 1.1, 1.3]


def edit_negative_current(data):
    data["pump"]["dn_a"][1][0] = -3.2e-5


def edit_seven_bands(data):
    data["bands"].pop()


def edit_text_value(data):
    data["vdd"] = "1.8"


def edit_delivered_too_large(data):
    data["pump"]["delivered"]["16"]["boost_up"] = 1.5


def edit_delivered_unknown_leg(data):
    data["pump"]["delivered"]["16"] = {"boost": 0.8, "up": 1.0, "dn": 1.0, "boost_dn": 1.0}


def edit_delivered_code_not_simulated(data):
    data["pump"]["delivered"]["32"] = data["pump"]["delivered"]["16"]


def edit_boost_offset_missing(data):
    del data["pump"]["delivered"]["16"]["boost_offset_c"]


def edit_boost_offset_text(data):
    data["pump"]["delivered"]["16"]["boost_offset_c"] = "-7 fC"


def edit_boost_offset_nan(data):
    data["pump"]["delivered"]["16"]["boost_offset_c"] = float("nan")


def edit_boost_offset_in_femtocoulombs(data):
    data["pump"]["delivered"]["16"]["boost_offset_c"] = -7.0


def edit_boost_offset_without_boost_legs(data):
    data["pump"]["delivered"]["16"] = {"up": 1.0, "dn": 1.0, "boost_offset_c": -7e-15}


@pytest.mark.parametrize("edit", [edit_missing_key, edit_missing_top, edit_falling_vctrl, edit_negative_current,
                                  edit_seven_bands, edit_text_value, edit_delivered_too_large,
                                  edit_delivered_unknown_leg, edit_delivered_code_not_simulated,
                                  edit_boost_offset_missing, edit_boost_offset_text, edit_boost_offset_nan,
                                  edit_boost_offset_in_femtocoulombs, edit_boost_offset_without_boost_legs])
def test_broken_corner_figures_are_refused(tmp_path, edit):
    data = json.loads(STRAIGHT.read_text())
    edit(data)
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CornerError) as caught:
        Corner.load(path)
    print(f"{edit.__name__}: {caught.value}")


# Calibration

def test_calibration_on_straight_curves_picks_the_centre_band_and_its_trim(straight, straight_table):
    result = model.calibrate(model.curve_count(straight, 20), 20, straight_table)
    print(result)
    assert result.fail is None
    assert (result.band, result.trim, result.c1, result.c2) == (5, TRIM, 110, 148)
    assert [step[:3] for step in result.steps] == [
        (4, "mid", 32), (6, "mid", 32), (5, "mid", 32), (5, "mid", 32), (6, "mid", 32),
        (5, "low", 128), (5, "high", 128)]
    # Allow for the code's step, 25.6 rounding to 26
    figures = model.loop_figures(straight, 20, result)
    assert figures["bw_mhz"] == pytest.approx(2.0 * TRIM / 25.6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(61.9, abs=0.15)


def test_calibration_with_the_generated_table_keeps_the_band(straight):
    result = model.calibrate(model.curve_count(straight, 20), 20)
    assert result.fail is None and result.band == 5
    assert result.trim == (model.KG[3] + 2 * 38) // (4 * 38)


def test_too_slow_ring_fails_with_no_band(straight):
    result = model.calibrate(model.curve_count(straight, 20, ring_scale=0.5), 20)
    assert result.band == 7 and result.fail == "no_band" and not result.retried


def test_bracket_miss_retries_the_neighbour_once():
    counts = {(6, "low"): 110, (6, "high"): 126, (7, "low"): 120, (7, "high"): 150}

    def count(band, tap, cycles):
        if tap == "mid":
            return 31 if band <= 6 else 33
        return counts[band, tap]

    result = model.calibrate(count, 20)
    assert result.retried and result.band == 7 and result.fail is None
    assert (result.c1, result.c2) == (120, 150)


def test_far_off_gain_fails_with_trim_range():
    corner = Corner.from_dict(corner_data(150e6, (850, 900, 950, 1000, 1050, 1100, 1150, 1200)))
    result = model.calibrate(model.curve_count(corner, 20), 20)
    print(result)
    assert result.band == 3 and result.fail == "trim_range"


@pytest.mark.parametrize("here, faster, chosen", [(32, 34, 3), (31, 33, 3), (30, 33, 4), (29, 32, 4)])
def test_band_edge_takes_the_slower_band_on_a_tie(here, faster, chosen):
    def count(band, tap, cycles):
        if tap == "mid":
            if band <= 3:
                return here - 2 * (3 - band)
            return faster + 2 * (band - 4)
        return {"low": 100, "high": 150}[tap]

    assert model.calibrate(count, 20).band == chosen


def test_stopped_count_fails_with_count_timeout():
    result = model.calibrate(lambda band, tap, cycles: None if tap == "high" else 30, 20)
    assert result.fail == "count_timeout"
    assert result.steps[-1] == (7, "high", 128, None)


def test_calibrated_figures_stay_near_target_on_every_n(straight, straight_table):
    for n in range(12, 21):
        result = model.calibrate(model.curve_count(straight, n), n, straight_table)
        figures = model.loop_figures(straight, n, result)
        print(f"N = {n}: band {result.band}, trim {result.trim}, bw {figures['bw_mhz']:.2f} MHz")
        assert 1.8 <= figures["bw_mhz"] <= 2.2 and figures["pm_deg"] >= 61


# Time step

def test_loop_locks_from_a_two_nanosecond_error(straight):
    errors = model.acquisition(straight, 5, TRIM, n=20, phase_error_s=2e-9, cycles=200)
    print(f"first errors {np.round(errors[:4] / PS)} ps, last {errors[-1] / PS:.3f} ps")
    assert errors[0] > 1.5e-9
    assert np.all(np.isfinite(errors))
    assert np.max(np.abs(errors[-20:])) < 1 * PS


def test_loop_locks_when_the_divided_edge_leads_at_the_close(straight):
    errors = model.acquisition(straight, 5, TRIM, n=20, phase_error_s=-2e-9, cycles=200)
    print(f"first errors {np.round(errors[:4] / PS)} ps, last {errors[-1] / PS:.3f} ps")
    assert errors[0] == pytest.approx(-2e-9, abs=1 * PS)
    assert np.all(np.isfinite(errors))
    assert np.max(np.abs(errors[-20:])) < 1 * PS


def test_loop_runs_a_thousand_cycles_in_well_under_a_second(straight):
    loop = Loop(straight, n=20, phase0_s=2e-9)
    started = time.process_time()
    for k in range(1000):
        loop.step(Controls(hold=False, boost=k < 64, band=5, trim=TRIM))
    elapsed = time.process_time() - started
    print(f"1000 cycles in {elapsed:.3f} s of CPU")
    assert elapsed < 0.5


def test_hold_keeps_the_phase_and_vctrl_still(straight):
    vlock = straight.curve(5).voltage(1e9)
    loop = Loop(straight, n=20, vctrl0=vlock, phase0_s=1e-9)
    cycles = [loop.step(Controls(hold=True, band=5, trim=TRIM)) for _ in range(50)]
    edges = np.array([cycle.div_edges[0] for cycle in cycles])
    assert all(len(cycle.div_edges) == 1 and cycle.phase_error_s is None for cycle in cycles)
    assert np.ptp(edges) < 0.1 * PS and edges[0] == pytest.approx(1e-9, abs=1 * PS)
    assert cycles[-1].vctrl == pytest.approx(vlock, abs=1e-12)
    assert not any(cycle.late for cycle in cycles)


def test_late_follows_the_error_against_the_threshold(straight):
    vlock = straight.curve(5).voltage(1e9)
    for error, late in [(1.0e-9, False), (2.0e-9, True), (-1.0e-9, False), (-2.0e-9, True)]:
        loop = Loop(straight, n=20, vctrl0=vlock, phase0_s=error)
        cycle = loop.step(Controls(hold=False, band=5))
        print(f"error {error / PS:.0f} ps: late {cycle.late}, compared {cycle.phase_error_s / PS:.1f} ps")
        assert cycle.late == late
        assert cycle.phase_error_s == pytest.approx(error, abs=50 * PS)


def test_pump_compliance_slows_the_charge_near_the_rail(straight):
    data = json.loads(STRAIGHT.read_text())
    data["pump"]["vctrl"] = [0.4, 0.9]
    narrow = Corner.from_dict(data)
    rises = []
    for corner in (straight, narrow):
        loop = Loop(corner, n=20, vctrl0=1.2, phase0_s=5e-9)
        rises.append(loop.step(Controls(hold=False, boost=True, band=5, trim=TRIM)).vctrl - 1.2)
    print(f"vctrl rise {rises[0] * 1e3:.1f} mV with the full pump, {rises[1] * 1e3:.1f} mV near compliance")
    assert 0.6 < rises[1] / rises[0] < 0.8


def test_pulses_deliver_the_fraction_that_the_corner_gives_at_the_code(straight):
    assert straight.delivered[TRIM] == {"up": 1.0, "dn": 1.0, "boost_up": 1.0, "boost_dn": 1.0, "boost_offset_c": 0.0}
    data = json.loads(STRAIGHT.read_text())
    data["pump"]["delivered"][str(TRIM)].update(boost_up=0.8, up=0.75)
    partial = Corner.from_dict(data)
    assert Corner.from_dict(partial.to_dict()).delivered == partial.delivered
    assert partial.pump_current(TRIM, 0.85, boost=True) == straight.pump_current(TRIM, 0.85, boost=True)

    # Compare the charge of one boosted UP pulse with the fraction times current times width
    vlock = straight.curve(5).voltage(1e9)
    for corner, fraction in ((straight, 1.0), (partial, 0.8)):
        loop = Loop(corner, n=20, vctrl0=vlock, phase0_s=2e-9)
        cycle = loop.step(Controls(hold=False, boost=True, band=5, trim=TRIM))
        charge = loop.c1 * (loop.vp - vlock) + loop.c2 * (loop.vc - vlock)
        expected = fraction * 4 * ICP * cycle.pumped_s
        print(f"fraction {fraction}: {charge * 1e15:.2f} fC over {cycle.pumped_s / PS:.0f} ps, "
              f"{expected * 1e15:.2f} fC expected")
        assert charge == pytest.approx(expected, rel=1e-6)


def test_a_negative_boost_offset_loads_and_a_normal_only_code_refuses_boost(straight):
    data = json.loads(STRAIGHT.read_text())
    data["pump"]["delivered"][str(TRIM)]["boost_offset_c"] = -7.5e-15
    data["pump"]["delivered"]["12"] = {"up": 0.97, "dn": 0.98}
    corner = Corner.from_dict(data)
    assert corner.boost_offset(TRIM) == -7.5e-15
    assert Corner.from_dict(corner.to_dict()).delivered == corner.delivered
    assert corner.near_lock_current(12, 0.85) == pytest.approx((0.97 * 12 * 1.25e-6, 0.98 * 12 * 1.25e-6))
    with pytest.raises(CornerError) as caught:
        corner.pulse_current(12, 0.85, boost=True)
    print(caught.value)
    with pytest.raises(CornerError):
        corner.boost_offset(12)


def boosted_phase_error(corner, boost=True, cycles=300):
    """Mean phase error over the last 20 of cycles closed at the lock voltage of band 5 at 1 GHz."""
    loop = Loop(corner, n=20, vctrl0=corner.curve(5).voltage(1e9), phase0_s=0.0)
    errors = [loop.step(Controls(hold=False, boost=boost, band=5, trim=TRIM)).phase_error_s for _ in range(cycles)]
    return float(np.mean(errors[-20:]))


@pytest.mark.parametrize("offset_c", [-8e-15, 8e-15])
def test_boost_offset_moves_the_boosted_phase_error_by_its_charge_over_the_boosted_current(straight, offset_c):
    data = json.loads(STRAIGHT.read_text())
    data["pump"]["delivered"][str(TRIM)]["boost_offset_c"] = offset_c
    moved = Corner.from_dict(data)
    reference = boosted_phase_error(straight)
    error = boosted_phase_error(moved)

    # The pump must return the offset every cycle, so the leg that does it leads by the charge over its current
    expected = -offset_c / (4 * ICP)
    print(f"offset {offset_c * 1e15:+.1f} fC: boosted phase error {error / PS:+.2f} ps against "
          f"{reference / PS:+.2f} ps with none, {expected / PS:+.2f} ps expected")
    assert error - reference == pytest.approx(expected, rel=0.05)

    # Tracking with boost low carries no offset
    assert boosted_phase_error(moved, boost=False) == pytest.approx(boosted_phase_error(straight, boost=False),
                                                                    abs=0.1 * PS)


def test_bandwidth_follows_the_delivered_charge_and_not_the_static_current(straight):
    calibration = model.calibrate(model.curve_count(straight, 20), 20)
    whole = model.loop_figures(straight, 20, calibration)
    data = json.loads(STRAIGHT.read_text())
    data["pump"]["delivered"][str(calibration.trim)].update(up=0.75, dn=0.75)
    short = model.loop_figures(Corner.from_dict(data), 20, calibration)
    print(f"trim {calibration.trim}: {whole['bw_mhz']:.3f} MHz delivering all, {short['bw_mhz']:.3f} MHz at 0.75")
    assert short["icp_ua"] == pytest.approx(0.75 * whole["icp_ua"], rel=1e-9)
    assert short["bw_mhz"] < 0.85 * whole["bw_mhz"]


def test_a_code_with_no_pump_figure_is_refused(straight):
    calibration = model.calibrate(model.curve_count(straight, 20), 20)
    data = json.loads(STRAIGHT.read_text())
    del data["pump"]["delivered"][str(calibration.trim)]
    with pytest.raises(CornerError) as caught:
        model.loop_figures(Corner.from_dict(data), 20, calibration)
    print(caught.value)

    # Drop the code's static currents too, so no other code may stand in
    data = json.loads(STRAIGHT.read_text())
    keep = [index for index, code in enumerate(data["pump"]["trim"]) if code != calibration.trim]
    for key in ("trim", "up_a", "dn_a", "boost_up_a", "boost_dn_a"):
        data["pump"][key] = [data["pump"][key][index] for index in keep]
    del data["pump"]["delivered"][str(calibration.trim)]
    with pytest.raises(CornerError) as caught:
        model.loop_figures(Corner.from_dict(data), 20, calibration)
    print(caught.value)


def test_an_open_bit_2_leg_moves_the_bandwidth_at_a_code_with_bit_2(straight):
    # Lose the bit-2 leg's current in every code that holds it
    data = json.loads(STRAIGHT.read_text())
    codes = data["pump"]["trim"]
    for key in ("up_a", "dn_a", "boost_up_a", "boost_dn_a"):
        data["pump"][key] = [[value * (1 - (code & 4) / code) for value in row]
                             for code, row in zip(codes, data["pump"][key])]
    broken = Corner.from_dict(data)

    moved = []
    for n in range(12, 21):
        calibration = model.calibrate(model.curve_count(straight, n), n)
        good = model.loop_figures(straight, n, calibration)["bw_mhz"]
        bad = model.loop_figures(broken, n, calibration)["bw_mhz"]
        print(f"N = {n}, trim {calibration.trim}: {good:.3f} MHz, {bad:.3f} MHz with bit 2 open")
        if calibration.trim & 4:
            moved.append(bad / good)
        else:
            assert bad == pytest.approx(good)
    assert moved and max(moved) < 0.9


def test_ring_scale_matches_a_curve_scaled_by_the_same_factor(straight):
    data = json.loads(STRAIGHT.read_text())
    for entry in data["bands"]:
        entry["freq_hz"] = [1.02 * value for value in entry["freq_hz"]]
    faster = Corner.from_dict(data)
    scaled = model.acquisition(straight, 5, TRIM, phase_error_s=2e-9, boost_cycles=20, cycles=60, ring_scale=1.02)
    redrawn = model.acquisition(faster, 5, TRIM, phase_error_s=2e-9, boost_cycles=20, cycles=60)
    print(f"largest difference {np.max(np.abs(scaled - redrawn)) / PS:.2e} ps over {scaled.size} cycles")
    assert np.allclose(scaled, redrawn, rtol=0, atol=0.01 * PS)


def test_sync_restarts_the_divider_on_the_edge_after_it_falls(straight):
    loop = Loop(straight, n=20, phase0_s=7e-9)
    sequence = [Controls(sync=True, band=5)] * 2 + [Controls(band=5)] * 2
    edges = [loop.step(controls).div_edges for controls in sequence]
    print(f"divided edges around sync {edges}")

    # Run through the first sync period, stop at the end of the next cycle, restart a period after sync
    assert edges[0] == [pytest.approx(7e-9, abs=1 * PS)]
    assert edges[1] == [] and edges[2] == []
    assert edges[3] == [pytest.approx(straight.restart_lag_s)]


def test_sync_too_short_to_stop_the_chain_gives_no_restart(straight):
    loop = Loop(straight, n=20, phase0_s=1e-9)
    sequence = [Controls(band=5), Controls(sync=True, band=5)] + [Controls(band=5)] * 2
    edges = [loop.step(controls).div_edges for controls in sequence]
    print(f"divided edges around a one-period sync {edges}")
    assert all(len(period) == 1 for period in edges)
    # Keep the free-running spacing, which a restart would break
    assert np.ptp(np.diff([period[0] for period in edges])) < 1 * PS


def restart_sequence(corner, n, band, ring_scale, hold_lag_s, phase0_s, hold_falls=2, sync_periods=2):
    """Loop cycles from preset_mid through sync, the release of hold and the restart."""
    loop = Loop(corner, n=n, ring_scale=ring_scale, hold_lag_s=hold_lag_s, phase0_s=phase0_s)
    sequence = [Controls(preset="mid", band=band, n=n)] * 4
    for k in range(max(sync_periods, hold_falls) + 2):
        sequence.append(Controls(hold=k < hold_falls, sync=k < sync_periods, boost=True,
                                 preset="mid" if k < sync_periods else None, band=band, n=n))
    cycles = [loop.step(controls) for controls in sequence]
    return cycles, 4 + hold_falls, 4 + sync_periods + 1


def test_release_on_the_restart_edge_pumps_dn_for_a_period(straight):
    cycles, _, restart = restart_sequence(straight, 20, 5, 1.0, 0.3e-9, 5e-9, hold_falls=3)
    compared = next(k for k, cycle in enumerate(cycles) if cycle.phase_error_s is not None)
    print(f"first pair in period {compared}, error {cycles[compared].phase_error_s * 1e9:.2f} ns")
    assert compared == restart + 1
    assert cycles[compared].phase_error_s < -15e-9


def test_release_with_a_one_period_sync_pumps_before_the_restart(straight):
    cycles, release, _ = restart_sequence(straight, 20, 5, 1.0, 0.3e-9, 5e-9, hold_falls=0, sync_periods=1)
    pumped = sum(cycle.pumped_s for cycle in cycles[release:])
    print(f"pumped {pumped * 1e9:.2f} ns after the release")
    assert pumped > 10e-9


@pytest.mark.parametrize("corner_name", ["tt", "ss", "ff"])
def test_first_pair_is_the_restart_at_every_n_and_ring_speed(corner_name):
    corner = Corner.load(Path(model.__file__).parent / "corners" / f"{corner_name}.json")
    lag = corner.restart_lag_s
    vmid = corner.tap("mid")
    worst_error = worst_pumped = 0.0
    runs = 0
    for n in range(12, 21):
        target = n * model.F_REF
        band = min(range(model.BANDS), key=lambda b: abs(float(corner.curve(b)(vmid)) - target))
        for speed in (0.9, 0.95, 1.0, 1.05, 1.1):
            scale = speed * target / float(corner.curve(band)(vmid))
            for hold_lag_s in (0.0, 0.3e-9):
                for phase0_s in np.arange(0.5e-9, 20e-9, 2.5e-9):
                    cycles, release, restart = restart_sequence(corner, n, band, scale, hold_lag_s, phase0_s)
                    compared = next(k for k, cycle in enumerate(cycles) if cycle.phase_error_s is not None)
                    error = cycles[compared].phase_error_s
                    pumped = sum(cycle.pumped_s for cycle in cycles[release:compared]) + abs(error)
                    assert compared == restart, (n, speed, hold_lag_s, phase0_s)
                    worst_error = max(worst_error, abs(error - lag))
                    worst_pumped = max(worst_pumped, pumped)
                    runs += 1
    print(f"{corner_name}: {runs} runs, first error within {worst_error / PS:.2f} ps of the {lag * 1e9:.2f} ns lag, "
          f"at most {worst_pumped * 1e9:.2f} ns pumped up to the first pair")
    assert worst_error < 10 * PS
    assert worst_pumped < lag + 0.5e-9


@pytest.mark.parametrize("hold_lag_s", [0.0, 0.3e-9])
def test_hold_released_after_the_reference_edge_compares_the_divided_edge_first(straight, hold_lag_s):
    loop = Loop(straight, n=20, phase0_s=1.0e-9, hold_lag_s=hold_lag_s)
    loop.step(Controls(band=5))
    first = loop.step(Controls(hold=False, boost=True, band=5))
    second = loop.step(Controls(hold=False, boost=True, band=5))
    print(f"compared errors {first.phase_error_s}, {second.phase_error_s / PS:.0f} ps")
    assert first.phase_error_s is None and first.late
    assert second.phase_error_s < -15e-9


def test_presets_force_vctrl_and_enable_low_stops_the_ring(straight):
    loop = Loop(straight, n=20)
    for tap in ("low", "mid", "high"):
        cycle = loop.step(Controls(preset=tap, band=5))
        assert cycle.vctrl == straight.tap(tap)
    stopped = [loop.step(Controls(enable=False, band=5)) for _ in range(3)]
    assert all(cycle.div_edges == [] and not cycle.late for cycle in stopped)


def test_time_step_follows_the_linear_phase_step(straight):
    vlock = straight.curve(5).voltage(1e9)
    errors = model.acquisition(straight, 5, TRIM, n=20, phase_error_s=0.2e-9, vctrl0=vlock, boost_cycles=0,
                               cycles=150)
    gain = model.nominal_gain(kvco_hz=600e6, trim=TRIM)
    _, linear = model.step_response(gain, "phase", 0.2e-9, np.arange(150) * model.T_REF)
    worst = 100 * np.max(np.abs(errors - linear)) / np.max(np.abs(linear))
    print(f"time step against the linear loop: {worst:.1f} %")
    assert worst < 15


@pytest.mark.parametrize("boost", [False, True])
def test_time_step_follows_the_linear_frequency_step(straight, boost):
    vlock = straight.curve(5).voltage(1e9)
    loop = Loop(straight, n=20, vctrl0=vlock)
    loop.step(Controls(hold=False, boost=boost, band=5, trim=TRIM))

    # Speed the ring up by 0.1 %, which moves the divided edges early
    loop.ring_scale = 1.001
    errors = np.array([loop.step(Controls(hold=False, boost=boost, band=5, trim=TRIM)).phase_error_s for _ in range(200)])
    gain = model.nominal_gain(kvco_hz=600e6, trim=TRIM)
    gain = gain.boosted(14.0e3) if boost else gain
    _, linear = model.step_response(gain, "frequency", 1e-3, np.arange(200) * model.T_REF)
    worst = 100 * np.max(np.abs(errors + linear)) / np.max(np.abs(linear))
    print(f"frequency step, boost {boost}: time step against the linear loop {worst:.1f} %")
    assert worst < 10


def test_corner_from_bench_figures_acquires():
    corner = Corner.from_figures(taps={"vlow": 0.657, "vmid": 0.837, "vhigh": 1.016}, vctrl=[0.657, 0.837, 1.016],
                                 freq_hz=[900e6, 1000e6, 1080e6], up_a=31.7e-6, dn_a=31.8e-6, band=5, trim=16)
    errors = model.acquisition(corner, band=5, trim=16, phase_error_s=2e-9, cycles=150)
    assert np.max(np.abs(errors[-20:])) < 2 * PS
    with pytest.raises(CornerError):
        corner.curve(4)


# Table and command line

def test_table_from_straight_curves_is_flat():
    result = gentable.build([STRAIGHT])
    assert np.allclose(result["g"], 1.0, atol=1e-3)
    assert result["k"] == pytest.approx(model.straight_count_difference(span=0.5))
    assert result["kg"] == [round(64 * result["k"])] * 8
    text = gentable.rtl_text(result, "python3 -m soncorepll.gentable x.json")
    assert text.startswith("// Generated by `python3 -m soncorepll.gentable x.json`")
    assert "function automatic logic [15:0] kg(input logic [2:0] bin);" in text
    assert f"    3'd0: kg = 16'd{result['kg'][0]};" in text
    assert f"    default: kg = 16'd{result['kg'][7]};" in text


def test_generated_table_is_in_range():
    assert len(model.KG) == 8 and all(isinstance(value, int) and 0 < value < 2 ** 16 for value in model.KG)
    first = (Path(model.__file__).parent / "cal_table.py").read_text().splitlines()[0]
    assert first.startswith("# Generated by `python3 -m soncorepll.gentable")


def test_command_line_prints_every_n(capsys):
    assert model.main([str(STRAIGHT)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.split()[:1] != []]
    numbers = [int(row[0]) for row in rows if row[0].isdigit()]
    assert numbers == list(range(12, 21))


def test_command_line_fails_on_a_bad_file(capsys):
    assert model.main([str(CASES / "corner_garbled.json")]) == 1
    assert "not valid JSON" in capsys.readouterr().err

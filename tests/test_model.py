"""Model equations on known answers"""

from types import SimpleNamespace

import numpy as np
import pytest
from scipy.stats import norm

from model import access, boost, mismatch, records, write
from model.fit import cell_table, fit_passage, one, passage_law, saddle_law
from model.spice import SimulationError, number, parse_blocks

FEMTO = 1e-15


def test_selected_capacitance_follows_the_code_bits():
    print("selected share of a 1-2-4 bank")
    assert boost.selected_capacitance(5, [1.0, 2.0, 4.0]) == 5.0
    assert boost.selected_capacitance(6, [1.0, 2.0, 4.0]) == 6.0
    assert boost.selected_capacitance(0, [1.0, 2.0, 4.0]) == 0.0


def test_boost_step_is_the_share_of_the_swing():
    print("charge sharing onto nvss")
    params = {"c_bank": 100 * FEMTO, "c_column": 40 * FEMTO, "c_plates": [10 * FEMTO, 20 * FEMTO, 40 * FEMTO],
              "swing_gain": 1.0, "swing_offset": 0.0}
    assert boost.boost_step(7, 1.4, params) == pytest.approx(-1.4 * 70 / 140)
    assert boost.boost_step(1, 1.4, params) == pytest.approx(-0.1)


def level_params(held=0.0, written=0.0, leak=0.0, r_driver=0.0, pre=0.0):
    # 100 fF of nvss, all of it behind plate 2, so code 4 steps nvss by the whole 0.5 V swing
    # The held law never flips the cell.
    return {"c_bank": 100 * FEMTO, "c_column": 0.0, "c_plates": [0, 0, 100 * FEMTO],
            "swing_gain": 1.0, "swing_offset": 0.0, "v_pre": pre, "r_wire": 0.0,
            "r_driver": r_driver, "r_driver_boosted": r_driver, "boosted_nvss": -0.25, "r_footer": 100.0,
            "t_on": 1e-9, "t_foot": 1.5e-9, "t_plate": 2e-9, "plate_edge": 0.08e-9, "t_return": 3e-9,
            "t_off": 4e-9, "foot_step": 0.0, "held_law": {"shift": 1.0, "t_start": 0.0, "k": 1e-10},
            "leak_level": np.array([0.0, -1.0]), "leak_current": np.full(2, leak / 15),
            "cell_level": np.array([-1.0, 1.0]), "cell_written": np.full(2, written),
            "cell_held_level": np.array([-1.0, 1.0]), "cell_held": np.full(2, held)}


def test_boost_level_without_current_is_the_charge_share():
    print("boost level, no current onto nvss")
    assert boost.boost_level(4, 0.5, level_params()) == pytest.approx((-0.5, -0.5), abs=1e-9)


def test_leakage_lifts_the_level_from_the_footer_turn_off():
    print("boost level, 1 uA of leakage onto 100 fF")
    lowest, end = boost.boost_level(4, 0.5, level_params(leak=1e-6))
    # 0.55 ns up to the end of the edge and 1.5 ns up to the footers' return, 10 mV/ns
    assert lowest == pytest.approx(-0.5 + 0.0055, abs=1e-5)
    assert end == pytest.approx(-0.5 + 0.015, abs=1e-5)


def test_constant_fight_gives_a_linear_lift():
    print("boost level, 10 uA of fight onto 100 fF through 1 kOhm")
    lowest, end = boost.boost_level(4, 0.5, level_params(held=10e-6, r_driver=1000.0))
    # 100 mV/ns from the footer turn-off, and 10 mV across the driver
    assert lowest == pytest.approx(-0.5 + 0.055 + 0.01, abs=1e-4)
    assert end == pytest.approx(-0.5 + 0.15 + 0.01, abs=1e-4)


def test_lift_follows_the_written_cell_after_the_flip():
    print("boost level, 10 uA until the flip at 2.5 ns, 2 uA after it")
    params = level_params(held=10e-6, written=2e-6)
    # a flip 1.5 ns after the wordline behind the held footer, t = k / sqrt(shift - shift_held)
    params["held_law"] = {"shift": -0.01, "t_start": 0.0, "k": 1.5e-10}
    _, end = boost.boost_level(4, 0.5, params)
    assert end == pytest.approx(-0.5 + 0.1 + 0.01, abs=1e-4)

    # written before the footers turn off, so only the written cell's current
    params["held_law"]["k"] = 0.3e-10
    assert boost.boost_level(4, 0.5, params)[1] == pytest.approx(-0.5 + 0.03, abs=1e-4)


def test_code_0_keeps_the_footer_level():
    print("code 0, footers on for the whole pulse")
    params = level_params(held=10e-6, pre=0.02)
    assert boost.boost_level(0, 0.5, params) == pytest.approx((0.02, 0.02))
    params["held_law"] = {"shift": -0.05, "t_start": 0.0, "k": 1e-11}
    assert boost.boost_level(0, 0.5, params) == pytest.approx((0.0, 0.0))


def test_missing_cell_table_fails():
    print("boost level without the far cell's block")
    params = level_params()
    del params["cell_held"]
    with pytest.raises(SimulationError):
        boost.boost_level(4, 0.5, params)
    params = level_params()
    del params["held_law"]
    with pytest.raises(SimulationError):
        boost.boost_level(4, 0.5, params)
    with pytest.raises(SimulationError):
        cell_table(parse_blocks("block trip 0.1 0.09\n"), 1.2)
    with pytest.raises(SimulationError):
        cell_table(parse_blocks("block cell 0.1 4e-5 -1e-6\n"), 1.2)


def test_cell_table_keeps_held_rows_while_the_cell_holds():
    print("far cell table, a flipped row dropped from the held current")
    text = "".join(f"block cell {level} {5e-5 - level * 1e-4} {-level * 1e-4} {1.2 if level > -0.3 else 0.1}\n"
                   for level in (0.1, 0.0, -0.1, -0.2, -0.3))
    table = cell_table(parse_blocks(text), 1.2)
    assert table["cell_level"] == pytest.approx([-0.3, -0.2, -0.1, 0.0, 0.1])
    assert table["cell_held_level"] == pytest.approx([-0.2, -0.1, 0.0, 0.1])
    assert table["cell_written"][0] == pytest.approx(3e-5)
    with pytest.raises(SimulationError):
        cell_table(parse_blocks(text.replace("1.2\n", "0.1\n", 2)), 1.2)


def test_level_for_time_inverts_the_saddle_law():
    print("finite pulse: inverse of the flip-time law")
    law = {"v_trip": 0.1, "t_start": 50e-12, "k": 80e-12}
    for level in (0.09, 0.05, -0.1):
        flip = saddle_law(level, law["v_trip"], law["t_start"], law["k"])
        assert write.level_for_time(law, flip) == pytest.approx(level, abs=1e-9)
    assert write.level_for_time(law, 1e-9) < law["v_trip"]


def test_column_drop_counts_each_cell_over_its_own_pitches():
    print("IR drop along the bitline")
    assert write.column_drop(1e-6, 0.0, 10.0) == pytest.approx(16 * 10 * 1e-6)
    assert write.column_drop(0.0, 1e-6, 10.0) == pytest.approx(120 * 10 * 1e-6)


def test_flat_margin_lies_below_the_trip_by_the_pulse_and_the_wire():
    print("held-level margin on a synthetic cell")
    law = {"v_trip": 0.12, "t_start": 0.0, "k": 1e-10}
    levels = np.array([0.11, 0.0, -0.1])
    times = saddle_law(levels, 0.12, 0.0, 1e-10)
    table = (levels, times, -2e-5 * times, np.full(3, -2e-5))
    params = {"t_on": 1e-9, "t_off": 3e-9, "flat_law": law, "flat_table": table, "r_wire": 10.0,
              "r_driver": 500.0, "r_footer": 500.0}
    expected = 0.12 - (1e-10 / 2e-9) ** 2 - 16 * 10.0 * 2e-5
    assert write.flat_margin(params) == pytest.approx(expected, abs=1e-9)


def test_pre_boost_level_balances_fight_and_path():
    print("pre-boost level, fight current through driver and footer")
    params = {"r_driver": 500.0, "r_footer": 500.0, "fight_level": np.array([0.0, 0.1]),
              "fight_current": np.array([1e-4, 0.0])}
    # level = (1e-4 - 1e-3 level) * 1000, so level = 0.05
    assert write.pre_boost_level(params) == pytest.approx(0.05, abs=1e-6)


def test_access_time_waits_for_the_later_of_split_and_sense():
    print("read access")
    params = {"c_column": 20 * FEMTO, "sense_split": 0.15, "read_current": 30e-6, "t_on": 1.5e-9,
              "t_sense": 2.7e-9, "t_output": 3.0e-9}
    assert access.development_time(params) == pytest.approx(0.1e-9)
    assert access.access_time(params) == pytest.approx(3.0e-9)
    params["read_current"] = 1e-6
    assert access.access_time(params) == pytest.approx(1.5e-9 + 3e-9 + 0.3e-9)


def test_missing_or_garbled_output_fails():
    print("block output that must not pass")
    with pytest.raises(SimulationError):
        parse_blocks("Circuit: bitcell\nNo. of Data Rows : 0\n")
    rows = parse_blocks("block trip 0.1 0.09\nblock fight 0.12\n")
    with pytest.raises(SimulationError):
        one(rows, "fight", 3)
    with pytest.raises(SimulationError):
        one(rows, "caps", 8)
    with pytest.raises(SimulationError):
        number("nan")
    with pytest.raises(ValueError):
        number("0.1V")


def test_passage_law_from_a_held_level():
    print("saddle-node passage from the held state")
    rate, v_trip = 3e21, -0.02
    # from the trip level itself, half the passage of a start at minus infinity
    assert passage_law(-0.12, v_trip, 0.0, rate, v_trip) == pytest.approx(np.pi / 2 / np.sqrt(rate * 0.1))
    assert passage_law(-0.12, v_trip, 0.0, rate, 0.05) > passage_law(-0.12, v_trip, 0.0, rate, v_trip)


def test_passage_fit_recovers_its_parameters():
    print("passage law fitted to synthetic flip times")
    levels = np.array([-0.024, -0.03, -0.04, -0.06, -0.1, -0.16, -0.25])
    times = passage_law(levels, -0.021, 10e-12, 2.5e21, 0.05)
    law = fit_passage(levels, times, -0.02, 0.05)
    assert law["v_trip"] == pytest.approx(-0.021, abs=1e-4)
    assert law["rate"] == pytest.approx(2.5e21, rel=1e-2)
    assert law["residual"] < 1e-12


def boosted_params(fight):
    levels = np.linspace(-0.3, -0.021, 9)
    law = {"v_trip": -0.02, "t_start": 0.0, "rate": 3e21, "v_held": 0.05}
    return {"step_law": law, "step_table": (levels, np.ones(9), np.ones(9), np.full(9, -fight)),
            "c_bank": 150 * FEMTO, "c_column": 20 * FEMTO, "r_wire": 0.0, "r_driver": 400.0, "v_pre": 0.05,
            "t_off": 4e-9, "t_return": 4.5e-9, "t_plate": 3e-9, "leak_level": np.array([0.0, -1.0]), "leak_current": np.zeros(2)}


def test_boosted_margin_without_lift_inverts_the_passage_law():
    print("boosted margin, no current onto nvss")
    params = boosted_params(0.0)
    law = params["step_law"]
    margin = write.boosted_margin(params)
    assert passage_law(margin, law["v_trip"], 0.0, law["rate"], law["v_held"]) == pytest.approx(1e-9, rel=0.03)


def test_fight_current_lifts_nvss_and_deepens_the_margin():
    print("boosted margin, 70 uA fight onto 170 fF")
    assert write.boosted_margin(boosted_params(70e-6)) < write.boosted_margin(boosted_params(0.0)) - 0.01


def test_footer_return_ends_the_boosted_window():
    print("boosted margin, footers back 0.5 ns after the plate edge")
    params = boosted_params(0.0)
    params["t_return"] = 3.5e-9
    law = params["step_law"]
    margin = write.boosted_margin(params)
    assert passage_law(margin, law["v_trip"], 0.0, law["rate"], law["v_held"]) == pytest.approx(0.5e-9, rel=0.03)


def test_butterfly_margin_takes_the_smaller_lobe():
    print("read margin from the two diagonal sums")
    offset = np.linspace(-1, 1, 201)
    # cubic gap with lobes of 96 and 48 mV at offsets of -/+289 mV
    gap = np.where(offset < 0, 2.0, 1.0) * offset * (offset - 0.5) * (offset + 0.5)
    assert mismatch.butterfly_margin(offset, gap, np.zeros(201)) == pytest.approx(0.0481 / 2, abs=2e-4)
    assert mismatch.butterfly_margin(offset, offset, np.zeros(201)) == 0.0
    with pytest.raises(SimulationError):
        mismatch.butterfly_margin(offset, -offset, np.zeros(201))


def test_crossings_interpolate_each_cell():
    print("write trip of each cell on a falling ramp")
    sweep = np.linspace(0.3, -0.3, 61)
    curves = np.column_stack([np.where(sweep > 0.05, 1.2, 0.0), np.where(sweep > -0.1, 1.2, 0.0)])
    trips = mismatch.crossings(sweep, curves, 0.6)
    assert trips == pytest.approx([0.055, -0.095], abs=1e-9)
    with pytest.raises(SimulationError):
        mismatch.crossings(sweep, np.full((61, 1), 1.2), 0.6)


def test_failure_is_the_gaussian_tail():
    print("cell and array failure probability")
    log_cell, log_array = mismatch.failure(0.09, 0.03, bits=256)
    assert 10 ** log_cell == pytest.approx(norm.sf(3.0), rel=1e-9)
    assert 10 ** log_array == pytest.approx(1 - (1 - norm.sf(3.0)) ** 256, rel=1e-9)
    log_cell, log_array = mismatch.failure(0.3, 0.007, bits=256)
    assert log_cell < -300 and log_array == pytest.approx(log_cell + np.log10(256), abs=1e-6)


def test_mismatch_header_switches_the_mos_models(tmp_path):
    print("mismatch sections and a fixed seed")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt_mismatch\n"
                      ".lib /kit/cornerRES.lib res_typ\n.option seed=7 method=gear\n.param vdd=1.2\n")
    text = mismatch.mismatch_header(SimpleNamespace(header=header, folder=tmp_path)).read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch\n" in text and "mismatch_mismatch" not in text
    assert "res_typ\n" in text and "seed=7" not in text and text.endswith(f".option seed={mismatch.SEED}\n")
    header.write_text("* no kit\n.param vdd=1.2\n")
    with pytest.raises(SimulationError):
        mismatch.mismatch_header(SimpleNamespace(header=header, folder=tmp_path))


def tail_params():
    # a far cell at the worst write point in round figures, its held flip 0.34 ns after the wordline
    trip = 0.09
    overdrives = np.array([0.003, 0.008, 0.015, 0.03, 0.05, 0.08, 0.12])
    flat_times = saddle_law(trip - overdrives, trip, 8e-12, 68e-12)
    step_times = passage_law(trip - overdrives, trip, 10e-12, 2e21, trip + 0.03)
    return {"vdd": 1.32, "v_trip": trip, "c_bank": 172 * FEMTO, "c_column": 21 * FEMTO,
            "c_plates": [5.5 * FEMTO, 11 * FEMTO, 22 * FEMTO], "swing_gain": 1.0, "swing_offset": 0.0,
            "r_wire": 7.3, "r_driver": 370.0, "r_driver_boosted": 300.0, "boosted_nvss": -0.25, "r_footer": 370.0,
            "t_on": 1.46e-9, "t_foot": 2.09e-9, "t_plate": 2.2e-9, "plate_edge": 56e-12, "t_return": 3.96e-9,
            "t_off": 4.48e-9, "foot_step": -0.006,
            "fight_level": np.array([0.095, 0.34]), "fight_current": np.array([48e-6, 27e-6]),
            "cell_level": np.array([-0.46, 0.27]), "cell_written": np.array([70e-6, -30e-6]),
            "cell_held_level": np.array([-0.28, 0.45]), "cell_held": np.array([85e-6, 15e-6]),
            "leak_level": np.array([0.0, -1.0]), "leak_current": np.zeros(2),
            "held_law": {"shift": -0.046, "t_start": 8e-12, "k": 72e-12},
            "flat_law": {"v_trip": trip, "t_start": 8e-12, "k": 68e-12},
            "flat_table": (trip - overdrives, flat_times, -45e-6 * flat_times, np.full(7, -1e-5)),
            "step_law": {"v_trip": trip, "t_start": 10e-12, "rate": 2e21, "v_held": trip + 0.03},
            "step_table": (trip - overdrives, step_times, -50e-6 * step_times, np.full(7, -4e-5)),
            "v_pre": 48e-6 * 740.0}


def test_held_flip_follows_the_shift_and_bounds_the_fight():
    print("far cell flip behind the held footer, trip moved")
    params = tail_params()
    law = params["held_law"]
    # t = t_on + t_start + k / sqrt(shift - shift_held)
    assert boost.held_flip(0.0, params) == pytest.approx(1.46e-9 + 8e-12 + 72e-12 / np.sqrt(0.046))
    assert boost.held_flip(law["shift"], params) == np.inf
    assert boost.held_flip([-0.1, 0.0], params)[0] == np.inf

    # the fight shift is the held flip at the footers' turn-off
    assert boost.held_flip(boost.fight_shift(params), params) == pytest.approx(params["t_foot"], rel=1e-9)
    params["t_foot"] = params["t_on"]
    assert boost.fight_shift(params) == np.inf


def test_array_of_shifts_gives_each_shifted_cell_its_level():
    print("boost level of moved cells, at once and one by one")
    params = tail_params()
    shifts = np.array([-0.1, -0.04, 0.0, 0.05])
    lowest, end = boost.boost_level(6, 1.32, params, shifts)
    for shift, low, last in zip(shifts, lowest, end):
        alone = boost.boost_level(6, 1.32, mismatch.shifted(params, shift))
        assert alone == pytest.approx((low, last), abs=1e-9)
        assert boost.boost_level(6, 1.32, params, shift) == pytest.approx((low, last), abs=1e-9)


def test_cell_still_fighting_at_fire_lifts_its_own_level():
    print("boost level either side of the fight shift")
    params = tail_params()
    fight = boost.fight_shift(params)
    (written, fighting), _ = boost.boost_level(6, 1.32, params, [fight + 0.003, fight - 0.015])
    # 60 to 80 uA on 193 fF lifts nvss by about 0.35 V/ns from the footers' turn-off to the plate edge
    assert written < -0.2
    assert fighting - written > 0.05

    # a weaker cell fights with the same current at the same level, so it reaches the same level
    (weaker,), _ = boost.boost_level(6, 1.32, params, [fight - 0.1])
    assert weaker == pytest.approx(fighting, abs=1e-4)

    # a cell that flips between the footers' turn-off and the plate edge lifts it by less
    (partly,), _ = boost.boost_level(6, 1.32, params, [fight - 0.003])
    assert written < partly < fighting


def test_held_margin_moves_one_for_one_and_weak_cells_need_the_boost():
    print("extended write margin of moved cells")
    params = tail_params()
    margin = write.flat_margin(params)
    # the flip table's currents do not change with the level, so neither does the path drop
    for shift in (-0.08, 0.0, 0.04):
        assert write.flat_margin(mismatch.shifted(params, shift)) == pytest.approx(margin + shift, abs=1e-12)

    # Cells that the pre-boost level no longer writes take the boosted margin, which lies
    # below the held one, since their fight lifts the floating bitline.
    shifts = np.array([0.04, 0.0, -0.1, -0.2])
    margins = mismatch.sample_margins(params, shifts, points=2)
    assert margins[:2] == pytest.approx(margin + shifts[:2], abs=1e-12)
    assert margins[2] == pytest.approx(write.boosted_margin(mismatch.shifted(params, -0.1)), abs=1e-9)
    assert np.all(margins[2:] < margin + shifts[2:] - 0.005)


def test_gaussian_moments_of_a_line_and_a_step():
    print("mean and sigma over a unit Gaussian")
    sigmas = np.linspace(-7, 7, 281)
    assert mismatch.gaussian_moments(0.3 + 0.05 * sigmas, sigmas) == pytest.approx((0.3, 0.05), rel=1e-6)

    # a step at -1 sigma: mean 1 - Phi(-1), sigma sqrt(p (1 - p)), to the grid's 0.05 sigma
    share = norm.cdf(-1.0)
    mean, sigma = mismatch.gaussian_moments(np.where(sigmas > -1.0, 1.0, 0.0), sigmas)
    assert mean == pytest.approx(1 - share, abs=0.01)
    assert sigma == pytest.approx(np.sqrt(share * (1 - share)), abs=0.01)


def test_fighting_tail_widens_the_headroom_and_its_failure():
    print("write headroom over a 34 mV trip spread, with and without the fight at fire")
    params = tail_params()
    sigmas = np.linspace(-7, 7, 141)
    shifts = 0.034 * sigmas
    mean, sigma = mismatch.gaussian_moments(mismatch.headroom(params, 6, shifts), sigmas)

    # a cell that always writes under the held footer follows its trip nearly one for one
    params["held_law"] = params["held_law"] | {"shift": -1.0}
    plain_mean, plain_sigma = mismatch.gaussian_moments(mismatch.headroom(params, 6, shifts), sigmas)
    assert plain_sigma == pytest.approx(0.034, rel=0.2)
    assert sigma > plain_sigma + 0.01 and mean < plain_mean
    assert mismatch.failure(mean, sigma)[0] > mismatch.failure(plain_mean, plain_sigma)[0] + 3


def test_records_run_every_corner_and_the_worst_write_point():
    print("model records points from the project's configuration")
    found = records.points("signoff/gaiter_bitline.toml")
    assert [point["corner"] for point in found[:5]] == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert all(point["at"] == {} for point in found[:5])
    assert found[5]["corner"] == "sf_cold" and found[5]["at"] == {"vdd": 1.32, "temp": 125}
    assert found[5]["title"] == "sf_cold at 1.32 V, 125 C"


def test_pooled_records_are_read_whole(tmp_path):
    print("pooled transistor records, shipped table and a short one")
    entries = records.pooled(records.POOLED)
    worst = [entry for entry in entries if entry["at"] == {"vdd": 1.32, "temp": 125}]
    assert len(worst) == 1
    assert worst[0]["samples"] >= 90

    # the Gaussian fit to 90 samples, mean 279.1 mV and sigma 55.2 mV, is about 2e-7 a cell
    assert 10 ** mismatch.failure(279.1, 55.2)[0] == pytest.approx(2.1e-7, rel=0.05)

    short = tmp_path / "pooled.toml"
    short.write_text('[[point]]\ncorner = "sf_cold"\nsamples = 90\nmean_mv = 279.1\n')
    with pytest.raises(SystemExit):
        records.pooled(short)


def comparison_case(window):
    entry = {"corner": "sf_cold", "at": {"vdd": 1.32, "temp": 125}, "source": "stand-in", "nbl_en_fall_ns": 3.7,
             "samples": 90, "mean_mv": 279.1, "sigma_mv": 55.2, "fighting": 14}
    spread = {"write_mean": 0.2639, "write_sigma": 0.0516, "fighting_share": 0.151,
              "write_log_cell": mismatch.failure(263.9, 51.6)[0]}
    result = {"name": "worst", "corner": "sf_cold", "at": {"vdd": 1.32, "temp": 125},
              "record": {"figures": {"nbl_off_ns": window}, "spread": spread}}
    return records.comparison([entry], [result], {"worst": "``build/worst``"})


def test_comparison_gives_the_decades_and_flags_another_window():
    print("model failure against the pooled fit")
    rows, notes = comparison_case(3.76)
    assert rows[0][:6] == ["sf_cold at 1.32 V, 125 C", "90", "279.1", "55.2", "15.6", "2.1e-07"]
    assert rows[0][6:11] == ["263.9", "51.6", "15.1", "1.6e-07", "-0.1"]
    assert notes == []

    # records taken at the 3.7 ns window against a model run at a shorter one
    rows, notes = comparison_case(2.45)
    assert len(notes) == 1 and "3.7 ns" in notes[0] and "2.45 ns" in notes[0]

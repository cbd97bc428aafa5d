"""Model equations on known answers"""

from types import SimpleNamespace

import numpy as np
import pytest
from scipy.stats import norm

from model import access, boost, mismatch, write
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


def level_params(held=0.0, written=0.0, leak=0.0, r_driver=0.0):
    # 100 fF of nvss, all of it behind plate 2, so code 4 steps nvss by the whole 0.5 V swing
    return {"c_bank": 100 * FEMTO, "c_column": 0.0, "c_plates": [0, 0, 100 * FEMTO],
            "swing_gain": 1.0, "swing_offset": 0.0, "v_pre": 0.0, "r_wire": 0.0,
            "r_driver": r_driver, "r_driver_boosted": r_driver, "boosted_nvss": -0.25, "r_footer": 100.0,
            "t_on": 1e-9, "t_foot": 1.5e-9, "t_plate": 2e-9, "plate_edge": 0.08e-9, "t_return": 3e-9,
            "t_off": 4e-9, "foot_step": 0.0, "flat_law": {"v_trip": -1.0, "t_start": 0.0, "k": 1e-10},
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
    # a held-level flip 1.5 ns after the wordline, t = k / sqrt(v_trip - v_pre)
    params["flat_law"] = {"v_trip": 0.01, "t_start": 0.0, "k": 1.5e-10}
    _, end = boost.boost_level(4, 0.5, params)
    assert end == pytest.approx(-0.5 + 0.1 + 0.01, abs=1e-4)

    # written before the footers turn off, so only the written cell's current
    params["flat_law"]["k"] = 0.3e-10
    assert boost.boost_level(4, 0.5, params)[1] == pytest.approx(-0.5 + 0.03, abs=1e-4)


def test_code_0_keeps_the_footer_level():
    print("code 0, footers on for the whole pulse")
    params = level_params(held=10e-6)
    params["v_pre"] = 0.02
    assert boost.boost_level(0, 0.5, params) == pytest.approx((0.02, 0.02))
    params["flat_law"] = {"v_trip": 0.05, "t_start": 0.0, "k": 1e-11}
    assert boost.boost_level(0, 0.5, params) == pytest.approx((0.0, 0.0))


def test_missing_cell_table_fails():
    print("boost level without the far cell's block")
    params = level_params()
    del params["cell_held"]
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
            "c_bank": 150 * FEMTO, "c_column": 20 * FEMTO, "r_wire": 0.0, "r_driver": 400.0,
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

"""Generated netlists match their generators"""

import importlib.util
import pathlib
import re

from gaiter import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_macro_netlist_is_current():
    assert (ROOT / "macro" / "gaiter_bitline.spice").read_text() == load_tool("make_macro").netlist()


def test_read_slice_netlist_is_current():
    assert (ROOT / "macro" / "read_slice.spice").read_text() == load_tool("make_macro").read_slice()


def test_stimulus_files_are_current():
    for name, sequence in stimulus.SEQUENCES.items():
        committed = (ROOT / "benches" / f"{name}_stimulus.spice").read_text()
        assert committed == stimulus.sources(sequence(), name), name


def test_macro_has_every_cell_once():
    text = (ROOT / "macro" / "gaiter_bitline.spice").read_text()
    cells = [line.split()[0] for line in text.splitlines() if line.startswith("xcell")]
    assert len(cells) == len(set(cells)) == 256
    for row in range(16):
        for column in range(16):
            assert f"xcell{row}_{column} bl{column}_{row} blb{column}_{row} wl{row}_{column} vdd vss bitcell" in text


def test_macro_shares_one_boost_driver():
    text = (ROOT / "macro" / "gaiter_bitline.spice").read_text()
    drivers = [line for line in text.splitlines() if line.endswith(" boost_driver")]
    assert drivers == ["xdriver fire pre_b c0 c1 c2 foot plate0 plate1 plate2 vdd vdd vss boost_driver"]
    for column in range(16):
        assert f"xbank{column} nvss{column} foot plate0 plate1 plate2 vss vss boost_bank" in text
    for net in ("foot", "plate0", "plate1", "plate2"):
        assert f"cwire_{net} {net} vss 9f" in text


def test_read_slice_holds_the_far_column_and_the_read_rows():
    text = (ROOT / "macro" / "read_slice.spice").read_text()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == len(set(instances))
    cells = {name for name in instances if name.startswith("xcell")}
    far = {f"xcell{row}_15" for row in range(16)}
    read_rows = {f"xcell{row}_{column}" for row in (0, 15) for column in range(16)}
    assert cells == far | read_rows
    for row in range(16):
        assert f"xwl{row} " in text and f"xwlw{row}_15 wl{row}_14 wl{row}_15 vss wordline_wire" in text
    assert sum(name.startswith("xreg_") for name in instances) == 24
    assert sum(name.startswith("xbank") for name in instances) == 16
    assert sum(name.startswith("xpre") and name[4:].isdigit() for name in instances) == 16
    assert [name for name in instances if name.startswith(("xsa", "xwd"))] == ["xwd15", "xsa15"]
    elements = [line for line in text.splitlines() if line.strip() and line[0] not in "*+."]
    assert all(line.startswith(("x", "cwire_")) for line in elements)


def test_pwl_edges_sit_between_clock_edges():
    text = stimulus.pwl([0, 1, 1, 0])
    assert text == "0 {0*vdd} {(1-0.5)*tck-50p} {0*vdd} {(1-0.5)*tck+50p} {1*vdd} {(3-0.5)*tck-50p} {1*vdd} {(3-0.5)*tck+50p} {0*vdd}"


def gate_widths(cell, gate):
    """Total width in um of each device kind whose gate is the named port of a leaf cell."""
    widths = {"pmos": 0.0, "nmos": 0.0}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[2] == gate and words[5].startswith("sg13_lv_"):
            widths[words[5][len("sg13_lv_"):]] += float(re.search(r"\bw=([\d.]+)u", line).group(1))
    return {kind: round(width, 4) for kind, width in widths.items()}


def test_read_slice_loads_follow_the_cells():
    tool = load_tool("make_macro")
    bitcell = (ROOT / "cells" / "bitcell.spice").read_text()
    size = re.search(r"^xpg_q\s+bl\s+wl\s+q\s+vss\s+sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u", bitcell, re.M)
    assert tuple(float(value) for value in size.groups()) == tool.PASS_GATE
    assert gate_widths("write_driver", "d") == tool.DATA_GATE
    assert gate_widths("write_driver", "we_en") == tool.WRITE_ENABLE_GATE
    assert gate_widths("sense_amp", "sa_en") == tool.SENSE_GATE

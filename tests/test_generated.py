"""Generated netlists match their generators"""

import importlib.util
import pathlib

from gaiter import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_macro_netlist_is_current():
    assert (ROOT / "macro" / "gaiter_bitline.spice").read_text() == load_tool("make_macro").netlist()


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


def test_pwl_edges_sit_between_clock_edges():
    text = stimulus.pwl([0, 1, 1, 0])
    assert text == "0 {0*vdd} {(1-0.5)*tck-50p} {0*vdd} {(1-0.5)*tck+50p} {1*vdd} {(3-0.5)*tck-50p} {1*vdd} {(3-0.5)*tck+50p} {0*vdd}"

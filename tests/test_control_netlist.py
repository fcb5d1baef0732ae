"""Simulated control against the routed one"""

import collections
import pathlib
import re
import tomllib

import pytest

import logic_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROUTED_DEF = ROOT / "build/control/6_final.def"
FILL = re.compile(r"^sky130_fd_sc_hd__fill_\d+$")
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
CONFIGURATIONS = sorted((ROOT / "signoff").glob("*.toml")) + [ROOT / "bench/crossings.toml"]


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise AssertionError(f"cannot read {path}: {error.strerror}") from error


def placed_cells(text):
    """Cells of the DEF's COMPONENTS, fill cells aside."""
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise AssertionError("no COMPONENTS section in the DEF")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), flags=re.M)
    if len(components) != int(section.group(1)):
        raise AssertionError(f"the DEF declares {section.group(1)} components and lists {len(components)}")
    return collections.Counter(cell for _, cell in components if not FILL.match(cell))


def spice_cells(text):
    """Cells of the instances of a SPICE subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    cells = [line.split()[-1] for line in text.splitlines() if line[:1] in ("X", "x")]
    if not cells:
        raise AssertionError("no instance in the SPICE netlist")
    return collections.Counter(cells)


def verilog_cells(text):
    """Cells instantiated by a structural Verilog netlist."""
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text, flags=re.M)
    if not cells:
        raise AssertionError("no cell instance in the Verilog netlist")
    return collections.Counter(cells)


def difference(netlist, placed):
    missing = placed - netlist
    extra = netlist - placed
    return {"missing": dict(missing), "extra": dict(extra)} if missing or extra else None


def simulated_netlists():
    """Every control netlist that a configuration names."""
    found = []
    for path in CONFIGURATIONS:
        configuration = tomllib.loads(read(path))
        for cell in configuration.get("cell", []):
            if cell.get("name") == "control" and "schematic" in cell:
                found.append((path.name, ROOT / cell["schematic"]))
    return found


# routed block

def test_configurations_name_the_routed_control():
    named = {netlist for _, netlist in simulated_netlists()}
    assert named == {ROOT / "build/control/control.spice"}


@pytest.mark.parametrize("netlist", sorted({netlist for _, netlist in simulated_netlists()}
                                           | {ROOT / "build/control/control_lvs.spice"}), ids=str)
def test_simulated_control_holds_the_placed_cells(netlist):
    placed = placed_cells(read(ROUTED_DEF))
    assert difference(spice_cells(read(netlist)), placed) is None


def test_reset_test_runs_the_placed_logic():
    placed = placed_cells(read(ROUTED_DEF))
    del placed[TAP]
    routed = ROOT / logic_bench.ROUTED
    assert difference(verilog_cells(read(routed)), placed) is None


# the comparison itself

SMALL_DEF = """COMPONENTS 4 ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
    - _2_ sky130_fd_sc_hd__nand2_1 + PLACED ( 460 0 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_2 + PLACED ( 920 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 1380 0 ) N ;
END COMPONENTS
"""

SMALL_SPICE = """.subckt control A Y VDD VSS
X_1_ A VSS VSS VDD VDD n sky130_fd_sc_hd__inv_1
X_2_ n A VSS VSS VDD VDD
+ Y sky130_fd_sc_hd__nand2_1
XTAP_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
C1 n VSS 1f
.ends control
"""


def test_equal_cells_pass_and_fill_is_aside():
    placed = placed_cells(SMALL_DEF)
    assert placed == {"sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__nand2_1": 1, TAP: 1}
    assert difference(spice_cells(SMALL_SPICE), placed) is None


def test_missing_or_extra_cell_fails():
    placed = placed_cells(SMALL_DEF)
    short = SMALL_SPICE.replace("X_1_ A VSS VSS VDD VDD n sky130_fd_sc_hd__inv_1\n", "")
    assert difference(spice_cells(short), placed) == {"missing": {"sky130_fd_sc_hd__inv_1": 1}, "extra": {}}
    swapped = SMALL_SPICE.replace("n sky130_fd_sc_hd__inv_1", "n sky130_fd_sc_hd__inv_2")
    assert difference(spice_cells(swapped), placed) == {"missing": {"sky130_fd_sc_hd__inv_1": 1},
                                                        "extra": {"sky130_fd_sc_hd__inv_2": 1}}


def test_miscounted_def_fails():
    with pytest.raises(AssertionError, match="declares 5"):
        placed_cells(SMALL_DEF.replace("COMPONENTS 4", "COMPONENTS 5"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(AssertionError, match="cannot read"):
        read(tmp_path / "6_final.def")


def test_empty_netlists_fail():
    with pytest.raises(AssertionError):
        spice_cells(".subckt control A\n.ends\n")
    with pytest.raises(AssertionError):
        verilog_cells("module control (a);\nendmodule\n")

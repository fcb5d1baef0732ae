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
CONFIGURATIONS = sorted((ROOT / "signoff").glob("*.toml")) + [ROOT / "bench/crossings.toml",
                                                          ROOT / "bench/transistors.toml"]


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
    """Every control netlist that a configuration simulates; a laid-out control runs from its extraction."""
    found = []
    for path in CONFIGURATIONS:
        configuration = tomllib.loads(read(path))
        for cell in configuration.get("cell", []):
            if cell.get("name") == "control" and "schematic" in cell and not cell.get("layout"):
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


KEPT = {"switch_driver": "sky130_fd_sc_hd__buf_2", "compare_gate": "sky130_fd_sc_hd__dlclkp_1",
        "count_gate": "sky130_fd_sc_hd__dlclkp_1", "load_gate": "sky130_fd_sc_hd__dlclkp_1"}
PORTS = (["VDD", "VSS", "CLK", "RESET_N", "FIRE", "RST_B", "COMPARE_CLK", "FIRE_RESET"]
         + [f"COUNT_{bit}" for bit in range(15)] + ["OVF", "OVR", "VALID"])


def placed_instances(text):
    """Cell of each named instance of the DEF's COMPONENTS."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise AssertionError("no COMPONENTS section in the DEF")
    return dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), flags=re.M))


def instance_nodes(text, name):
    """Nodes and subcircuit of one instance line of a SPICE deck, continuations joined."""
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            return [field.upper() for field in fields[1:-1]], fields[-1]
    raise AssertionError(f"no instance {name}")


def test_routed_control_keeps_the_instanced_cells():
    instances = placed_instances(read(ROUTED_DEF))
    assert {name: instances.get(name) for name in KEPT} == KEPT


def test_channel_connects_the_control_in_port_order():
    routed = re.sub(r"\n\+", " ", read(ROOT / "build/control/control.spice"))
    ports = re.search(r"^\.subckt\s+control\s+(.*)$", routed, flags=re.M | re.I)
    assert ports and ports.group(1).split() == PORTS
    channel = read(ROOT / "ip/channel.spice")
    assert instance_nodes(channel, "xcontrol") == (PORTS, "control")
    nodes, cell = instance_nodes(channel, "xcomparator")
    assert cell == "comparator" and (nodes[2], nodes[5]) == ("COMPARE_CLK", "FIRE_RESET")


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


def test_instances_are_read_by_name():
    assert placed_instances(SMALL_DEF)["_2_"] == "sky130_fd_sc_hd__nand2_1"
    with pytest.raises(AssertionError, match="no COMPONENTS"):
        placed_instances("DESIGN control ;\n")


def test_instance_nodes_join_continuations():
    assert instance_nodes(SMALL_SPICE, "X_2_") == (["N", "A", "VSS", "VSS", "VDD", "VDD", "Y"],
                                                   "sky130_fd_sc_hd__nand2_1")
    with pytest.raises(AssertionError, match="no instance"):
        instance_nodes(SMALL_SPICE, "X_3_")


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

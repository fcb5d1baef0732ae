"""Control cut at its analog boundary"""

import pathlib
import re
import shutil
import subprocess

import pytest

import cut_control
from cdl_to_control import ConversionError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROL = ROOT / "build/control"
CUT = CONTROL / "cut"
CORNERS = ("typical", "slow", "fast")

SMALL = """module control (clk, fire, rst_b, count);
 input clk;
 input fire;
 output rst_b;
 output [1:0] count;

 wire a;
 wire \\b[0] ;
 wire c;
 wire q;

 sky130_fd_sc_hd__inv_1 first (.A(clk), .Y(a));
 sky130_fd_sc_hd__nand2_1 reader (.A(fire), .B(a), .Y(\\b[0] ));
 sky130_fd_sc_hd__inv_1 \\bit$[0]  (.A(\\b[0] ), .Y(count[0]));
 sky130_fd_sc_hd__clkbuf_1 buffer (.A(clk), .X(c));
 sky130_fd_sc_hd__dfrtp_1 state (.CLK(c), .D(\\b[0] ), .RESET_B(a), .Q(q));
 sky130_fd_sc_hd__buf_2 driver (.A(q), .X(rst_b));
 sky130_fd_sc_hd__conb_1 tie (.HI(count[1]), .LO());
endmodule
"""

PINS = {
    "sky130_fd_sc_hd__inv_1": {"A": ("input", 2e-15, False), "Y": ("output", 0, False)},
    "sky130_fd_sc_hd__nand2_1": {"A": ("input", 2e-15, False), "B": ("input", 2e-15, False),
                                 "Y": ("output", 0, False)},
    "sky130_fd_sc_hd__buf_2": {"A": ("input", 2e-15, False), "X": ("output", 0, False)},
    "sky130_fd_sc_hd__clkbuf_1": {"A": ("input", 2e-15, False), "X": ("output", 0, False)},
    "sky130_fd_sc_hd__dfrtp_1": {"CLK": ("input", 2e-15, True), "D": ("input", 2e-15, False),
                                 "RESET_B": ("input", 2e-15, False), "Q": ("output", 0, False)},
    "sky130_fd_sc_hd__conb_1": {"HI": ("output", 0, False), "LO": ("output", 0, False)},
}
DIRECTIONS = {cell: {pin: value[0] for pin, value in pins.items()} for cell, pins in PINS.items()}


def small_cut():
    _, ports, instances = cut_control.read_verilog(SMALL)
    transistor, logic = cut_control.partition(instances, ports, PINS, boundary=("fire", "rst_b"))
    inward, outward = cut_control.crossings(instances, ports, transistor, DIRECTIONS)
    return ports, instances, transistor, logic, inward, outward


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise AssertionError(f"cannot read {path}: {error.strerror}") from error


# cut of a known netlist

def test_small_netlist_is_cut_at_its_boundary_cells():
    ports, _, transistor, logic, inward, outward = small_cut()
    assert ports == {"clk": "input", "fire": "input", "rst_b": "output", "count[0]": "output",
                     "count[1]": "output"}
    assert transistor == ["first", "reader", "buffer", "driver"]
    assert logic == ["bit$[0]", "state", "tie"]
    assert inward == ["a", "b[0]", "c"]
    assert outward == ["count[0]", "count[1]", "q"]


def test_cells_that_read_the_clock_stay_transistors():
    _, ports, instances = cut_control.read_verilog(SMALL)
    transistor, _ = cut_control.partition(instances, ports, PINS, boundary=("fire",))
    assert transistor == ["first", "reader", "buffer"]
    with pytest.raises(ConversionError, match="clock port"):
        cut_control.partition(instances, ports, PINS, boundary=("fire",), clock="clock")


def test_small_logic_module_keeps_the_logic_cells_with_plain_names():
    _, _, transistor, _, inward, outward = small_cut()
    text = cut_control.logic_module(SMALL, set(transistor), inward, outward)
    assert re.findall(r"^ (sky130_fd_sc_hd__\w+) (\w+) ", text, re.M) == [
        ("sky130_fd_sc_hd__inv_1", "bit__0_"), ("sky130_fd_sc_hd__dfrtp_1", "state"),
        ("sky130_fd_sc_hd__conb_1", "tie")]
    assert " input b_0_;" in text and " output count_1_;" in text
    assert ".A(b_0_)" in text and ".LO()" in text


def test_a_net_with_two_drivers_fails():
    text = SMALL.replace(".Y(count[0])", ".Y(a)")
    _, ports, instances = cut_control.read_verilog(text)
    transistor, _ = cut_control.partition(instances, ports, PINS, boundary=("fire", "rst_b"))
    with pytest.raises(ConversionError, match="2 drivers"):
        cut_control.crossings(instances, ports, transistor, DIRECTIONS)


def test_a_missing_boundary_net_fails():
    _, ports, instances = cut_control.read_verilog(SMALL)
    with pytest.raises(ConversionError, match="boundary nets"):
        cut_control.partition(instances, ports, PINS, boundary=("fire", "compare_clk"))


@pytest.mark.parametrize("text", ["", "module a (x);\n input x;\nendmodule\n",
                                  SMALL + SMALL, SMALL.replace(" wire a;", " assign a = clk;")])
def test_garbled_verilog_fails(text):
    with pytest.raises(ConversionError):
        cut_control.read_verilog(text)


# clock tree of the logic

CLOCKS = """module clocks (clk, d, q0, q1);
 input clk;
 input d;
 output q0;
 output q1;

 sky130_fd_sc_hd__clkbuf_1 root (.A(clk), .X(n0));
 sky130_fd_sc_hd__clkbuf_1 left (.A(n0), .X(n1));
 sky130_fd_sc_hd__clkbuf_1 right (.A(n0), .X(n2));
 sky130_fd_sc_hd__dlclkp_1 gate (.CLK(n1), .GATE(d), .GCLK(n3));
 sky130_fd_sc_hd__dfrtp_1 first (.CLK(n3), .D(d), .RESET_B(d), .Q(q0));
 sky130_fd_sc_hd__dfrtp_1 second (.CLK(n2), .D(q0), .RESET_B(d), .Q(q1));
endmodule
"""

CLOCK_PINS = {**PINS, "sky130_fd_sc_hd__dlclkp_1": {
    "CLK": ("input", 2e-15, True), "GATE": ("input", 2e-15, False), "GCLK": ("output", 0, False)}}


def clock_sdf(cells):
    entries = "".join(f"""
 (CELL
  (CELLTYPE "cell")
  (INSTANCE {name})
  (DELAY
   (ABSOLUTE
    (IOPATH {arc} ({rise:.3f}:{rise:.3f}:{rise:.3f}) ({fall:.3f}:{fall:.3f}:{fall:.3f}))
   )
  )
 )""" for name, arc, rise, fall in cells)
    return f"(DELAYFILE\n (TIMESCALE 1ns){entries}\n)\n"


CLOCK_SDF = clock_sdf([("left", "A X", 0.3, 0.2), ("right", "A X", 0.1, 0.05), ("gate", "CLK GCLK", 0.5, 0.4),
                       ("first", "CLK Q", 0.4, 0.35)])
CLOCK_TREE = {"left": None, "gate": "left", "right": None}


def test_clock_tree_runs_from_the_registers_back_to_the_cut():
    _, ports, instances = cut_control.read_verilog(CLOCKS)
    transistor, logic = cut_control.partition(instances, ports, CLOCK_PINS, boundary=("d",))
    assert transistor == ["root", "gate", "first", "second"]
    tree = cut_control.clock_tree(instances, set(logic), CLOCK_PINS)
    assert tree == {"left": None, "right": None}
    tree = cut_control.clock_tree(instances, {"left", "right", "gate", "first", "second"}, CLOCK_PINS)
    assert tree == CLOCK_TREE


@pytest.mark.parametrize("tree", [CLOCK_TREE, dict(reversed(CLOCK_TREE.items()))])
def test_clock_tree_gives_up_the_output_delay_root_first(tree):
    text, advance, reach = cut_control.advance_clock_tree(CLOCK_SDF, tree, 1.0)
    assert advance == pytest.approx({"left": 0.2, "gate": 0.4, "right": 0.05})
    assert reach == pytest.approx({"left": 0.2, "gate": 0.6, "right": 0.05})
    assert "(INSTANCE left)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A X (0.100:0.100:0.100) (0.000:0.000:0.000))" in text
    assert "(IOPATH CLK GCLK (0.100:0.100:0.100) (0.000:0.000:0.000))" in text
    assert "(IOPATH A X (0.050:0.050:0.050) (0.000:0.000:0.000))" in text
    assert "(IOPATH CLK Q (0.400:0.400:0.400) (0.350:0.350:0.350))" in text


def test_clock_tree_stops_at_its_advance():
    text, advance, _ = cut_control.advance_clock_tree(CLOCK_SDF, CLOCK_TREE, 0.3)
    assert advance == pytest.approx({"left": 0.2, "gate": 0.1, "right": 0.05})
    assert "(IOPATH CLK GCLK (0.400:0.400:0.400) (0.300:0.300:0.300))" in text


@pytest.mark.parametrize("text", [CLOCK_SDF.replace("(INSTANCE gate)", "(INSTANCE other)"),
                                  CLOCK_SDF.replace("TIMESCALE 1ns", "TIMESCALE 1ps"),
                                  CLOCK_SDF.replace("IOPATH CLK GCLK", "COND CLK GCLK")])
def test_clock_tree_without_its_delays_fails(text):
    with pytest.raises(ConversionError):
        cut_control.advance_clock_tree(text, CLOCK_TREE, 1.0)


# delays

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "control")
 (VOLTAGE 1.800::1.800)
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "control")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk first.A (0.020:0.020:0.020) (0.017:0.017:0.017))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE bit\\$\\[0\\])
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.100:0.100:0.100) (0.050:0.050:0.050))
   )
  )
  (TIMINGCHECK
    (WIDTH (negedge A) (0.816:0.816:0.816))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE first)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.300:0.300:0.300) (0.200:0.200:0.200))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_2")
  (INSTANCE driver)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.365:0.365:0.365) (0.280:0.280:0.280))
   )
  )
 )
)
"""


def test_delays_keep_the_logic_cells_alone():
    text, count = cut_control.clean_sdf(SDF, {"first", "bit$[0]", "tie"}, {"first", "bit$[0]"})
    assert count == 2
    assert "(VOLTAGE 1.800:1.800:1.800)" in text and "::" not in text
    assert "INTERCONNECT" not in text and "TIMINGCHECK" not in text and "driver" not in text
    assert "(INSTANCE bit__0_)" in text and "(INSTANCE first)" in text
    assert "(IOPATH A Y (0.300:0.300:0.300) (0.200:0.200:0.200))" in text
    assert text.count("(") == text.count(")")


def test_delays_missing_for_a_timed_cell_fail():
    with pytest.raises(ConversionError, match="no delays"):
        cut_control.clean_sdf(SDF, {"first", "other"}, {"first", "other"})


@pytest.mark.parametrize("text", ["", "(DELAYFILE\n)\n", SDF.replace("(INSTANCE first)", "(CELLTYPE x)")])
def test_garbled_delays_fail(text):
    with pytest.raises(ConversionError):
        cut_control.clean_sdf(text, {"first"}, {"first"})


# the cut of the routed control

def routed():
    if not (CUT / "cut_nets.txt").exists():
        pytest.fail("build/control/cut is missing; run make control first")
    _, ports, instances = cut_control.read_verilog(read(CONTROL / "6_final.v"))
    return ports, instances


def spice_instances(text):
    text = re.sub(r"\n\+", " ", text)
    body = text[text.index(".subckt control_cut"):text.index(".ends control_cut")]
    return body.splitlines()


@pytest.mark.parametrize("corner", CORNERS)
def test_every_placed_cell_is_in_exactly_one_part(corner):
    _, instances = routed()
    placed = cut_control.placed_instances(read(CONTROL / "6_final.def"))
    lines = spice_instances(read(CUT / corner / "control_cut.spice"))
    transistor = [line.split()[0][1:] for line in lines if line.startswith("X")]
    logic = re.findall(r"^ sky130_fd_sc_hd__\w+ (\w+) \(", read(CUT / "control_logic.v"), re.M)
    plain = {cut_control.plain_name(name): name for name in placed}
    assert len(plain) == len(placed)
    assert not set(transistor) & set(logic)
    assert sorted(transistor + logic) == sorted(plain)
    assert len(transistor) + len(logic) == len(instances)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cut_net_has_one_bridge_in_its_direction(corner):
    ports, instances = routed()
    lines = spice_instances(read(CUT / corner / "control_cut.spice"))
    bridges = [line.split() for line in lines if line.startswith("A") and not line.startswith("Alogic")]
    listed = [line.split() for line in read(CUT / "cut_nets.txt").splitlines() if not line.startswith("#")]

    # read each net's driver side from the routed netlist
    transistor = {line.split()[0][1:] for line in lines if line.startswith("X")}
    outputs = {"Y", "X", "Q", "GCLK", "HI", "LO", "COUT", "SUM", "Q_N"}
    driver = {}
    for instance in instances:
        side = "transistor" if cut_control.plain_name(instance["name"]) in transistor else "logic"
        for pin, net in instance["pins"].items():
            if pin in outputs and net:
                driver[cut_control.plain_name(net).upper()] = side
    for port, direction in ports.items():
        if direction == "input":
            driver[cut_control.plain_name(port).upper()] = "transistor"

    nodes = {}
    for label, first, second, model in bridges:
        if model == "cut_into_logic":
            analog, digital = first, second
        elif model == "cut_out_of_logic":
            digital, analog = first, second
        else:
            raise AssertionError(f"unknown bridge model {model}")
        analog = analog.strip("[]")
        assert digital.strip("[]") == f"logic_{cut_control.plain_name(label[1:].rsplit('_', 1)[0])}"
        assert analog not in nodes, f"{analog} is bridged twice"
        nodes[analog] = model
        key = re.sub(r"^COUNT_(\d+)$", r"COUNT_\1_", analog.upper())
        expected = "cut_out_of_logic" if driver[key] == "logic" else "cut_into_logic"
        assert model == expected, f"{analog} is bridged {model}, its driver is on the {driver[key]} side"
    assert sorted(nodes) == sorted(node for _, node in listed)
    assert all(nodes[node] == ("cut_into_logic" if way == "into_logic" else "cut_out_of_logic")
               for way, node in listed)


def test_logic_part_is_the_routed_netlist_less_the_transistor_part():
    _, instances = routed()
    lines = spice_instances(read(CUT / "typical" / "control_cut.spice"))
    transistor = {line.split()[0][1:] for line in lines if line.startswith("X")}
    _, _, logic = cut_control.read_verilog(read(CUT / "control_logic.v"), "control_logic.v")
    expected = {}
    for instance in instances:
        name = cut_control.plain_name(instance["name"])
        if name not in transistor:
            expected[name] = (instance["cell"], {pin: net and cut_control.plain_name(net)
                                                 for pin, net in instance["pins"].items()})
    got = {instance["name"]: (instance["cell"], instance["pins"]) for instance in logic}
    assert got == expected


# port order that d_cosim sees

WALK_STEP_NS = 100


def walk_module(inward, outward):
    """A twin of the wrapper with its header: it prints its inputs and walks a one on its outputs."""
    ports = [cut_control.verilog_name(net) for net in inward]
    outputs = [cut_control.verilog_name(net) for net in outward]
    lines = cut_control.module_header("walk", inward, outward)
    lines += [f"    reg [0:{len(outputs) - 1}] walking = 0;"]
    lines += [f"    assign {name} = walking[{k}];" for k, name in enumerate(outputs)]
    lines += ["    integer step;", "    initial begin",
              f"        for (step = 0; step < {max(len(ports), len(outputs))}; step = step + 1) begin",
              f"            walking = {len(outputs)}'b0;",
              f"            if (step < {len(outputs)}) walking[step] = 1'b1;",
              f"            #{WALK_STEP_NS // 2};",
              "            $display(\"walk: step %0d inputs %b\", step, {" + ", ".join(ports) + "});",
              f"            #{WALK_STEP_NS // 2};",
              "        end", "    end", "endmodule", ""]
    return "\n".join(lines)


def test_walking_one_through_the_wrapper_ports(tmp_path):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    listed = [line.split() for line in read(CUT / "cut_nets.txt").splitlines() if not line.startswith("#")]
    wrapper = read(CUT / "control_cut.v")
    inward = re.findall(r"^    input (\w+);", wrapper, re.M)
    outward = re.findall(r"^    output (\w+);", wrapper, re.M)
    assert len(inward) == sum(way == "into_logic" for way, _ in listed)
    assert len(outward) == sum(way == "out_of_logic" for way, _ in listed)

    # compile the twin with the wrapper's header
    (tmp_path / "walk.v").write_text(walk_module(inward, outward))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "walk.vvp"), str(tmp_path / "walk.v")],
                   check=True, capture_output=True)

    # walk a one over the inputs from ngspice and over the outputs from Icarus
    steps = max(len(inward), len(outward))
    sources = []
    for k, net in enumerate(inward):
        start = k * WALK_STEP_NS
        sources.append(f"v{k} in_{k} 0 pwl(0 0 {start}n 0 {start + 1}n 1 {start + WALK_STEP_NS - 1}n 1 "
                       f"{start + WALK_STEP_NS}n 0)")
    bridges = [f"ain{k} [in_{k}] [logic_{net}] into" for k, net in enumerate(inward)]
    bridges += [f"aout{k} [logic_{net}] [out_{k}] out" for k, net in enumerate(outward)]
    measures = []
    for step in range(steps):
        at = step * WALK_STEP_NS + WALK_STEP_NS * 3 // 4
        measures += [f"meas tran s{step}_{k} find v(out_{k}) at={at}n" for k in range(len(outward))]
    deck = "\n".join([
        "walking one through the cut wrapper's ports",
        ".model into adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12",
        ".model out dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12",
        f'.model walk d_cosim simulation="ivlng" sim_args=["{tmp_path / "walk.vvp"}"]',
        *sources, *bridges,
        cut_control.cosim_instance(inward, outward, "walk"),
        ".control", f"tran 1n {steps * WALK_STEP_NS}n", *measures, ".endc", ".end", ""])
    (tmp_path / "walk.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "walk.spice"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr

    # each input step reaches the one input of the same place
    printed = re.findall(r"^walk: step (\d+) inputs ([01xz]+)$", log, re.M)
    assert len(printed) == steps, log[-2000:]
    for step, bits in printed:
        step = int(step)
        expected = "".join("1" if k == step else "0" for k in range(len(inward)))
        assert bits == expected, f"step {step}: inputs {bits}"

    # each output step lights the one output node of the same place
    for step in range(len(outward)):
        for k in range(len(outward)):
            value = float(re.search(rf"^s{step}_{k}\s*=\s*(\S+)", log, re.M).group(1))
            assert value == pytest.approx(1.0 if k == step else 0.0, abs=0.1), f"step {step}, output {k}"

"""Extraction of the model parameters"""

from measure import model
from measure.wrdata import column, read_columns

from . import decks
from .runner import block_deck, corner_paths, fixture_path, run_deck

PERIOD_S = 500e-9

# ramp of the comparator deck, 0.6 mV per clock
RAMP_HIGH_V = 0.83
RAMP_LOW_V = 0.77
RAMP_START_S = 2e-6
RAMP_END_S = 52e-6

# The pull leaves Z about VRST - VCMP below the reset level.
PULL_V = 0.5

ORDER = ("capacitance_f", "gain", "offset_a", "leakage_a", "reset_v", "recovery_s", "trip_v", "delay_ns")


def extract():
    """Run the block decks at the corner of the run and return the model's parameters."""
    header, netlist, folder = corner_paths()
    paths = {"header": header, "netlist": netlist, "fixture": fixture_path()}
    parameters = {}

    # Capacitance and leakage of Z over the ramp, with its wire and comparator load
    data = folder / "z_node" / "z_node.dat"
    levels = " ".join(f"{level:g}" for level in decks.Z_NODE_VOLTAGES)
    text = block_deck("z_node", dict(levels=levels, probe_hz=f"{decks.PROBE_HZ:g}", wire_f=f"{decks.Z_WIRE_F:g}",
                                     data=data, **paths))
    run_deck("z_node", text, folder, ["z_node_done"])
    columns = read_columns(data)
    vz = column(columns, "vz", data)
    leak = column(columns, "leak", data)
    parameters["capacitance_f"] = model.capacitance(vz, column(columns, "cap", data))
    parameters["leakage_a"] = model.ramp_average(vz, leak)
    middle_leak = leak[min(range(len(vz)), key=lambda k: abs(vz[k] - decks.TRANSFER_Z_V))]

    # Conveyor gain and offset with Z mid-ramp
    data = folder / "transfer" / "transfer.dat"
    text = block_deck("transfer", dict(z_v=decks.TRANSFER_Z_V, points=decks.TRANSFER_POINTS, data=data,
                                       **paths))
    run_deck("transfer", text, folder, ["transfer_done"])
    columns = read_columns(data)
    gain, offset = model.conveyor_line(column(columns, "ix", data), column(columns, "iz", data), middle_leak)
    parameters["gain"] = gain
    parameters["offset_a"] = offset

    # Reset level and kick from one-clock resets at two currents
    # The closing edge kicks G through the pass device, and the loop's recovery draws a charge
    # in proportion to the current, so the ramp's start moves with the current.
    capacitance_f = parameters["capacitance_f"]
    pull_a = capacitance_f * PULL_V / decks.RESET_PULL_LENGTH_S
    currents, starts = [], []
    for current_a in decks.RESET_CURRENTS_A:
        name = f"reset_{current_a * 1e9:g}na"
        text = block_deck("reset", dict(
            current_a=f"{current_a:g}", pull_a=f"{pull_a:.4g}", pull_s=f"{decks.RESET_PULL_S:g}",
            pull_length_s=f"{decks.RESET_PULL_LENGTH_S:g}",
            first_open_s=f"{decks.RESET_FIRST_OPEN_S:g}", first_open_edge_s=f"{decks.RESET_FIRST_OPEN_S + 1e-9:g}",
            close_s=f"{decks.RESET_CLOSE_S:g}", close_edge_s=f"{decks.RESET_CLOSE_S + 1e-9:g}",
            open_s=f"{decks.RESET_OPEN_S:g}", open_edge_s=f"{decks.RESET_OPEN_S + 1e-9:g}",
            early_s=f"{decks.RESET_EARLY_S:g}", late_s=f"{decks.RESET_LATE_S:g}",
            wire_f=f"{decks.Z_WIRE_F:g}", stop_s=f"{decks.RESET_OPEN_S + decks.RESET_LATE_S + 0.2e-6:g}",
            **paths))
        found = run_deck(name, text, folder, ["electrode_a", "z_pulled_v", "open_s", "z_early_v", "z_late_v"])
        print(f"extraction: Z pulled to {found['z_pulled_v']:.3f} V before the reset at {current_a * 1e9:g} nA")
        currents.append(parameters["gain"] * found["electrode_a"])
        starts.append(model.reset_level(found["z_early_v"], found["z_late_v"],
                                        decks.RESET_EARLY_S, decks.RESET_LATE_S))
    parameters["reset_v"], parameters["recovery_s"] = model.reset_kick(currents, starts, capacitance_f)
    print(f"extraction: Z is {capacitance_f * 1e12:.4f} pF, reset level {parameters['reset_v']:.5f} V, "
          f"kick worth {parameters['recovery_s'] * 1e9:.1f} ns of the current")

    # Comparator trip level and delay
    text = block_deck("comparator", dict(
        ramp_high=RAMP_HIGH_V, ramp_low=RAMP_LOW_V, ramp_start_s=f"{RAMP_START_S:g}",
        ramp_end_s=f"{RAMP_END_S:g}", stop_s=f"{RAMP_END_S + 2e-6:g}", header=header, netlist=netlist))
    found = run_deck("comparator", text, folder, ["fire_s", "edge_s", "trip_v"])
    parameters["trip_v"] = found["trip_v"]
    parameters["delay_ns"] = model.decision_delay(found["fire_s"], found["edge_s"], PERIOD_S) * 1e9
    return parameters


def print_parameters(parameters):
    for name in ORDER:
        print(f"{name} = {parameters[name]:.6g}")


def plusargs(parameters):
    return [f"+{name}={parameters[name]:.9g}" for name in ORDER]

"""Extraction of the model parameters"""

from measure import model
from measure.wrdata import column, read_columns

from . import decks
from .runner import corner_paths, fixture_path, run_deck

PERIOD_S = 500e-9

# ramp of the comparator deck, 0.6 mV per clock
RAMP_HIGH_V = 0.83
RAMP_LOW_V = 0.77
RAMP_START_S = 2e-6
RAMP_END_S = 52e-6

# The pull leaves Z about VRST - VCMP below the reset level.
PULL_V = 0.5

ORDER = ("capacitance_f", "gain", "offset_a", "leakage_a", "reset_v", "trip_v", "delay_ns")


def extract():
    """Run the block decks at the corner of the run and return the model's parameters."""
    header, netlist, folder = corner_paths()
    paths = {"header": header, "netlist": netlist, "fixture": fixture_path()}
    parameters = {}

    # Capacitance and leakage of Z over the ramp
    data = folder / "z_node" / "z_node.dat"
    levels = " ".join(f"{level:g}" for level in decks.Z_NODE_VOLTAGES)
    text = decks.Z_NODE.format(levels=levels, probe_hz=f"{decks.PROBE_HZ:g}", data=data, **paths)
    run_deck("z_node", text, folder, ["z_node_done"])
    columns = read_columns(data)
    vz = column(columns, "vz", data)
    leak = column(columns, "leak", data)
    small_signal_f = model.capacitance(vz, column(columns, "cap", data))
    parameters["leakage_a"] = model.ramp_average(vz, leak)
    middle_leak = leak[min(range(len(vz)), key=lambda k: abs(vz[k] - decks.TRANSFER_Z_V))]

    # Conveyor gain and offset with Z mid-ramp
    data = folder / "transfer" / "transfer.dat"
    text = decks.TRANSFER.format(z_v=decks.TRANSFER_Z_V, points=decks.TRANSFER_POINTS, data=data, **paths)
    run_deck("transfer", text, folder, ["transfer_done"])
    columns = read_columns(data)
    gain, offset = model.conveyor_line(column(columns, "ix", data), column(columns, "iz", data), middle_leak)
    parameters["gain"] = gain
    parameters["offset_a"] = offset

    # Reset level after a one-clock reset from the end of a ramp
    pull_a = small_signal_f * PULL_V / decks.RESET_PULL_LENGTH_S
    text = decks.RESET.format(
        current_a=f"{decks.RESET_CURRENT_A:g}", pull_a=f"{pull_a:.4g}", pull_s=f"{decks.RESET_PULL_S:g}",
        pull_length_s=f"{decks.RESET_PULL_LENGTH_S:g}",
        first_open_s=f"{decks.RESET_FIRST_OPEN_S:g}", first_open_edge_s=f"{decks.RESET_FIRST_OPEN_S + 1e-9:g}",
        close_s=f"{decks.RESET_CLOSE_S:g}", close_edge_s=f"{decks.RESET_CLOSE_S + 1e-9:g}",
        open_s=f"{decks.RESET_OPEN_S:g}", open_edge_s=f"{decks.RESET_OPEN_S + 1e-9:g}",
        early_s=f"{decks.RESET_EARLY_S:g}", late_s=f"{decks.RESET_LATE_S:g}",
        wire_f=f"{decks.Z_WIRE_F:g}", stop_s=f"{decks.RESET_OPEN_S + decks.RESET_LATE_S + 0.2e-6:g}",
        **paths)
    found = run_deck("reset", text, folder, ["electrode_a", "z_pulled_v", "open_s", "z_early_v", "z_late_v"])
    print(f"extraction: Z pulled to {found['z_pulled_v']:.3f} V before the reset")

    # Capacitance of Z from the ramp that the conveyor draws
    # The electrode current of the operating point is the model's own. The
    # loop's recovery from the reset draws less during the ramp, and the capacitance takes
    # that in, as it scales with the current.
    drawn_a = parameters["gain"] * found["electrode_a"] + parameters["offset_a"] + parameters["leakage_a"]
    parameters["capacitance_f"] = model.ramp_capacitance(drawn_a, found["z_early_v"], found["z_late_v"],
                                                         decks.RESET_LATE_S - decks.RESET_EARLY_S)
    print(f"extraction: Z is {parameters['capacitance_f'] * 1e12:.4f} pF on the ramp, "
          f"{small_signal_f * 1e12:.4f} pF in the AC run")
    parameters["reset_v"] = model.reset_level(found["z_early_v"], found["z_late_v"],
                                              decks.RESET_EARLY_S, decks.RESET_LATE_S)

    # Comparator trip level and delay
    text = decks.COMPARATOR.format(
        ramp_high=RAMP_HIGH_V, ramp_low=RAMP_LOW_V, ramp_start_s=f"{RAMP_START_S:g}",
        ramp_end_s=f"{RAMP_END_S:g}", stop_s=f"{RAMP_END_S + 2e-6:g}", **paths)
    found = run_deck("comparator", text, folder, ["fire_s", "edge_s", "trip_v"])
    parameters["trip_v"] = found["trip_v"]
    parameters["delay_ns"] = model.decision_delay(found["fire_s"], found["edge_s"], PERIOD_S) * 1e9
    return parameters


def print_parameters(parameters):
    for name in ORDER:
        print(f"{name} = {parameters[name]:.6g}")


def plusargs(parameters):
    return [f"+{name}={parameters[name]:.9g}" for name in ORDER]

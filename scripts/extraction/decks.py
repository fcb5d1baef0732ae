"""Block decks of the model extraction"""

# Every deck is formatted with header, netlist and fixture (absolute paths).
# Doubled braces are ngspice parameter expressions.

Z_NODE_VOLTAGES = (0.8, 0.925, 1.05, 1.175, 1.3)
PROBE_HZ = 100e3
TRANSFER_Z_V = 1.05
TRANSFER_POINTS = 11
RESET_CURRENTS_A = (100e-9, 10e-9)
RESET_FIRST_OPEN_S = 1.005e-6
RESET_PULL_S = 1.1e-6
RESET_PULL_LENGTH_S = 1e-6
RESET_CLOSE_S = 3.005e-6
RESET_OPEN_S = 3.505e-6
RESET_EARLY_S = 1e-6
RESET_LATE_S = 11e-6
Z_WIRE_F = 16e-15

# The channel's conversion deck is bench/conversion.spice, with the control cut at its analog
# boundary.
CHANNEL = "conversion.spice"

# Switch driver kept as drawn

# keep the instanced RST_B driver
# Port buffering and repair would otherwise put a flow-chosen buffer between buf_2 and RST_B.
set_dont_touch [get_cells switch_driver]
set_dont_touch [get_nets rst_b]

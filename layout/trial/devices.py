# Trial cell of one device of each kind

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from core import Block, Group, Sheet  # noqa: E402

layout = db.Layout()
layout.dbu = 0.001
sheet = Sheet(layout, "ota_devices")
block = Block(sheet)

# Draw an NMOS row, then a PMOS row
top = block.row(0, 0, [Group("n", "std", 2, 1, [["D1", "G1", "S1"]], space=3),
                       Group("n", "lvt", 4, 0.5, [["D2", "G2", "S2"]])]) + 1.5
block.row(0, top, [Group("p", "std", 0.5, 12, [["D3", "G3", "S3"]], well="VDD", space=3),
                   Group("p", "lvt", 2, 5, [["D4", "G4", "S4"]], well="VDD")])
ports = {"VDD", "VSS"} | {f"{t}{k}" for t in "DGS" for k in range(1, 5)}
block.finish(-0.3, max(t[3] for t in block.tracks), -0.5, set(), ports)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/ota_devices.gds")
print("wrote build/layout/ota_devices.gds")

import os
import sys

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Run as "$PYTHON_EXE layout/pcell.py NAME OUT.gds key=value ..." or by "klayout -b -r" with -rd spec="..."
words = spec.split() if "spec" in globals() else sys.argv[1:]  # noqa: F821
name, path = words[0], words[1]
params = dict(word.split("=", 1) for word in words[2:])

layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell(name, "SG13_dev", params)
if device is None:
    raise SystemExit(f"no PCell {name}")
top = layout.create_cell(os.path.splitext(os.path.basename(path))[0])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(path)

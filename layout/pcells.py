# One SG13_dev PCell as a flat cell core_NAME in OUT/NAME.gds, and its shapes in um in OUT/NAME.tcl;
# -rd turn=1 turns it a quarter turn anticlockwise first

import os
import sys

import pya

LAYERS = {"activ": (1, 0), "poly": (5, 0), "metal1": (8, 0), "nwell": (31, 0), "metal5": (67, 0), "mim": (36, 0),
          "topmetal1": (126, 0), "polyres": (128, 0)}


def fail(message):
    print(f"pcells.py: {message}", file=sys.stderr)
    sys.exit(1)


out, name, device = (globals().get(key) for key in ("out", "name", "device"))
if not (out and name and device):
    fail("give -rd out=FOLDER -rd name=NAME -rd device=PCELL -rd params='KEY=VALUE ...'")
params = dict(word.split("=", 1) for word in (globals().get("params") or "").split())
turn = pya.Trans.R90 if globals().get("turn") == "1" else pya.Trans.R0

library = pya.Library.library_by_name("SG13_dev")
if library is None or library.layout().pcell_declaration(device) is None:
    fail(f"no PCell {device} in SG13_dev; is KLAYOUT_PATH the kit's klayout folder?")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(f"core_{name}")
device_cell = layout.create_cell(device, "SG13_dev", params)
if device_cell is None or device_cell.bbox().empty():
    fail(f"{device} {params} drew nothing")
top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans(turn)))
top.flatten(True)

# The rppd PCell draws its shortest body, 0.5 um, for any l below that and only prints a note
if device == "rppd":
    body = pya.Region(top.shapes(layout.layer(*LAYERS["polyres"]))).bbox()
    asked = float(params["l"].rstrip("u"))
    drawn = (body.width() if turn == pya.Trans.R90 else body.height()) / 1000
    if abs(drawn - asked) > 0.001:
        fail(f"rppd drew a body {drawn:g} um long for l={params['l']}")

os.makedirs(out, exist_ok=True)
layout.write(os.path.join(out, f"{name}.gds"))

lines = [f"set pcell({name},bbox) {{{top.dbbox().left:.3f} {top.dbbox().bottom:.3f} {top.dbbox().right:.3f} {top.dbbox().top:.3f}}}"]
for key, (number, datatype) in LAYERS.items():
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    region = pya.Region(top.shapes(index))
    boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.merged().each()))
    text = " ".join("{" + " ".join(f"{value / 1000:.3f}" for value in box) + "}" for box in boxes)
    lines.append(f"set pcell({name},{key}) {{{text}}}")
with open(os.path.join(out, f"{name}.tcl"), "w") as file:
    file.write("\n".join(lines) + "\n")

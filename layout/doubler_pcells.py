# SG13_dev PCells of push_push_doubler, one GDS each, for layout/push_push_doubler.tcl
# (klayout -zz -r layout/doubler_pcells.py -rd folder=DIR -rd devices="NAME PCELL key=value ...;...")

import os
import sys

import pya


# KLayout exits 0 on sys.exit with a message, so print it and exit 1
def fail(message):
    print(f"doubler_pcells: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")

os.makedirs(folder, exist_ok=True)  # noqa: F821 (set by -rd)

for entry in devices.split(";"):  # noqa: F821 (set by -rd)
    if not entry.strip():
        continue
    name, pcell, *pairs = entry.split()
    params = dict(pair.split("=", 1) for pair in pairs)

    # One PCell at a time, each in a layout of its own
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        fail(f"SG13_dev has no PCell {pcell}")
    known = {param.name for param in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        fail(f"{pcell} has no parameter {', '.join(sorted(unknown))}")

    top = layout.create_cell(name)
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        fail(f"{pcell} {params} drew nothing")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))

    # Flatten, so that no inner cell name can clash with another GDS that Magic reads
    top.flatten(True)
    for cell in [cell for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        cell.delete()
    layout.write(os.path.join(folder, f"{name}.gds"))
    print(f"doubler_pcells: {name} {pcell} {' '.join(pairs)} bbox {top.dbbox()}")

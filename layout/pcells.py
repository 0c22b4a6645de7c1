# =============================================================================
# pcells.py  Kit PCells written to GDS, one at a time
# =============================================================================
#
# Run inside KLayout with the kit's macros on KLAYOUT_PATH:
#   klayout -zz -rd requests=FILE -r layout/pcells.py
# FILE is JSON, a list of {"name", "pcell", "params", "gds"}.

import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells.py: library SG13_dev is not loaded, set KLAYOUT_PATH to the kit's klayout folder")

with open(requests) as handle:
    jobs = json.load(handle)

for job in jobs:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(job["pcell"], "SG13_dev", job["params"])
    if cell is None:
        raise SystemExit(f"pcells.py: no PCell {job['pcell']} in SG13_dev")
    top = layout.create_cell(job["name"])
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(job["gds"])
    print(f"pcells.py: {job['name']} {job['pcell']} {job['params']}")

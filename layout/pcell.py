# One IHP SG13G2 PCell into one GDS file, run by KLayout in batch mode:
#   klayout -zz -r pcell.py -rd pcell=nmosHV -rd name=CELL -rd "params=w=1u;l=0.45u;ng=1" -rd out=CELL.gds
# with KLAYOUT_PATH set to the kit's libs.tech/klayout. Parameters are strings, as the kit's PCells take them.
import pya

values = dict(item.split("=", 1) for item in params.split(";") if item)
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(pcell, "SG13_dev", values)
if variant is None:
    raise RuntimeError(f"the kit has no PCell {pcell}")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(out, options)

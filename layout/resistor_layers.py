# ------------------------------------------------------------------------------
# resistor_layers.py -- add the resistor layers Magic leaves out of the GDS
# ------------------------------------------------------------------------------
# usage: klayout -zz -rd gds=FILE -r layout/resistor_layers.py
#
# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. The
# kit's rules want EXTBlock 0.18 um around the resistor poly (heads and body,
# which Magic writes on PolyRes alone), and on rhigh an nSD equal to its pSD.

import pya

POLY, PSD, NSD, EXTBLOCK, POLYRES = (5, 0), (14, 0), (7, 0), (111, 0), (128, 0)

layout = pya.Layout()
layout.read(gds)
enclosure = int(round(0.18 / layout.dbu))
layer = {name: layout.layer(*pair) for name, pair in
         (("poly", POLY), ("psd", PSD), ("nsd", NSD), ("extblock", EXTBLOCK), ("polyres", POLYRES))}

fixed = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    polyres = pya.Region(cell.shapes(layer["polyres"]))
    body = (pya.Region(cell.shapes(layer["poly"])) + polyres).merged().interacting(polyres)
    if body.is_empty():
        raise RuntimeError("resistor cell %s has no poly under PolyRes" % cell.name)
    cell.shapes(layer["extblock"]).insert(body.sized(enclosure))
    if kind == "rhigh":
        cell.shapes(layer["nsd"]).insert(pya.Region(cell.shapes(layer["psd"])).interacting(body))
    fixed += 1

if fixed == 0:
    raise RuntimeError("no rppd or rhigh cell in " + gds)
layout.write(gds)
print("resistor layers added to %d cells of %s" % (fixed, gds))

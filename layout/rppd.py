# Adds to a GDS from Magic the layers that its IHP output style leaves out of each rppd, as the
# kit's own rppd cell draws them: GatPoly under the body, and EXTBlock over the whole resistor.
# Run as: klayout -zz -r layout/rppd.py -rd gds=build/layout/flash8.gds
import pya

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE = 0.2  # um of EXTBlock around the poly

layout = pya.Layout()
layout.read(gds)  # noqa: F821, set by -rd
poly, body, extblock = (layout.layer(*pair) for pair in (GATPOLY, POLYRES, EXTBLOCK))
grow = round(ENCLOSURE / layout.dbu)
changed = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    resistors = pya.Region(cell.shapes(poly)).interacting(bodies) + bodies
    cell.shapes(poly).insert(bodies)
    # one block over the row, since the gaps between units are narrower than EXTB.b
    cell.shapes(extblock).insert(resistors.bbox().enlarged(grow, grow))
    changed += 1
if not changed:
    raise SystemExit(f"{gds}: no rppd found")  # noqa: F821
layout.write(gds)  # noqa: F821

import pya

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE = 0.2  # um of EXTBlock around the poly

# Magic's IHP output writes an rppd body on PolyRes alone. The kit's own rppd cell also has
# GatPoly under the body and EXTBlock over it, and LVS finds no resistor without EXTBlock.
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
    # one block over the row, as the gaps between units are narrower than EXTB.b
    cell.shapes(extblock).insert(resistors.bbox().enlarged(grow, grow))
    changed += 1
if not changed:
    raise SystemExit(f"{gds}: no rppd found")  # noqa: F821
layout.write(gds)  # noqa: F821

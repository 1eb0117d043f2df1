import pya

# Magic writes IHP poly resistors without EXTBlock, and rhigh also without its nSD. Both are drawn
# here over the pSD of every rppd and rhigh cell, as the kit's own PCells do.
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(input_path)
psd = layout.layer(*PSD)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)

marked = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    region = pya.Region(cell.begin_shapes_rec(psd))
    if region.is_empty():
        raise SystemExit(f"{cell.name}: no pSD to mark")
    cell.shapes(extblock).insert(region)
    if kind == "rhigh":
        cell.shapes(nsd).insert(region)
    marked += 1

if marked == 0:
    raise SystemExit("no resistor cells found")
layout.write(output_path)
print(f"marked {marked} resistor cells")

import sys

import klayout.db as db

PSD, NSD, SALBLOCK, EXTBLOCK = (14, 0), (7, 0), (28, 0), (111, 0)
NBULAY, RECOG_DIODE, TEXT = (32, 0), (99, 31), (63, 0)
# ISOLBOX PCELL: nBuLay 0.4 inside the outer edge, NWell and Recog.diode ring 1.05 wide
NBL_INSET_UM, RING_UM = 0.4, 1.05


def fail(message):
    print(f"gds_fixup: error: {message}", file=sys.stderr)
    sys.exit(1)


def main(source, target, top_name):
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"{source} holds no cell {top_name}")
    index = {name: layout.layer(*pair) for name, pair in
             {"psd": PSD, "nsd": NSD, "sal": SALBLOCK, "ext": EXTBLOCK, "nbl": NBULAY, "recog": RECOG_DIODE, "text": TEXT}.items()}

    # RESISTORS: EXTBlock over pSD and SalBlock; rhigh also nSD equal to its pSD
    resistors = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        body = (db.Region(cell.shapes(index["psd"])) + db.Region(cell.shapes(index["sal"]))).merged()
        if body.is_empty():
            fail(f"resistor cell {cell.name} has no pSD or SalBlock")
        cell.shapes(index["ext"]).insert(body)
        if kind == "rhigh":
            cell.shapes(index["nsd"]).insert(db.Region(cell.shapes(index["psd"])).merged())
        resistors += 1

    # ISOLBOXES: the Recog.diode ring on the NWell ring and the text by which the kit's LVS deck knows one
    ring = int(round(RING_UM / layout.dbu))
    inset = int(round(NBL_INSET_UM / layout.dbu))
    boxes = 0
    for polygon in db.Region(top.shapes(index["nbl"])).merged().each():
        outer = polygon.bbox().enlarged(inset, inset)
        region = db.Region(outer) - db.Region(outer.enlarged(-ring, -ring))
        top.shapes(index["recog"]).insert(region)
        top.shapes(index["text"]).insert(db.Text("isolbox", db.Trans(db.Point(outer.center().x, outer.bottom + ring // 2))))
        boxes += 1
    layout.write(target)
    print(f"gds_fixup: {resistors} resistor cells and {boxes} isolboxes marked in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        fail("usage: gds_fixup.py MAGIC.gds OUT.gds TOPCELL")
    main(*sys.argv[1:])

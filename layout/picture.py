# A picture of a block's layout, its bands boxed and named, from the GDS (make rr_opamp-picture).
import sys
import klayout.db as db
import klayout.lay as lay


def kind_of(cell):
    """PMOS, NMOS or MIM, from the kit cells under a placed cell."""
    names = [cell.name] + [cell.layout().cell(i).name for i in cell.called_cells()]
    for word, kind in (("pfet", "PMOS"), ("nfet", "NMOS"), ("cap_mim", "MIM")):
        if any(word in n for n in names):
            return kind
    return None


def bands(top):
    """The bands' boxes, from the kinds of cell the top cell places; a
    capacitor level with the NMOS band belongs to it."""
    boxes = {}
    caps = []
    for inst in top.each_inst():
        kind = kind_of(inst.cell)
        if kind is None:
            continue
        box = inst.dbbox()
        if kind == "MIM":
            caps.append(box)
            continue
        boxes[kind] = boxes[kind] + box if kind in boxes else box
        for pair in ("p_pair", "n_pair"):
            if inst.cell.name.endswith("_" + pair):
                boxes[pair.replace("_", "-")] = box
    for box in caps:
        nmos = boxes.get("NMOS")
        kind = "NMOS" if nmos and box.bottom >= nmos.bottom and box.top <= nmos.top else "MIM capacitors"
        boxes[kind] = boxes[kind] + box if kind in boxes else box
    return boxes


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    found = bands(top)
    for kind in ("PMOS", "NMOS", "MIM capacitors"):
        if kind not in found:
            raise SystemExit(f"picture: no {kind} band in {gds}")
    for kind, box in found.items():
        ant = lay.Annotation()
        ant.p1 = box.p1
        ant.p2 = box.p2
        ant.outline = lay.Annotation.OutlineBox
        ant.style = lay.Annotation.StyleLine
        ant.fmt = kind
        ant.fmt_x = ""
        ant.fmt_y = ""
        view.insert_annotation(ant)
    view.zoom_box(top.dbbox().enlarged(8, 8))
    view.save_image(png, 1600, 950)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: $PYTHON_EXE layout/picture.py GDS PNG")
    main(sys.argv[1], sys.argv[2])

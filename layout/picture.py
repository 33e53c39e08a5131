# A picture of a block's layout, its bands boxed and named, from the GDS (make rr_opamp-picture).
import sys
import klayout.db as db
import klayout.lay as lay


def bands(top):
    """The bands' boxes, from the kinds of cell the top cell places."""
    boxes = {}
    for inst in top.each_inst():
        name = inst.cell.name
        if "cap_mim" in name:
            kind = "MIM capacitors"
        elif "pfet" in name or name.endswith(("_p_pair", "_p_sources")):
            kind = "PMOS"
        elif "nfet" in name or "_island_" in name or name.endswith(("_n_pair", "_n_sinks")):
            kind = "NMOS"
        else:
            continue
        box = inst.dbbox()
        boxes[kind] = boxes[kind] + box if kind in boxes else box
        for pair in ("p_pair", "n_pair"):
            if name.endswith("_" + pair):
                boxes[pair.replace("_", "-")] = box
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

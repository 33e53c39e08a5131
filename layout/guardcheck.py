# Guard-ring geometry for layout/guardcheck.tcl, one line a device and one a finger.
import sys

try:
    import klayout.db as pya
except ImportError:
    sys.exit(f"guardcheck.py: {sys.executable} has no klayout module")

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)


def fail(message):
    sys.exit(f"guardcheck.py: {message}")


def ring_kind(model):
    if "pfet" in model:
        return "n+"
    if "nfet" in model:
        return "p+"
    fail(f"{model} is neither a pfet nor an nfet")


def read(path):
    # KLayout reads a CIF or OASIS file named .gds as readily as a GDS, so
    # the GDS header record is checked first.
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    if head != b"\x00\x06\x00\x02":
        fail(f"{path} is not a GDS file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        fail(f"cannot read {path}: {e}")
    return layout


def holes(layout, top):
    def region(layer):
        return pya.Region(top.begin_shapes_rec(layout.layer(*layer)))

    tap = region(TAP)
    rings = {
        "n+": (tap & region(NSDM) & region(NWELL)).merged(),
        "p+": (tap & region(PSDM)).merged(),
    }
    out = {}
    for kind, ring in rings.items():
        out[kind] = [pya.Region(pya.Polygon(list(p.each_point_hole(n))))
                     for p in ring.each() for n in range(p.holes())]
    return out


# Each instance of cell below top: its diffusion, as seen from top.
def fingers(layout, top, cell):
    diff = pya.Region(cell.begin_shapes_rec(layout.layer(*DIFF)))
    if diff.is_empty():
        fail(f"cell {cell.name} holds no diffusion ({DIFF[0]}/{DIFF[1]})")
    it = top.begin_instances_rec()
    it.targets = [cell.cell_index()]
    out = []
    while not it.at_end():
        out.append(diff.transformed(it.trans() * it.inst_trans()))
        it.next()
    return sorted(out, key=lambda r: (r.bbox().center().x, r.bbox().center().y))


def main(argv):
    if len(argv) < 5 or (len(argv) - 2) % 3:
        fail("usage: guardcheck.py GDS TOP DEVICE MODEL CELL ...")
    path, name = argv[0], argv[1]
    layout = read(path)
    top = layout.cell(name)
    if top is None or not top.is_top():
        tops = ", ".join(c.name for c in layout.top_cells()) or "none"
        fail(f"{path} has no top cell {name} (top cells: {tops})")
    rings = holes(layout, top)
    for i in range(2, len(argv), 3):
        device, model, cellname = argv[i:i + 3]
        kind = ring_kind(model)
        cell = layout.cell(cellname)
        found = [] if cell is None else fingers(layout, top, cell)
        print(f"device {device} {kind} {len(found)}")
        for n, diff in enumerate(found, 1):
            inside = any((diff - hole).is_empty() for hole in rings[kind])
            c = diff.bbox().center()
            print(f"finger {device} {n} {c.x * layout.dbu:.3f} {c.y * layout.dbu:.3f} "
                  f"{'inside' if inside else 'outside'}")


if __name__ == "__main__":
    main(sys.argv[1:])

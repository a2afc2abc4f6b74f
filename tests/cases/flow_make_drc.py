# ==============================================================================
# flow_make_drc.py    KLayout DRC reports of small M1 layouts
# ==============================================================================
# Run from the project's root with $PYTHON_EXE, which carries KLayout's module:
#   $PYTHON_EXE tests/cases/flow_make_drc.py

import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
M1    = (19, 0)
LIG   = (16, 0)
LISD  = (17, 0)

sys.path.insert(0, str(ROOT))
from microburst import flow  # noqa: E402


def layout(gds, boxes, cell_boxes, local=()):
    """M1 boxes, each (left, bottom, right, top) in nm, in the top cell and in a
    cell placed twice, and LIG and LISD boxes in the top cell."""
    design = db.Layout()
    design.dbu = 0.001
    top = design.create_cell("rx_logic")
    cell = design.create_cell("STUB")
    layer = design.layer(*M1)
    for box in boxes:
        top.shapes(layer).insert(db.Box(*box))
    for number, box in local:
        top.shapes(design.layer(*number)).insert(db.Box(*box))
    for box in cell_boxes:
        cell.shapes(layer).insert(db.Box(*box))
    for x in (2000, 3000):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
    design.write(str(gds))


def main():
    # On M1: a stub 20 nm from a long wire, two stubs 20 nm apart, a wire
    # 10 nm wide and three islands of 400 nm2 at the top, and in the placed
    # cell an island. A LIG and a LISD box meet corner to corner 10 nm apart,
    # under a rule that the deck names together with its description.
    faulty = [
        (600, 0, 1000, 18), (700, 38, 728, 66),
        (1200, 0, 1228, 28), (1248, 0, 1276, 28),
        (0, 400, 400, 410),
        (0, 800, 20, 820), (400, 800, 420, 820), (800, 800, 820, 820),
    ]
    stub = [(0, 0, 20, 20)]
    local = [(LIG, (0, 1200, 16, 1300)), (LISD, (22, 1308, 46, 1500))]
    clean = [(0, 0, 400, 18), (0, 200, 400, 218)]
    wire = [(0, 400, 400, 418)]

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for name, boxes, cell_boxes, shapes in (("flow_drc", faulty, stub, local), ("flow_drc_clean", clean, wire, ())):
            gds = folder / f"{name}.gds"
            layout(gds, boxes, cell_boxes, shapes)
            print(flow.drc(gds, folder / name), end="")
            report = (folder / name / "drc.lyrdb").read_text()
            (CASES / f"{name}.lyrdb").write_text(report.replace(str(folder), "."))

    # Report cut off halfway through, as by a full disk
    text = (CASES / "flow_drc.lyrdb").read_text()
    (CASES / "flow_drc_garbled.lyrdb").write_text(text[: len(text) // 2])
    return 0


if __name__ == "__main__":
    sys.exit(main())

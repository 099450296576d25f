# Sheet of every BAGEL PCell

import importlib.util
import math
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LIBRARY_FILE = ROOT / "klayout" / "bagel_pcells.py"
SITE_UM = 0.48
PR_BOUNDARY = pya.LayerInfo(189, 4)
GAP_SITES = 2
ROW_GAP_UM = 1.5

# Second parameter set of each primitive
OTHER_VALUES = {
    "MosStack": {"wn": "0.7u", "wp": "0.975u", "l": "0.15u", "fingers": "4"},
    "TGate": {"wn": "0.3u", "wp": "975n", "l": "0.2u"},
    "XCoupledPair": {"wn": "0.45", "wp": "0.93u"},
    "Tap": {"sites": "8"},
}


def fail(message):
    print(f"place: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def load_library():
    if not LIBRARY_FILE.is_file():
        fail(f"no PCell library at {LIBRARY_FILE}")
    spec = importlib.util.spec_from_file_location("bagel_pcells", LIBRARY_FILE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    library = pya.Library.library_by_name(module.LIBRARY)
    if library is None:
        fail(f"{LIBRARY_FILE} registered no library {module.LIBRARY}")
    return module, library


def rows_to_place(module, library):
    primitives = [name for name, _, _ in module.PRIMITIVES]
    cells = list(dict.fromkeys(name for name, _, _ in module.CELLS))
    registered = sorted(library.layout().pcell_names())
    if sorted(primitives + cells) != registered:
        fail(f"library {module.LIBRARY} holds {', '.join(registered)}, not the PCells of its tables")

    # Primitives at their defaults, then at other values
    missing = [name for name in primitives if name not in OTHER_VALUES]
    if missing:
        fail(f"no second parameter set for {', '.join(missing)}")
    rows = [[(name, {}) for name in primitives], [(name, OTHER_VALUES[name]) for name in primitives]]

    # Cells at every drive
    row = []
    for name in cells:
        drives = [drive for cell, _, drive in module.CELLS if cell == name]
        row += [(name, {"drive": str(drive)}) for drive in drives]
        if len(drives) == 1:
            print(f"place: {name} has one drive ({drives[0]}), so it is placed once", flush=True)
    return rows + [row]


def width_in_sites(layout, cell):
    boundary = layout.find_layer(PR_BOUNDARY)
    if boundary is not None and not cell.bbox_per_layer(boundary).empty():
        return cell.dbbox_per_layer(boundary).width() / SITE_UM, "prBoundary"
    return cell.dbbox().width() / SITE_UM, "bounding box"


def main():
    settings = globals()
    out = Path(settings.get("out") or ROOT / "build" / "place" / "place.gds")

    # Register the library
    module, library = load_library()
    print(f"place: library {module.LIBRARY} from {LIBRARY_FILE} with {len(library.layout().pcell_names())} PCells",
          flush=True)

    # Place each row from the left, one row below the other
    layout = pya.Layout()
    top = layout.create_cell("bagel_pcell_sheet")
    failures = []
    y = 0.0
    for row in rows_to_place(module, library):
        x, height = 0.0, 0.0
        for name, values in row:
            cell = layout.create_cell(name, module.LIBRARY, values)
            if cell is None:
                failures.append(f"{name}: library {module.LIBRARY} has no such PCell")
                continue
            errors = [shape.text_string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]
            if errors or cell.bbox().empty():
                failures.append(f"{name} {values or 'defaults'}: " + (errors[0] if errors else "drew no shapes"))
                continue
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
            sites, source = width_in_sites(layout, cell)
            print(f"place: {cell.display_title()} at ({x:g}, {y:g}) um: {sites:g} sites ({sites * SITE_UM:.2f} um, "
                  f"{source})", flush=True)
            x += (math.ceil(sites - 1e-9) + GAP_SITES) * SITE_UM
            height = max(height, cell.dbbox().height())
        y -= height + ROW_GAP_UM

    # Report failures before anything is written
    for failure in failures:
        print(f"place: FAILED {failure}", file=sys.stderr, flush=True)
    if failures:
        fail(f"{len(failures)} PCell instances failed, no layout written")

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"place: wrote {out}", flush=True)


main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_picture.py: PNG picture of a drawn cell
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800
MARGIN = 0.12
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def scale_length(width_um: float) -> float:
    """A round length near a fifth of the cell's width (1, 2 or 5 times a power of ten)."""
    target = width_um / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def ruler(start: db.DPoint, end: db.DPoint, label: str) -> lay.Annotation:
    mark = lay.Annotation()
    mark.p1, mark.p2 = start, end
    mark.fmt = label
    mark.style = lay.Annotation.StyleRuler
    mark.outline = lay.Annotation.OutlineDiag
    return mark


def picture(gds: Path, png: Path, properties: Path) -> str:
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SystemExit(f"layout_picture: {gds} is missing or empty")
    if not properties.is_file():
        raise SystemExit(f"layout_picture: no layer properties at {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise SystemExit(f"layout_picture: cannot read {gds} ({str(error).splitlines()[0]})") from None
    cellview = view.active_cellview()
    if not cellview.is_valid() or cellview.cell is None:
        raise SystemExit(f"layout_picture: {gds} has no top cell")
    view.load_layer_props(str(properties))
    view.max_hier()

    # size and scale bar below the cell
    box = cellview.cell.dbbox()
    if box.empty():
        raise SystemExit(f"layout_picture: {gds} top cell {cellview.cell.name} is empty")
    width, height = box.width(), box.height()
    below = box.bottom - 0.06 * max(width, height)
    bar = scale_length(width)
    view.insert_annotation(ruler(db.DPoint(box.left, below), db.DPoint(box.left + bar, below), f"{bar:g} um"))
    title = f"{cellview.cell.name}  {width:.1f} x {height:.1f} um"
    top = box.top + 0.06 * max(width, height)
    heading = ruler(db.DPoint(box.left, top), db.DPoint(box.right, top), title)
    heading.main_position = lay.Annotation.PositionCenter
    view.insert_annotation(heading)

    frame = box.enlarged(MARGIN * max(width, height), MARGIN * max(width, height))
    height_px = max(200, round(WIDTH_PX * frame.height() / frame.width()))
    view.save_image_with_options(str(png), WIDTH_PX, height_px, 0, 2, 0, frame, False)
    return title


def main() -> int:
    parser = argparse.ArgumentParser(description="draw a GDS cell into a PNG with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--properties", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES)
    args = parser.parse_args()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    title = picture(args.gds, args.png, args.properties)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        print(f"layout_picture: no picture written to {args.png}", file=sys.stderr)
        return 1
    print(f"{args.png}: {title}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

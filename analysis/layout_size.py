"""Size of the drawn core as rows of a results table."""

import sys

import gdstk


def main(path):
    library = gdstk.read_gds(path)
    cells = [cell for cell in library.top_level() if cell.name == "core"]
    if len(cells) != 1:
        raise ValueError(f"{path}: no single top cell named core")
    (left, bottom), (right, top) = cells[0].bounding_box()
    print(f"layout,core,,width_um,{(right - left) * library.unit / 1e-6:.6g}")
    print(f"layout,core,,height_um,{(top - bottom) * library.unit / 1e-6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1]))
    except (OSError, ValueError, IndexError) as error:
        print(f"layout_size: {error}", file=sys.stderr)
        sys.exit(1)

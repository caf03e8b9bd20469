#!/usr/bin/env python3
"""Print signoff's table of rows with the range that each row is taken in."""
import argparse
import sys


class TableError(Exception):
    pass


def row_range(text, where):
    one = "range 1" in text or "rng=1" in where
    zero = "range 0" in text or "rng=0" in where
    if one and zero:
        return "0 and 1"
    return "1" if one else "0"


def add_range(lines):
    rows = [line.rstrip("\n") for line in lines if line.strip()]
    if len(rows) < 3:
        raise TableError("no rows in the table")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    if "Row" not in header or "Where" not in header:
        raise TableError("the header has no Row and Where columns")
    name, where = header.index("Row"), header.index("Where")
    if set(rows[1].replace("|", "").strip()) - set("-: "):
        raise TableError("the second line is not a header rule")

    out = ["| Range " + rows[0].lstrip(), "|---" + rows[1].lstrip()]
    for line in rows[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise TableError(f"row with {len(cells)} cells, header has {len(header)}: {line}")
        out.append(f"| {row_range(cells[name], cells[where])} " + line.lstrip())
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    args = parser.parse_args(argv)
    try:
        with open(args.table) as handle:
            lines = add_range(handle.readlines())
    except (OSError, TableError) as error:
        print(f"range_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

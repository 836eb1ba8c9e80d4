#!/usr/bin/env python3
# ============================================================
#  sections_param.py   section table as ngspice parameters
# ============================================================
"""Write blocks/arcpf/sections.csv as .param lines for the benches.

Usage: sections_param.py SECTIONS_CSV OUT_PARAM

Each section k gives rzk in ohm and czk and cpk in farad.
"""
import csv
import sys


def read_sections(path):
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for number, row in enumerate(csv.DictReader(lines), 1):
        try:
            rows.append({key: float(row[key]) for key in ("section", "r_kohm", "cz_pf", "cp_pf")})
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: row {number} unreadable ({error})") from error
    if sorted(int(row["section"]) for row in rows) != [1, 2, 3, 4, 5, 6]:
        raise ValueError(f"{path}: sections 1 to 6 expected")
    return rows


def write_params(rows, path):
    with open(path, "w") as handle:
        for row in rows:
            k = int(row["section"])
            handle.write(f".param rz{k}={row['r_kohm'] * 1e3:.9g} cz{k}={row['cz_pf'] * 1e-12:.9g} "
                         f"cp{k}={row['cp_pf'] * 1e-12:.9g}\n")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        rows = read_sections(argv[1])
    except (OSError, ValueError) as error:
        print(f"sections_param.py: {error}", file=sys.stderr)
        return 1
    write_params(rows, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

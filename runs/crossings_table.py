"""Markdown table of the row verdicts that `signoff sim` printed for each crossing, one log per crossing."""
import re
import sys
from pathlib import Path

# rows named after a condition of a sign-off corner hold the same figure as their plain row at a crossing
CONDITION = re.compile(r"_(tt_3v6|ff_hot|ff_hot_3v6|ss_cold|sf_cold)$")
ROW = re.compile(r"^row (\w+), (met|missed)(?: on the schematic)?: (\S+) (\S*) ?\((at (?:most|least) [^)]*)\) at (\S+)")


def read(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = ROW.match(line)
        if match:
            name, verdict, value, unit, limit, corner = match.groups()
            found[name] = (verdict, float(value), unit, limit)
    if not found:
        raise SystemExit(f"{path}: no row verdicts")
    return found


def main(logs):
    corners = {Path(log).parent.name: read(log) for log in logs}
    names = sorted({name for rows in corners.values() for name in rows if not CONDITION.search(name)})
    print("| Row | Limit | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for name in names:
        limit = next(rows[name][3] for rows in corners.values() if name in rows)
        cells = []
        for rows in corners.values():
            if name not in rows:
                cells.append("not run")
                continue
            verdict, value, unit, _ = rows[name]
            cells.append(f"{value:.3g}" + (" (missed)" if verdict == "missed" else ""))
        print(f"| {name} | {limit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Charge-pump current match from DC sweep tables of vcp, i_up and i_dn.

match_pct = max over vcp of |i_up - i_dn| / ((i_up + i_dn) / 2) * 100.

Usage: pump_match.py TABLE            prints match_pct of one table
       pump_match.py CODE:TABLE ...   prints each code's match, then best_code and best_match_pct
"""
import math
import sys
from pathlib import Path


def read_table(path):
    """Rows (vcp, i_up, i_dn) of a whitespace table; raises on a missing, empty or garbled file."""
    text = Path(path).read_text()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns, got {line!r}")
        try:
            values = tuple(float(x) for x in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(x) for x in values):
            raise ValueError(f"{path}:{number}: not finite in {line!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: empty table")
    return rows


def match_pct(rows):
    """Worst up/down mismatch over the rows, in percent of the mean current."""
    if not rows:
        raise ValueError("no rows")
    worst = None
    for vcp, i_up, i_dn in rows:
        mean = (i_up + i_dn) / 2
        if mean <= 0:
            raise ValueError(f"mean current not positive at vcp={vcp}")
        value = abs(i_up - i_dn) / mean * 100
        if worst is None or value > worst:
            worst = value
    return worst


def best_code(tables):
    """(code, match) of the code whose worst match is smallest; tables maps code to rows."""
    if not tables:
        raise ValueError("no tables")
    matches = {code: match_pct(rows) for code, rows in tables.items()}
    code = min(matches, key=lambda c: (matches[c], c))
    return code, matches[code]


def best_code_at(tables, vcp):
    """The code whose |i_up - i_dn| is smallest at the row nearest vcp, the lower code on a tie."""
    if not tables:
        raise ValueError("no tables")
    errors = {}
    for code, rows in tables.items():
        if not rows:
            raise ValueError(f"code {code} has no rows")
        near, i_up, i_dn = min(rows, key=lambda row: abs(row[0] - vcp))
        spacing = min((abs(a[0] - b[0]) for a, b in zip(rows, rows[1:])), default=0.0)
        if abs(near - vcp) > max(spacing, 1e-9):
            raise ValueError(f"code {code} has no row near {vcp} V")
        mean = (i_up + i_dn) / 2
        if mean <= 0:
            raise ValueError(f"mean current not positive at vcp={near} for code {code}")
        errors[code] = abs(i_up - i_dn) / mean
    return min(errors, key=lambda c: (errors[c], c))


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) == 1 and ":" not in argv[0]:
        print(f"match_pct = {match_pct(read_table(argv[0])):.4f}")
        return 0
    tables = {}
    for argument in argv:
        code, _, path = argument.partition(":")
        if not path:
            raise ValueError(f"expected CODE:TABLE, got {argument!r}")
        tables[int(code)] = read_table(path)
    for code in sorted(tables):
        print(f"match_code{code}_pct = {match_pct(tables[code]):.4f}")
    code, match = best_code(tables)
    print(f"best_code = {code}")
    print(f"best_match_pct = {match:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

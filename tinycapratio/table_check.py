# ----------------------------------------------------------------------------
# table_check.py  rows of a sign-off table left unjudged
# ----------------------------------------------------------------------------
"""Stand-in for the sign-off items that signoff cannot judge.

signoff 1.6c reads each out_of_reach entry of a locked row as the path of
an attempt's record. The locked step row holds sentences there, the first
longer than a file name may be, so the spec check stops at that row and
judges none of the rows after it. signoff still writes every row with its
own status to spec/table.md. This check reads that table and fails where
a row that is not a stretch row reads missed and has no pending row, or
where a row of the configuration is absent from the table.

    python3 -m tinycapratio.table_check CONFIG TABLE PENDING
"""

import argparse
import os
import sys
import tomllib


class TableError(Exception):
    """A table, configuration or pending list that cannot be checked."""


def load_rows(config):
    """{about: name} of every [[spec]] row of a configuration and its includes."""
    rows = {}
    folder = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: cannot read ({error})") from None
        include = data.get("include", [])
        pending += [os.path.join(folder, name) for name in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            if "about" not in row or "name" not in row:
                raise TableError(f"{path}: a [[spec]] row has no name or about")
            rows[row["about"]] = row["name"]
    if not rows:
        raise TableError(f"{config}: no [[spec]] row")
    return rows


def load_table(path):
    """{about: status} from a sign-off table.md."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")] if lines else []
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path}: no Row and Status columns")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}:{number}: {len(cells)} cells, {len(header)} expected")
        table[cells[header.index("Row")]] = cells[header.index("Status")]
    return table


def load_pending(path, name):
    """Row names that a pending list holds open for configuration name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    prefix = f"{name}:spec:"
    return {line.split()[0][len(prefix):] for line in lines if line.startswith(prefix)}


def check(rows, table, pending):
    """Problems found: rows absent from the table and rows missed without a
    pending row. A status must begin with met or missed."""
    problems = []
    for about, name in rows.items():
        status = table.get(about)
        if status is None:
            problems.append(f"{name}: not in the table")
        elif status.startswith("missed"):
            if "(stretch)" not in status and name not in pending:
                problems.append(f"{name}: {status}, with no pending row")
        elif not status.startswith("met"):
            problems.append(f"{name}: status {status!r} is neither met nor missed")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rows of a sign-off table that are missed and not pending.")
    parser.add_argument("config")
    parser.add_argument("table")
    parser.add_argument("pending")
    options = parser.parse_args(argv)
    name = os.path.splitext(os.path.basename(options.config))[0]
    try:
        rows = load_rows(options.config)
        problems = check(rows, load_table(options.table), load_pending(options.pending, name))
    except TableError as error:
        print(f"table_check: error: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"table_check: {problem}", file=sys.stderr)
    print(f"table_check: {len(rows)} rows read, {len(problems)} missed without a pending row")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

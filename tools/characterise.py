"""One table of the typical figures of make characterise, from signoff's own table of each bench."""
import argparse
import sys
from pathlib import Path

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CharacteriseError(Exception):
    pass


def cells(line):
    line = line.strip()
    if len(line) < 2 or not (line.startswith("|") and line.endswith("|")):
        raise CharacteriseError(f"not a table line: {line!r}")
    return [field.strip() for field in line[1:-1].split("|")]


def read_table(text):
    """The rows of a signoff table.md, each a {column: text}."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != COLUMNS or set(cells(lines[1])) != {"---"}:
        raise CharacteriseError("no signoff table header")
    rows = []
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(COLUMNS):
            raise CharacteriseError(f"garbled row: {line!r}")
        rows.append(dict(zip(COLUMNS, fields)))
    return rows


def read_exit(text):
    try:
        return int(text.strip())
    except ValueError:
        raise CharacteriseError(f"garbled exit status: {text.strip()!r}") from None


def failure(code, rows):
    """Why a bench could not run, or None where it ran.

    signoff sim exits 1 for a missed row as well as for a run that failed, so a non-zero exit counts as
    a run only where every row was judged and at least one of them is missed.
    """
    for row in rows:
        if not row["Status"].startswith(("met", "missed")):
            return f"{row['Row']}: {row['Status'] or 'no status'}"
    if code != 0 and not any(row["Status"].startswith("missed") for row in rows):
        return f"signoff sim exited {code} with no missed row"
    return None


def bench_result(folder, bench):
    """(rows, failure) of one bench from BENCH.exit and BENCH.md in folder."""
    try:
        code = read_exit((folder / f"{bench}.exit").read_text())
        rows = read_table((folder / f"{bench}.md").read_text())
    except FileNotFoundError as error:
        return [], f"{Path(error.filename).name} is missing"
    except CharacteriseError as error:
        return [], str(error)
    return rows, failure(code, rows)


def summary(results):
    """Markdown lines of one table over all benches, in their order."""
    lines = ["| Bench | Row | Limit | tt | Unit | Status |", "|---|---|---|---|---|---|"]
    for bench, (rows, reason) in results.items():
        for row in rows:
            lines.append(f"| {bench} | {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} "
                         f"| {row['Status']} |")
        if reason:
            lines.append(f"| {bench} | | | | | could not run: {reason} |")
        elif not rows:
            lines.append(f"| {bench} | | | | | ran, no row at tt without samples |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="BENCH.exit and BENCH.md of every bench")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)

    results = {bench: bench_result(args.folder, bench) for bench in args.benches}
    lines = summary(results)
    (args.folder / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    rows = [row for bench_rows, _ in results.values() for row in bench_rows]
    met = sum(row["Status"].startswith("met") for row in rows)
    missed = sum(row["Status"].startswith("missed") for row in rows)
    failed = [bench for bench, (_, reason) in results.items() if reason]
    print(f"\n{len(results) - len(failed)} of {len(results)} benches ran: {met} rows met, {missed} missed")
    if failed:
        print(f"could not run: {', '.join(failed)} (logs in {args.folder})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Flicker extraction and sizing command

import argparse
import sys
import time
from pathlib import Path

from . import extraction, kit, report, sizing
from .errors import FlickerError


def _table(out, jobs):
    print("datasheet extraction: kit devices in saturation and triode", flush=True)
    devices = kit.read_devices()
    results = extraction.simulate_all(extraction.table_runs(), out / "runs", jobs=jobs,
                                      log=lambda text: print(text, flush=True))
    table, refused = extraction.fit_all(results, devices)
    print(report.coefficient_table(table), flush=True)
    for reason in refused:
        print(f"REFUSED: {reason}", flush=True)
    return table, refused


def _size(out, jobs):
    print("sizing: opamp_in input pair and loads at 125 C", flush=True)
    record, grid, sized = sizing.size(out / "runs", jobs=jobs, log=lambda text: print(text, flush=True))
    report.write_json(out / "sizing.json", record)
    print(report.sizing_table(record), flush=True)
    print(report.degeneration_table(record), flush=True)
    print(report.headroom_table(record), flush=True)
    for role in ("input", "load"):
        print(f"{role}: {record[role]['why_length']}", flush=True)
    for item in record["unmet"]:
        print(f"UNMET: {item}", flush=True)
    print(f"wrote {out / 'sizing.json'}", flush=True)
    return record, grid, sized


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flicker",
                                     description="Extract Kf, AF and EF from ngspice .noise runs and size opamp_in.")
    parser.add_argument("command", choices=("all", "table", "size"),
                        help="all: sizing, then the datasheet table; table or size alone")
    parser.add_argument("--out", default="build/flicker", help="output folder (default build/flicker)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--doc", default="doc/flicker_table.rst",
                        help="datasheet page written by all (default doc/flicker_table.rst)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        named = []
        refused = []
        if args.command in ("all", "size"):
            record, grid, sized = _size(out, args.jobs)
            named += [("sized", list(sized)), ("sizing grid", grid)]
        if args.command in ("all", "table"):
            table, refused = _table(out, args.jobs)
            named.insert(0, ("datasheet", table))
        report.write_csv(out / "coefficients.csv", named)
        print(f"wrote {out / 'coefficients.csv'}", flush=True)

        # keep the datasheet page as it was when a row is missing, and fail
        if refused:
            raise FlickerError(f"{len(refused)} row(s) of the datasheet table were refused; the other rows are "
                               f"in {out / 'coefficients.csv'} and {args.doc} was not rewritten")
        if args.command == "all":
            page = Path(args.doc)
            page.parent.mkdir(parents=True, exist_ok=True)
            page.write_text(report.rst(table, record, sized))
            print(f"wrote {page}", flush=True)
    except FlickerError as error:
        print(f"flicker: error: {error}", file=sys.stderr)
        return 1
    print(f"flicker {args.command} done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

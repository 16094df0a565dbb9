#!/usr/bin/env python3
"""Area estimate of the undrawn cells"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "xschem"

REPORT = ROOT / "build" / "signoff" / "input_stage" / "report.json"
DRAWN = ("opamp_in", "gain_network")
# instances in ina: the twin trim cell loads A2
UNDRAWN = {"opamp_out": 1, "diff_network": 1, "bias": 1, "trim_dac": 2}
DEVICE = re.compile(r"^X\S+\s.*?\b(sky130_fd_pr__\w+)\s+(.*)$")
FIELD = re.compile(r"\b(\w+)=(\S+)")
RESISTOR_WIDTH = {"sky130_fd_pr__res_high_po_2p85": 2.85, "sky130_fd_pr__res_high_po_5p73": 5.73}


def device_area(cell):
    """Gate, source and drain area of the transistors, and the resistors' and capacitors' plates, in um2."""
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        raise SystemExit(f"area: {path} is missing: run make netlists")
    total = 0.0
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        model, fields = match[1], dict(FIELD.findall(match[2]))
        count = float(fields.get("mult", 1)) * float(fields.get("MF", 1))
        if "fet" in model:
            total += count * (float(fields["W"]) * float(fields["L"]) + float(fields["ad"]) + float(fields["as"]))
        elif "res_high_po" in model:
            width = RESISTOR_WIDTH.get(model, float(fields.get("W", 0)))
            total += count * width * float(fields["L"])
        elif "cap_mim" in model:
            total += count * float(fields["W"]) * float(fields["L"])
        else:
            raise SystemExit(f"area: {cell} holds {model}, which the estimate does not know")
    return total


def drawn_areas():
    """Drawn areas from the last signoff run of the input stage."""
    if not REPORT.is_file():
        raise SystemExit(f"area: {REPORT} is missing: run signoff run signoff/input_stage.toml")
    figures = json.loads(REPORT.read_text()).get("figures", {})
    try:
        return {cell: float(figures[f"{cell}.area_um2"]) for cell in (*DRAWN, "input_stage")}
    except KeyError as missing:
        raise SystemExit(f"area: the input stage's report has no {missing}") from None


def main():
    # scale device area to cell area as the drawn cells do
    print("area: device area of each cell from its schematic netlist", flush=True)
    drawn = drawn_areas()
    factors = {cell: drawn[cell] / device_area(cell) for cell in DRAWN}
    factor = max(factors.values())
    for cell, value in factors.items():
        print(f"{cell}_factor = {value:.3f}")

    # estimate each undrawn cell at the larger factor
    undrawn = 0.0
    for cell, count in UNDRAWN.items():
        estimate = count * factor * device_area(cell)
        undrawn += estimate
        print(f"{cell}_estimate_um2 = {estimate:.0f}")
    print(f"undrawn_estimate_um2 = {undrawn:.0f}")
    print(f"input_stage_area_um2 = {drawn['input_stage']:.0f}")
    print(f"total_estimate_um2 = {drawn['input_stage'] + undrawn:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

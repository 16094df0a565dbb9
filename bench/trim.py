#!/usr/bin/env python3
"""Trim search bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!?$", re.I)
# ngspice's own warnings and notes on the way to an operating point ("Warning: Dynamic
# gmin stepping failed") are not errors: a point that is not found aborts the run.
ADVISORY = re.compile(r"^\s*(warning|note)\b", re.I)
WANTED = ("code", "gain", "vos_uv", "vos_cold_uv", "vos_hot_uv")

# residual with the 27 C code held, at both ends of the temperature range
RESIDUALS = """
let code = trim_code
let gain = trim_gain
let vos_uv = trim_out/trim_gain*1e6
print code gain vos_uv
foreach temperature -40 125
  if $temperature lt 0
    set end = cold
  else
    set end = hot
  end
  option temp=$temperature
  op
  let held = v(out)-v(ref)
  set zero = $curplot
  alter vsp dc = 0.5m
  alter vsn dc = -0.5m
  op
  let held_gain = (v(out)-v(ref)-{$zero}.held)/1m
  let vos_{$end}_uv = {$zero}.held/held_gain*1e6
  print vos_{$end}_uv
  alter vsp dc = 0
  alter vsn dc = 0
end
option temp=$corner_temp
"""


class TrimError(Exception):
    """The simulation gave no trustworthy figure."""


def deck(header, netlist):
    search = (ROOT / "bench" / "trim_search.ctl").read_text()
    return "\n".join([
        "* trim search",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "bench" / "fixture.spice"}"',
        "Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina",
        ".control",
        "set num_threads=1",
        search,
        RESIDUALS,
        ".endc",
        ".end",
        "",
    ])


def figures(log):
    """The wanted 'name = number' lines of an ngspice log, or TrimError."""
    if not log.strip():
        raise TrimError("ngspice printed nothing")
    for line in log.splitlines():
        if ERROR.search(line) and not ADVISORY.match(line):
            raise TrimError(f"ngspice: {line.strip()}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in WANTED:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise TrimError(f"{match[1]} is not a number: {match[2]}") from None
    missing = [name for name in WANTED if name not in found]
    if missing:
        raise TrimError(f"no value for {', '.join(missing)}")
    if not 0 <= found["code"] <= 63 or found["code"] != int(found["code"]):
        raise TrimError(f"trim code {found['code']} is not a 6-bit code")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "trim.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    print(f"trim search at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '')}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    try:
        if done.returncode:
            raise TrimError(f"ngspice exited with {done.returncode}")
        found = figures(done.stdout + done.stderr)
    except TrimError as error:
        print(f"trim: {error}; see {folder / 'trim.log'}", file=sys.stderr)
        return 1
    for name in WANTED:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

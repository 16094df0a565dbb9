#!/usr/bin/env python3
# Residual offset over the 64 trim codes

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from records.model_deck import RecordError, Record, corners, deck, run, simulate  # noqa: E402

BITS = 6
CODES = 2 ** BITS
MIDSCALE = 32
OFFSET_STEP = 1e-6
OFFSET_RANGE = 2e-3
RESIDUAL_LIMIT = 300e-6
# A working ladder steps by about the architecture's 0.1 mV at every code, so a step outside half to
# one and a half times that is a broken bit or ladder unit.
STEP_LIMITS = (50e-6, 150e-6)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def code_run(record, corner):
    """Input-referred correction at every code, zero at code 32, positive where the code raises OUT."""
    control = [
        "alter vsp dc = 0.5m",
        "alter vsn dc = -0.5m",
        "op",
        "let out_step = v(out)-v(ref)",
        "let in_step = v(inp)-v(inn)",
        "set step = $curplot",
        "alter vsp dc = 0",
        "alter vsn dc = 0",
    ]
    for code in range(CODES):
        control += [f"alter vtrim{bit} dc = {corner.vdd * level:.6g}" for bit, level in enumerate(code_bits(code))]
        control += ["op", f"let out_{code} = v(out)-v(ref)", f"let in_{code} = v(inp)-v(inn)"]
        if code == MIDSCALE:
            control.append("let gain_vv = ({$step}.out_step-out_32)/({$step}.in_step-in_32)")
            control.append("print gain_vv")
        control.append(f"print out_{code}")
    wanted = ["gain_vv", *(f"out_{code}" for code in range(CODES))]
    text = deck(f"trim codes on the model at {corner.name}", corner, "trim_codes", control)
    found = simulate(record.folder(corner), "trim_codes", text, corner, wanted)
    outputs = np.array([found[f"out_{code}"] for code in range(CODES)])
    gain = found["gain_vv"]
    if gain <= 0:
        raise RecordError(f"the gain at code 32 is {gain:g}")
    return (outputs - outputs[MIDSCALE]) / gain, outputs[MIDSCALE] / gain, gain


def transfer_faults(corrections):
    """What is wrong with a transfer: a step that turns back, or a step outside STEP_LIMITS."""
    steps = np.diff(np.asarray(corrections, dtype=float))
    faults = []
    if not (np.all(steps > 0) or np.all(steps < 0)):
        sign = np.sign(np.median(steps))
        back = [code + 1 for code, step in enumerate(steps) if np.sign(step) != sign]
        faults.append(f"not monotonic: the correction turns back at code{'s' if len(back) > 1 else ''} "
                      f"{', '.join(str(code) for code in back)}")
    low, high = STEP_LIMITS
    outside = [(code + 1, abs(step)) for code, step in enumerate(steps) if not low <= abs(step) <= high]
    if outside:
        code, size = max(outside, key=lambda item: abs(item[1] - 0.5 * (low + high)))
        faults.append(f"{len(outside)} step{'s' if len(outside) > 1 else ''} outside {low * 1e6:g} to {high * 1e6:g} uV, "
                      f"the worst {size * 1e6:.1f} uV into code {code}")
    return faults


def best_residuals(corrections, offsets):
    """Residual offset after the best code, for each pre-trim offset (both input-referred)."""
    residuals = offsets[:, None] + corrections[None, :]
    best = np.argmin(np.abs(residuals), axis=1)
    return residuals[np.arange(len(offsets)), best], best


def worst_residual(corrections):
    """Largest residual after the best code over pre-trim offsets inside the trim range."""
    low, high = -corrections.max(), -corrections.min()
    offsets = np.arange(low, high + 0.5 * OFFSET_STEP, OFFSET_STEP)
    residuals, best = best_residuals(corrections, offsets)
    worst = int(np.argmax(np.abs(residuals)))
    return abs(residuals[worst]), offsets[worst], int(best[worst])


def coverage(corrections):
    """Share of the +/-2 mV range inside the trim range, and share trimmed within 300 uV."""
    low, high = -corrections.max(), -corrections.min()
    inside = max(0.0, min(high, OFFSET_RANGE) - max(low, -OFFSET_RANGE)) / (2 * OFFSET_RANGE)
    offsets = np.arange(-OFFSET_RANGE, OFFSET_RANGE + 0.5 * OFFSET_STEP, OFFSET_STEP)
    residuals, _ = best_residuals(corrections, offsets)
    within = np.mean(np.abs(residuals) <= RESIDUAL_LIMIT)
    return inside, within


def body():
    record = Record("trim_codes")
    record.heading = ["Corner", "LSB (uV)", "Smallest step (uV)", "Largest step (uV)", "Range (uV)",
                      "Worst residual (uV)", "Of +/-2 mV covered (%)"]
    tables = []
    faults = []

    for corner in corners(sys.argv[1:]):
        print(f"trim_codes: {CODES} codes on the model at {corner.name}", flush=True)
        corrections, offset, gain = code_run(record, corner)

        # steps and range of the correction
        steps = np.diff(corrections)
        lsb = abs(corrections[-1] - corrections[0]) / (CODES - 1)
        monotonic = bool(np.all(steps > 0) or np.all(steps < 0))
        span = corrections.max() - corrections.min()

        # sweep the pre-trim offset over the trim range, best code at each
        print(f"trim_codes: residual after the best code at {corner.name}, {OFFSET_STEP * 1e6:g} uV steps", flush=True)
        residual, worst_offset, worst_code = worst_residual(corrections)
        inside, within = coverage(corrections)

        tag = corner.name
        record.add(f"gain_vv_{tag}", gain)
        record.add(f"vos_code32_uv_{tag}", offset * 1e6)
        record.add(f"lsb_uv_{tag}", lsb * 1e6)
        record.add(f"step_min_uv_{tag}", np.min(np.abs(steps)) * 1e6)
        record.add(f"step_max_uv_{tag}", np.max(np.abs(steps)) * 1e6)
        record.add(f"monotonic_{tag}", 1 if monotonic else 0)
        record.add(f"correction_code0_uv_{tag}", corrections[0] * 1e6)
        record.add(f"correction_code63_uv_{tag}", corrections[-1] * 1e6)
        record.add(f"range_uv_{tag}", span * 1e6)
        record.add(f"residual_worst_uv_{tag}", residual * 1e6)
        record.add(f"residual_worst_at_uv_{tag}", worst_offset * 1e6)
        record.add(f"residual_worst_code_{tag}", worst_code)
        record.add(f"covered_pct_{tag}", inside * 100)
        record.add(f"within_300uv_pct_{tag}", within * 100)
        record.rows.append([tag, f"{lsb * 1e6:.2f}", f"{np.min(np.abs(steps)) * 1e6:.2f}",
                            f"{np.max(np.abs(steps)) * 1e6:.2f}", f"{span * 1e6:.0f}",
                            f"{residual * 1e6:.2f}", f"{inside * 100:.1f}"])
        tables.append((tag, corrections))
        faults += [f"{tag}: {fault}" for fault in transfer_faults(corrections)]

    # list the correction at every code
    names = [tag for tag, _ in tables]
    notes = ["Input-referred correction at each code (uV), zero at code 32, on the model:", "",
             f"| Code | {' | '.join(names)} |", f"|---|{'---|' * len(names)}"]
    for code in range(CODES):
        notes.append(f"| {code} | {' | '.join(f'{values[code] * 1e6:+.1f}' for _, values in tables)} |")
    notes += ["", f"The worst residual is taken over pre-trim offsets inside the trim range in {OFFSET_STEP * 1e6:g} uV "
              "steps. Covered is the share of the +/-2 mV range that lies inside the trim range."]
    if faults:
        notes += ["", "The transfer fails:", *(f"- {fault}" for fault in faults)]
    record.write(notes)
    if faults:
        raise RecordError("; ".join(faults))


if __name__ == "__main__":
    sys.exit(run("trim_codes", body))

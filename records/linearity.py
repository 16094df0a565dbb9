#!/usr/bin/env python3
# Full-scale linearity record

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from records.model_deck import OUT, RecordError, Record, corners, deck, read_table, run, simulate  # noqa: E402

POINTS = 101
CHECK_POINTS = 11
FULL_SCALE = 10e-3
OUTPUT_SPAN = 1.0
CHECK_CORNER = "tt_027C_1v80"
TRANSISTOR_TABLE = OUT / "linearity_transistors" / "spec" / "linearity" / CHECK_CORNER / "linearity.txt"
# The model agrees when its deviation curve is within this share of the transistors' worst
# deviation, or within the floor at OUT, whichever is larger, at every check point.
AGREEMENT_SHARE = 0.25
AGREEMENT_FLOOR_UV = 2.0


def levels(count):
    return np.linspace(-0.5 * FULL_SCALE, 0.5 * FULL_SCALE, count)


def deviation(inputs, outputs):
    """Deviation from the least-squares straight line, and its slope."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3:
        raise RecordError("a straight-line fit needs three points or more")
    slope, offset = np.polyfit(inputs, outputs, 1)
    return outputs - (offset + slope * inputs), slope


def worst_point(deviations):
    """Index of the largest deviation in magnitude."""
    return int(np.argmax(np.abs(np.asarray(deviations, dtype=float))))


def model_sweep(record, corner):
    control = []
    for index, level in enumerate(levels(POINTS)):
        control += [
            f"alter vsp dc = {0.5 * level:.9g}",
            f"alter vsn dc = {-0.5 * level:.9g}",
            "op",
            f"let in_{index} = v(inp)-v(inn)",
            f"let out_{index} = v(out)-v(ref)",
            f"print in_{index} out_{index}",
        ]
    wanted = [f"{kind}_{index}" for index in range(POINTS) for kind in ("in", "out")]
    text = deck(f"linearity record on the model at {corner.name}", corner, "linearity", control)
    found = simulate(record.folder(corner), "linearity", text, corner, wanted)
    inputs = np.array([found[f"in_{index}"] for index in range(POINTS)])
    outputs = np.array([found[f"out_{index}"] for index in range(POINTS)])
    return inputs, outputs


def transistor_check():
    """Input and deviation at the check points of the transistors' linearity bench."""
    if not TRANSISTOR_TABLE.is_file():
        raise RecordError(f"{TRANSISTOR_TABLE} is missing: the transistors' linearity bench did not run")
    inputs, outputs, _, _ = read_table(TRANSISTOR_TABLE, 4)
    if inputs.size != CHECK_POINTS:
        raise RecordError(f"{TRANSISTOR_TABLE.name} holds {inputs.size} points, not {CHECK_POINTS}")
    return inputs, outputs


def body():
    record = Record("linearity")
    record.heading = ["Corner", "Gain (V/V)", "Worst deviation at OUT (uV)", "Of the 1 V span (%)", "At input (mV)"]
    curves = {}

    # sweep the model at each corner
    for corner in corners(sys.argv[1:]):
        print(f"linearity: {POINTS} points on the model at {corner.name}", flush=True)
        inputs, outputs = model_sweep(record, corner)
        deviations, slope = deviation(inputs, outputs)
        worst = worst_point(deviations)
        record.add(f"gain_vv_{corner.name}", slope)
        record.add(f"worst_dev_uv_{corner.name}", abs(deviations[worst]) * 1e6)
        record.add(f"worst_dev_pct_{corner.name}", abs(deviations[worst]) / OUTPUT_SPAN * 100)
        record.rows.append([f"{corner.name}, model", f"{slope:.4f}", f"{deviations[worst] * 1e6:+.2f}",
                            f"{abs(deviations[worst]) / OUTPUT_SPAN * 100:.5f}", f"{inputs[worst] * 1e3:+.2f}"])
        curves[corner.name] = (inputs, outputs)
    if CHECK_CORNER not in curves:
        raise RecordError(f"the transistor check is at {CHECK_CORNER}, which was not swept")

    # compare with the transistors at the same check points
    print(f"linearity: {CHECK_POINTS} points on the transistors at {CHECK_CORNER}", flush=True)
    inputs, outputs = transistor_check()
    transistor, transistor_slope = deviation(inputs, outputs)
    model_inputs, model_outputs = curves[CHECK_CORNER]
    step = (POINTS - 1) // (CHECK_POINTS - 1)
    model, _ = deviation(model_inputs[::step], model_outputs[::step])
    worst = worst_point(transistor)
    difference = np.max(np.abs(model - transistor))
    tolerance = max(AGREEMENT_SHARE * np.max(np.abs(transistor)), AGREEMENT_FLOOR_UV * 1e-6)
    agrees = difference <= tolerance
    record.add("check_gain_vv_transistors", transistor_slope)
    record.add("check_worst_dev_uv_transistors", np.max(np.abs(transistor)) * 1e6)
    record.add("check_worst_dev_uv_model", np.max(np.abs(model)) * 1e6)
    record.add("check_difference_uv", difference * 1e6)
    record.add("check_tolerance_uv", tolerance * 1e6)
    record.add("model_agrees", 1 if agrees else 0)
    record.rows.append([f"{CHECK_CORNER}, transistors, {CHECK_POINTS} points", f"{transistor_slope:.4f}",
                        f"{transistor[worst] * 1e6:+.2f}", f"{abs(transistor[worst]) / OUTPUT_SPAN * 100:.5f}",
                        f"{inputs[worst] * 1e3:+.2f}"])

    # list both deviation curves at the check points
    notes = ["Deviation at OUT at the check points (uV), model and transistors at " + CHECK_CORNER + ":", "",
             "| Input (mV) | Model | Transistors |", "|---|---|---|"]
    notes += [f"| {level * 1e3:+.2f} | {a * 1e6:+.2f} | {b * 1e6:+.2f} |" for level, a, b in zip(inputs, model, transistor)]
    verdict = "agree" if agrees else "do not agree"
    notes += ["", f"The model and the transistors {verdict}: their deviation curves differ by at most "
              f"{difference * 1e6:.2f} uV against a tolerance of {tolerance * 1e6:.2f} uV."]
    record.write(notes)
    if not agrees:
        raise RecordError(f"the model's deviation differs from the transistors' by {difference * 1e6:.2f} uV, "
                          f"more than {tolerance * 1e6:.2f} uV")


if __name__ == "__main__":
    sys.exit(run("linearity", body))

#!/usr/bin/env python3
"""Model bench"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decks  # noqa: E402
from model import parameters as extract  # noqa: E402

DECKS = ROOT / "bench" / "model"
FIXTURE = ROOT / "bench" / "fixture.spice"

# output swings of A1 and A2 (full scale is 62.5 mV) and of OUT - REF (full scale is 0.5 V)
SWINGS_IN = [-68.75e-3, -34.375e-3, 0.0, 34.375e-3, 68.75e-3]
SWINGS_OUT = [-0.55, -0.275, 0.0, 0.275, 0.55]
CM_STEP = 20e-3
NOISE_SWEEP = "dec 20 0.01 100k"
# the input pairs' gate capacitance at FB, read where it shapes the first stage's roll-off
FB_FREQUENCY = 50e3
# trim codes at which the model's offset is held to the transistors', one low and one high, each
# with unequal bits set so that two swapped bits move it
OFFSET_CODES = (10, 50)


class Corner:
    """What signoff gives a command bench."""

    def __init__(self, environment):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vcm = float(environment["SIGNOFF_VCM"])
        except KeyError as missing:
            raise extract.ModelError(f"signoff did not set {missing}") from None


def assemble(title, includes, parameters, body, control, name, corner):
    lines = [f"* {title}"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [f".param {key}={value:.10g}" for key, value in parameters.items()]
    lines += [body.rstrip(), *control, extract.end_marker(name, corner.name), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, name, text):
    """Run one deck in the bench's folder and return its log."""
    print(f"model: {name} at {corner.name}", flush=True)
    return decks.run(corner.folder, name, text)


def block_deck(corner, name, parameters, control):
    body = (DECKS / f"{name}.sp").read_text()
    return assemble(f"model bench: {name}", [corner.header, corner.netlist], parameters, body, control, name, corner)


def network_figures(corner):
    text = simulate(corner, "networks", block_deck(corner, "networks", {}, []))
    found = extract.figures(text, "networks", corner.name, ("r2a", "rg", "r2b", "r3a", "r4a", "r3b", "r4b", "cf"))
    return extract.networks(found)


def amplifier_control(corner, ratio_dm):
    lines = []

    # A1 and A2 at five output swings, A3 at five output levels
    for index, (swing, level) in enumerate(zip(SWINGS_IN, SWINGS_OUT)):
        lines += [
            f"alter vshift1 dc = {swing:.6g}",
            f"alter vshift2 dc = {swing:.6g}",
            f"alter vswing3 dc = {-level / (2 * ratio_dm):.6g}",
            f"alter vswing3b dc = {-level / (2 * ratio_dm):.6g}",
            "op",
            f"let a1_out_{index} = v(out1)",
            f"let a1_error_{index} = v(in1)-v(inn1)",
            f"let a2_out_{index} = v(out2)",
            f"let a2_error_{index} = v(in2)-v(inn2)",
            f"let a3_out_{index} = v(out)-v(ref)",
            f"let a3_error_{index} = v(pos)-v(neg)",
            f"print a1_out_{index} a1_error_{index} a2_out_{index} a2_error_{index} a3_out_{index} a3_error_{index}",
        ]
    lines += ["alter vshift1 dc = 0", "alter vshift2 dc = 0", "alter vswing3 dc = 0", "alter vswing3b dc = 0"]

    # step the input common mode of A1 and A2
    shifted = corner.vcm + CM_STEP
    lines += [
        f"alter vin1 dc = {shifted:.6g}",
        f"alter vin2 dc = {shifted:.6g}",
        f"alter vmid dc = {shifted:.6g}",
        "op",
        "let a1_error_cm = v(in1)-v(inn1)",
        "let a2_error_cm = v(in2)-v(inn2)",
        "print a1_error_cm a2_error_cm",
        f"alter vin1 dc = {corner.vcm:.6g}",
        f"alter vin2 dc = {corner.vcm:.6g}",
        f"alter vmid dc = {corner.vcm:.6g}",
    ]

    # unity-gain frequencies from the gain at 100 kHz
    lines += [
        "ac lin 1 100k 100k",
        "let a1_gbw = 100k*mag(v(out1)/(v(in1)-v(inn1)))",
        "let a2_gbw = 100k*mag(v(out2)/(v(in2)-v(inn2)))",
        "let a3_gbw = 100k*mag((v(out)-v(ref))/(v(pos)-v(neg)))",
        "print a1_gbw a2_gbw a3_gbw",
    ]

    return lines


def amplifier_figures(corner, network):
    ratio_dm = extract.differential_ratio(network)
    load = extract.loads(network, corner.vcm)
    text = simulate(corner, "amplifiers", block_deck(corner, "amplifiers", load, amplifier_control(corner, ratio_dm)))
    levels = len(SWINGS_IN)
    wanted = ["supply_ua", "a1_error_cm", "a2_error_cm", "a1_gbw", "a2_gbw", "a3_gbw"]
    wanted += [f"{amp}_{kind}_{index}" for amp in ("a1", "a2", "a3") for kind in ("out", "error") for index in range(levels)]
    found = extract.figures(text, "amplifiers", corner.name, wanted)

    values = {"vq": corner.vcm}
    middle = SWINGS_IN.index(0.0)
    for amp, quiescent in (("a1", "q1"), ("a2", "q2"), ("a3", "q3")):
        outputs = [found[f"{amp}_out_{index}"] for index in range(levels)]
        errors = [found[f"{amp}_error_{index}"] for index in range(levels)]
        values[quiescent] = outputs[middle]
        swings = [output - outputs[middle] for output in outputs]
        feedback = 1 / (1 + network["ratio_a"]) if amp == "a3" else 0.0
        for order, coefficient in enumerate(extract.input_error(swings, errors, feedback)):
            values[f"{amp}_e{order}"] = coefficient
        values[f"{amp}_gbw"] = found[f"{amp}_gbw"]
    for amp in ("a1", "a2"):
        coefficients = [values[f"{amp}_e{order}"] for order in range(4)]
        shift = found[f"{amp}_error_cm"] - found[f"{amp}_error_{middle}"]
        values[f"{amp}_rho"] = extract.common_mode(coefficients, shift, CM_STEP)
    values["swing_in"] = max(abs(swing) for swing in SWINGS_IN)
    values["swing_out"] = max(abs(level) for level in SWINGS_OUT)
    values["idd"] = found["supply_ua"] * 1e-6

    return values


def trim_figures(corner, network):
    load = extract.loads(network, corner.vcm)
    lines = []
    for code in range(2 ** extract.BITS):
        for bit, level in enumerate(extract.code_bits(code)):
            lines.append(f"alter vbit{bit} dc = {corner.vdd * level:.6g}")
        lines += ["op", f"let code_{code} = v(in1)-v(inn1)", f"print code_{code}"]
        if code == extract.MIDSCALE:
            # pin currents at code 32: the input's, and what the trim cell draws from REF
            lines += [
                "let input_current = -vin1#branch",
                f"let trim_ref_current = -vref#branch-(v(ref)-v(out1))/{load['load_ref']:.8g}",
                "print input_current trim_ref_current",
            ]
    text = simulate(corner, "trim", block_deck(corner, "trim", load, lines))
    wanted = [f"code_{code}" for code in range(2 ** extract.BITS)] + ["input_current", "trim_ref_current"]
    found = extract.figures(text, "trim", corner.name, wanted)
    values = extract.trim([found[f"code_{code}"] for code in range(2 ** extract.BITS)])
    values["ib"] = found["input_current"]
    values["iref_trim"] = found["trim_ref_current"]
    return values


def noise_figures(corner, network):
    load = extract.loads(network, corner.vcm)
    control = [
        f"noise v(out1,out2) vin {NOISE_SWEEP}",
        "setplot noise1",
        "wrdata noise_stage.txt inoise_spectrum",
        "setplot const",
        f"noise v(out) vdiff1 {NOISE_SWEEP}",
        "setplot noise3",
        "wrdata noise_a3.txt onoise_spectrum",
        "setplot const",
        "alter vin ac = 0.5",
        "alter vinn ac = -0.5",
        f"ac lin 1 {FB_FREQUENCY:g} {FB_FREQUENCY:g}",
        f"let r2_current = (v(out1)-v(fb1))*(1/{network['r2']:.8g}+2*pi*j(frequency)*{network['cf']:.8g})",
        f"let rg_current = (v(fb1)-v(fb2))/{network['rg']:.8g}",
        "let fb_capacitance = real(imag((r2_current-rg_current)/v(fb1))/(2*pi*frequency))",
        "print fb_capacitance",
    ]
    text = simulate(corner, "noise", block_deck(corner, "noise", load, control))
    found = extract.figures(text, "noise", corner.name, ("fb_capacitance",))
    frequency, stage = extract.table(corner.folder / "noise_stage.txt")
    frequency_a3, a3 = extract.table(corner.folder / "noise_a3.txt")
    if len(frequency) != len(frequency_a3) or any(abs(a - b) > 1e-9 * a for a, b in zip(frequency, frequency_a3)):
        raise extract.ModelError("noise: the two spectra were taken at different frequencies")
    values = extract.noise(frequency, stage, a3, network["gain_ratio"], extract.differential_ratio(network))
    values["cfb"] = max(found["fb_capacitance"], 0.0)
    return values


def offset_control(corner):
    """Input-referred offset at zero input at each of OFFSET_CODES, through the fixture's trim pins."""
    lines = []
    for code in OFFSET_CODES:
        for bit, level in enumerate(extract.code_bits(code)):
            lines.append(f"alter vtrim{bit} dc = {corner.vdd * level:.6g}")
        lines += ["op", f"let offset_code{code}_uv = 1e6*(v(out)-v(ref))/$gain_level", f"print offset_code{code}_uv"]
    return lines


def compare(corner, name, card):
    """Gain, offset, noise and bandwidth in the benches' fixture, for the model or the transistors."""
    control = (DECKS / "compare.ctl").read_text().splitlines() + offset_control(corner)
    if card is None:
        includes = [corner.header, corner.netlist, FIXTURE]
        lines = ["Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina"]
    else:
        includes = [corner.header, FIXTURE]
        lines = decks.model_lines(card)
    body = "\n".join([*lines, ".control", "set num_threads=1"])
    text = simulate(corner, name, assemble(f"model bench: {name}", includes, {}, body, control, name, corner))
    wanted = ["gain_vv", "vn_uvrms", "en_low_nv", "en_high_nv", "bw_khz", "ref_current_ua", "input_current_na", "supply_ua"]
    wanted += [f"offset_code{code}_uv" for code in OFFSET_CODES]
    return extract.figures(text, name, corner.name, wanted)


def relative_pct(model, transistors, name):
    """The model's figure against the transistors', in percent of the transistors'."""
    if transistors[name] == 0:
        raise extract.ModelError(f"the transistors' {name} is zero, so no relative difference can be taken")
    return (model[name] / transistors[name] - 1) * 100


def main():
    try:
        corner = Corner(os.environ)
        print(f"model bench at {corner.name}, seed {os.environ.get('SIGNOFF_SEED', '')}", flush=True)
        network = network_figures(corner)
        amplifiers = amplifier_figures(corner, network)
        trim = trim_figures(corner, network)
        noise = noise_figures(corner, network)
        parameters = {key: network[key] for key in ("r2", "rg", "cf", "r3a", "r4a", "r3b", "r4b")}
        parameters.update(amplifiers)
        parameters.update({key: trim[key] for key in ("w0", "w1", "w2", "w3", "w4", "w5", "t2", "t3", "ib", "iref_trim")})
        parameters.update({key: noise[key] for key in ("sw", "s1", "ef")})
        card = extract.model_card(decks.MODEL_NAME, parameters)
        (corner.folder / f"{decks.MODEL_NAME}.spice").write_text(f"* model card at {corner.name}, written by bench/model.py\n{card}\n")
        model = compare(corner, "model", card)
        transistors = compare(corner, "transistors", None)

        results = {
            "gain_delta_pct": relative_pct(model, transistors, "gain_vv"),
            "vn_delta_pct": relative_pct(model, transistors, "vn_uvrms"),
            "en_low_delta_pct": relative_pct(model, transistors, "en_low_nv"),
            "en_high_delta_pct": relative_pct(model, transistors, "en_high_nv"),
            "bw_delta_pct": relative_pct(model, transistors, "bw_khz"),
            "input_current_delta_pct": relative_pct(model, transistors, "input_current_na"),
        }
    except extract.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for code in OFFSET_CODES:
        key = f"offset_code{code}_uv"
        results[f"offset_code{code}_delta_uv"] = model[key] - transistors[key]
        results[f"offset_code{code}_model_uv"] = model[key]
        results[f"offset_code{code}_transistor_uv"] = transistors[key]
    results.update({
        "gain_error_pct": (model["gain_vv"] / 100 - 1) * 100,
        "gain_model_vv": model["gain_vv"],
        "gain_transistor_vv": transistors["gain_vv"],
        "vn_model_uvrms": model["vn_uvrms"],
        "vn_transistor_uvrms": transistors["vn_uvrms"],
        "en_low_model_nv": model["en_low_nv"],
        "en_low_transistor_nv": transistors["en_low_nv"],
        "en_high_model_nv": model["en_high_nv"],
        "en_high_transistor_nv": transistors["en_high_nv"],
        "bw_model_khz": model["bw_khz"],
        "bw_transistor_khz": transistors["bw_khz"],
        "gain_ratio": network["gain_ratio"],
        "ratio_a": network["ratio_a"],
        "ratio_b": network["ratio_b"],
        "aol_a1_db": -20 * math.log10(amplifiers["a1_e1"]),
        "aol_a2_db": -20 * math.log10(amplifiers["a2_e1"]),
        "aol_a3_db": -20 * math.log10(abs(amplifiers["a3_e1"])),
        "gbw_a1_mhz": amplifiers["a1_gbw"] / 1e6,
        "gbw_a3_mhz": amplifiers["a3_gbw"] / 1e6,
        "rho_a1": amplifiers["a1_rho"],
        "supply_model_ua": model["supply_ua"],
        "supply_transistor_ua": transistors["supply_ua"],
        "input_current_model_na": model["input_current_na"],
        "input_current_transistor_na": transistors["input_current_na"],
        "ref_current_model_ua": model["ref_current_ua"],
        "ref_current_transistor_ua": transistors["ref_current_ua"],
        "trim_lsb_uv": trim["trim_lsb_uv"],
        "trim_range_uv": trim["trim_range_uv"],
        "trim_fit_lsb": trim["trim_fit_lsb"],
        "cfb_pf": noise["cfb"] * 1e12,
        "en_white_nv": math.sqrt(noise["sw"]) * 1e9,
        "en_1hz_nv": math.sqrt(noise["s1"] + noise["sw"]) * 1e9,
        "flicker_exponent": noise["ef"],
        "noise_fit_error_pct": noise["band_error"] * 100,
    })
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

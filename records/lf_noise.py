#!/usr/bin/env python3
# Peak-to-peak noise record, 0.1 Hz to 10 Hz

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from records.model_deck import RecordError, Record, corners, deck, read_table, run, simulate  # noqa: E402

# one record for each seed, run by a fixed number of workers of one ngspice thread each
SEEDS = tuple(range(1, 21))
WORKERS = 4
BAND = (0.1, 10.0)
WINDOW_S = 10.0
# one window is dropped at each end, where the ideal filter wraps round the record
GUARD_WINDOWS = 1
MIN_WINDOWS = 10
MAX_WINDOWS = 100
RATES_HZ = (100.0, 200.0, 250.0, 400.0, 500.0, 1000.0)
# The output is read at the PWL's own points, where the record is exact. Between them the
# linear interpolation may take at most this share of the band's power from what the model sees.
INTERPOLATION_LOSS = 0.005
# the record's band rms must hold to this share (one sigma) of the density's
RECORD_SCATTER = 0.02
# a record that strays further than this many sigma from its density is wrong, not unlucky
RECORD_SIGMA_LIMIT = 5.0
# the model is flat to 10 Hz, so its output referred back must match the record it was fed
TRANSFER_LIMIT = 0.001
DENSITY_SWEEP = "dec 20 1m 1k"
BAND_SWEEP = "dec 50 0.1 10"


def density_at(frequency, table_frequency, table_density):
    """Input noise density (V^2/Hz), log-log interpolated from the .noise sweep (V/rtHz)."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < table_frequency[0] * (1 - 1e-9) or frequency.max() > table_frequency[-1] * (1 + 1e-9):
        raise RecordError(f"the record needs the density from {frequency.min():.3g} to {frequency.max():.3g} Hz, "
                          f"the sweep holds {table_frequency[0]:.3g} to {table_frequency[-1]:.3g} Hz")
    if np.any(table_density <= 0):
        raise RecordError("the noise density is zero or negative somewhere in the sweep")
    logarithm = np.interp(np.log(frequency), np.log(table_frequency), np.log(table_density))
    return np.exp(2 * logarithm)


def integral(values, frequency):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


def interpolation_loss(rate, table_frequency, table_density):
    """Share of the band's power that the PWL's linear interpolation removes at this sample rate."""
    frequency = np.geomspace(BAND[0], BAND[1], 400)
    density = density_at(frequency, table_frequency, table_density)
    kept = np.sinc(frequency / rate) ** 4
    return 1 - integral(density * kept, frequency) / integral(density, frequency)


def record_scatter(length, table_frequency, table_density):
    """One-sigma relative scatter of a Gaussian record's band rms, from its bins in the band."""
    bins = np.arange(math.ceil(BAND[0] * length), math.floor(BAND[1] * length) + 1) / length
    density = density_at(bins, table_frequency, table_density)
    independent = density.sum() ** 2 / np.sum(density ** 2)
    return 0.5 / math.sqrt(independent)


def size_record(table_frequency, table_density):
    """Sample rate and number of 10 s windows, from the input noise density."""
    rate = next((rate for rate in RATES_HZ
                 if interpolation_loss(rate, table_frequency, table_density) <= INTERPOLATION_LOSS), None)
    if rate is None:
        raise RecordError(f"no sample rate up to {RATES_HZ[-1]:g} Hz keeps the interpolation loss within "
                          f"{INTERPOLATION_LOSS:.1%}")
    for windows in range(MIN_WINDOWS, MAX_WINDOWS + 1):
        length = (windows + 2 * GUARD_WINDOWS) * WINDOW_S
        if record_scatter(length, table_frequency, table_density) <= RECORD_SCATTER:
            return rate, windows
    raise RecordError(f"{MAX_WINDOWS} windows do not hold the band rms to {RECORD_SCATTER:.0%}")


def gaussian_record(count, rate, table_frequency, table_density, seed):
    """A Gaussian record of count samples whose one-sided density is the table's."""
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(count, 1 / rate)
    spectrum = np.zeros(frequency.size, dtype=complex)
    bins = slice(1, frequency.size - 1 if count % 2 == 0 else frequency.size)
    density = density_at(frequency[bins], table_frequency, table_density)
    scale = np.sqrt(density * rate * count / 4)
    spectrum[bins] = scale * (generator.standard_normal(scale.size) + 1j * generator.standard_normal(scale.size))
    return np.fft.irfft(spectrum, n=count)


def band_limit(samples, rate):
    """Ideal band-pass: every FFT bin outside 0.1 to 10 Hz is zeroed."""
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(len(samples), 1 / rate)
    spectrum[(frequency < BAND[0]) | (frequency > BAND[1])] = 0
    return np.fft.irfft(spectrum, n=len(samples))


def peak_to_peak(samples, rate, windows):
    """Peak-to-peak of each 10 s window after the leading guard."""
    size = int(round(WINDOW_S * rate))
    start = GUARD_WINDOWS * size
    if start + windows * size > len(samples):
        raise RecordError("the record is shorter than its windows")
    return np.array([np.ptp(samples[start + index * size:start + (index + 1) * size]) for index in range(windows)])


def density_run(record, corner):
    control = [
        "alter vsp dc = -2.5m",
        "alter vsn dc = 2.5m",
        "op",
        "let out_low = v(out)-v(ref)",
        "let in_low = v(inp)-v(inn)",
        "set low = $curplot",
        "alter vsp dc = 2.5m",
        "alter vsn dc = -2.5m",
        "op",
        "let gain_vv = (v(out)-v(ref)-{$low}.out_low)/(v(inp)-v(inn)-{$low}.in_low)",
        "print gain_vv",
        "alter vsp dc = 0",
        "alter vsn dc = 0",
        f"noise v(out,ref) vsp {DENSITY_SWEEP}",
        "setplot previous",
        "wrdata noise_density_spectrum.txt inoise_spectrum",
        f"noise v(out,ref) vsp {BAND_SWEEP}",
        "let band_uvrms = inoise_total*1e6",
        "print band_uvrms",
    ]
    text = deck(f"input noise density of the model at {corner.name}", corner, "noise_density", control)
    folder = record.folder(corner)
    found = simulate(folder, "noise_density", text, corner, ("gain_vv", "band_uvrms"))
    frequency, density = read_table(folder / "noise_density_spectrum.txt", 2)
    return found["gain_vv"], found["band_uvrms"] * 1e-6, frequency, density


def transient_run(folder, corner, samples, rate):
    # start the record one sample late, so that no sample falls in the supply ramp
    times = np.arange(1, len(samples) + 1) / rate
    length = times[-1]
    pairs = [f"{time:.6f} {value:.6e}" for time, value in zip(times, samples)]
    lines = ["Vrecord inp_model inp PWL("]
    lines += ["+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    lines += ["+ )"]
    control = [
        "save out ref",
        f"tran {1 / rate:.9g} {length:.9g} 0 {1 / rate:.9g}",
        "let output = v(out)-v(ref)",
        "wrdata noise_transient_output.txt output",
    ]
    text = deck(f"noise record through the model at {corner.name}", corner, "noise_transient", control,
                elements=lines, inp="inp_model")
    simulate(folder, "noise_transient", text, corner)
    time, output = read_table(folder / "noise_transient_output.txt", 2)
    if time[-1] < length * (1 - 1e-6):
        raise RecordError(f"the transient stopped at {time[-1]:.6g} s of {length:.6g} s")
    return np.interp(times, time, output)


def seed_record(record, corner, seed, count, rate, windows, gain, table_frequency, table_density):
    """One seeded record through the model: its band rms, transfer error and each window's peak to peak."""
    samples = gaussian_record(count, rate, table_frequency, table_density, seed)
    output = transient_run(record.folder(corner) / f"seed_{seed}", corner, samples, rate)
    referred = band_limit(output, rate) / gain
    fed = band_limit(samples, rate)
    size = int(round(WINDOW_S * rate))
    kept = slice(GUARD_WINDOWS * size, (GUARD_WINDOWS + windows) * size)
    record_rms = float(np.sqrt(np.mean(referred[kept] ** 2)))
    transfer = float(np.sqrt(np.mean((referred[kept] - fed[kept]) ** 2)) / np.sqrt(np.mean(fed[kept] ** 2)))
    print(f"lf_noise: seed {seed} at {corner.name} done", flush=True)
    return seed, record_rms, transfer, peak_to_peak(referred, rate, windows)


def body():
    record = Record("lf_noise")
    record.heading = ["Corner", "Band rms from .noise (uVrms)", "Records' band rms (uVrms)",
                      "Largest p-p (uV)", "Mean of each record's largest p-p (uV)", "Mean p-p (uV)", "Mean p-p / rms"]
    notes = []

    for corner in corners(sys.argv[1:]):
        # read the model's input noise density
        print(f"lf_noise: .noise of the model at {corner.name}", flush=True)
        gain, band_rms, table_frequency, table_density = density_run(record, corner)

        # size and draw the record
        rate, windows = size_record(table_frequency, table_density)
        count = int(round((windows + 2 * GUARD_WINDOWS) * WINDOW_S * rate))
        scatter = record_scatter(count / rate, table_frequency, table_density)
        loss = interpolation_loss(rate, table_frequency, table_density)
        print(f"lf_noise: {len(SEEDS)} records of {count / rate:g} s at {rate:g} Hz, {windows} windows, "
              f"seeds {SEEDS[0]} to {SEEDS[-1]}", flush=True)
        with ThreadPoolExecutor(WORKERS) as pool:
            records = list(pool.map(lambda seed: seed_record(record, corner, seed, count, rate, windows, gain,
                                                             table_frequency, table_density), SEEDS))

        # judge each record against its own density
        for seed, record_rms, transfer, _ in records:
            if abs(record_rms / band_rms - 1) > RECORD_SIGMA_LIMIT * scatter:
                raise RecordError(f"at {corner.name}, seed {seed}, the record's band rms is {record_rms * 1e6:.4g} uV "
                                  f"against {band_rms * 1e6:.4g} uV from .noise, more than {RECORD_SIGMA_LIMIT:g} "
                                  "sigma apart")
            if transfer > TRANSFER_LIMIT:
                raise RecordError(f"at {corner.name}, seed {seed}, the model's output referred back differs from its "
                                  f"input record by {transfer:.2%}")
        largest = np.array([spread.max() for *_, spread in records])
        every = np.concatenate([spread for *_, spread in records])
        record_rms = float(np.sqrt(np.mean([rms ** 2 for _, rms, _, _ in records])))
        transfer = max(transfer for _, _, transfer, _ in records)

        tag = corner.name
        record.add(f"pp_max_uv_{tag}", largest.max() * 1e6)
        record.add(f"pp_max_mean_uv_{tag}", largest.mean() * 1e6)
        record.add(f"pp_max_seed_{tag}", records[int(np.argmax(largest))][0])
        record.add(f"pp_mean_uv_{tag}", every.mean() * 1e6)
        record.add(f"band_uvrms_noise_{tag}", band_rms * 1e6)
        record.add(f"band_uvrms_record_{tag}", record_rms * 1e6)
        record.add(f"pp_over_rms_{tag}", every.mean() / record_rms)
        record.add(f"gain_vv_{tag}", gain)
        record.add(f"sample_rate_hz_{tag}", rate)
        record.add(f"length_s_{tag}", count / rate)
        record.add(f"windows_{tag}", windows)
        record.add(f"seeds_{tag}", len(SEEDS))
        record.add(f"scatter_pct_{tag}", scatter * 100)
        record.add(f"interpolation_loss_pct_{tag}", loss * 100)
        record.add(f"transfer_error_pct_{tag}", transfer * 100)
        record.rows.append([tag, f"{band_rms * 1e6:.3f}", f"{record_rms * 1e6:.3f}", f"{largest.max() * 1e6:.2f}",
                            f"{largest.mean() * 1e6:.2f}", f"{every.mean() * 1e6:.2f}", f"{every.mean() / record_rms:.2f}"])
        notes.append(f"At {tag} each record is {count / rate:g} s at {rate:g} Hz ({count} samples), "
                     f"{windows} windows of {WINDOW_S:g} s after a {GUARD_WINDOWS * WINDOW_S:g} s guard, "
                     f"band rms scatter {scatter:.1%} (one sigma), seeds {SEEDS[0]} to {SEEDS[-1]}.")

    notes = ["These figures are an estimate from the model's fitted spectrum. The input noise density comes from "
             ".noise of the model in the benches' fixture with both inputs at the common mode, so the bridge's "
             "1 kohm arms are included. The output record is band-limited by an ideal filter (FFT bins outside "
             "0.1 to 10 Hz zeroed) and referred to the input by the model's DC gain.", "", *notes]
    record.write(notes)


if __name__ == "__main__":
    sys.exit(run("lf_noise", body))

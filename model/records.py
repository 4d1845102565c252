"""Long records of the model."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import conversion, gmc_filter, noise, offset, track_hold

RECORD_S = 10.0
SAMPLE_HZ = 4000.0
SEED = 1
STEP_TONES = (2e-3, 5e-3)
STEP_LENGTH_S = 0.08
LOOP_HZ = 1.0
LOOP_TONE = 2e-3

# transistor points of the phase bench at tt (filter, bias bank and buffers extracted)
PHASE_POINTS_NS = {-100.0: 34.30, 100.0: 39.68, 2500.0: 22.09}
PHASE_WINDOW_NS = (-73.0, 500.6)
TYPICAL_LIMITS = (37.0, 43.0)


class RecordError(Exception):
    pass


def load(path):
    """Block parameters from blocks.json, or from the one blocks.json below a folder."""
    path = Path(path)
    if path.is_dir():
        found = sorted(path.rglob("blocks.json"))
        if len(found) != 1:
            raise RecordError(f"{path}: expected one blocks.json below it, found {len(found)}")
        path = found[0]
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise RecordError(f"{path}: not JSON ({problem})") from None
    for name in ("corner", "preamp_gain", "nrz_factor", "preamp_tau_ns", "share", "filter_fc_low_hz", "two_n_ut_low_mv"):
        if name not in params:
            raise RecordError(f"{path}: no {name}")
    return params


def track_and_hold(params):
    """Track-and-hold timing and charge sharing from the block parameters."""
    return track_hold.TrackHold(
        tau=1e-9 * params["preamp_tau_ns"],
        tau_in=1e-9 * params["preamp_tau_in_ns"],
        share=params["share"],
        open_delay=1e-9 * params["open_delay_ns"],
        close_delay=1e-9 * params["close_delay_ns"],
        hp_corner=params["preamp_hp_hz"],
        pedestal=1e-3 * params["pedestal_mv"],
        pedestal_slope=params["pedestal_slope"],
    )


def model_gain(params):
    return conversion.conversion_gain(params["preamp_gain"], params["nrz_factor"], params["filter_gain_high"],
                                      params["buffer_gain_high"], params["compression"])


def write_csv(path, header, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    data = np.column_stack(columns)
    np.savetxt(path, data, delimiter=",", header=header, comments="", fmt="%.9g")
    print(f"records: wrote {path}")


def figure(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""))


def step(params, out):
    """Low-range step: a tone switched on with both filters settled at vmid."""
    th = track_and_hold(params)
    gain = params["preamp_gain"]
    corner = params["filter_fc_low_hz"]
    two_n_ut = 1e-3 * params["two_n_ut_low_mv"]
    scale = params["filter_gain_low"] * params["buffer_gain_low"]
    t = np.linspace(0.0, STEP_LENGTH_S, 4001)
    linear_settle = math.log(100.0) / (2 * math.pi * corner)
    figure("slew_low_mv_per_ms", gmc_filter.slew_rate(corner, two_n_ut), "mV/ms")
    figure("linear_settle_ms", 1e3 * linear_settle, "1 % of a first-order step")
    for amplitude in STEP_TONES:
        _, _, hold_a, hold_b = track_hold.waveforms(th, gain, amplitude)
        path_a = gmc_filter.step_response(t, hold_a, corner, two_n_ut)
        path_b = gmc_filter.step_response(t, hold_b, corner, two_n_ut)
        vdiff = scale * (path_b - path_a)
        label = f"{1e3 * amplitude:g}mv"
        name = "step_low.csv" if amplitude == STEP_TONES[0] else f"step_low_{label}.csv"
        write_csv(out / name, "t_s,vdiff_v", [t, vdiff])
        figure(f"step_final_{label}_v", vdiff[-1])
        figure(f"step_gain_{label}", vdiff[-1] / amplitude)
        figure(f"step_settle_{label}_ms", 1e3 * gmc_filter.settling_time(t, vdiff), "within 1 % of final")
        figure(f"step_peak_slope_{label}_mv_per_ms", float(np.max(np.abs(np.gradient(vdiff, t)))), "differential")


def densities(params):
    try:
        found = params["densities"]
        return {key: (np.array(found[key]["f_hz"]), np.array(found[key]["value"])) for key in noise_fold_keys()}
    except (KeyError, TypeError):
        raise RecordError("the block parameters hold no noise densities") from None


def noise_fold_keys():
    return ("hold", "filter_ac", "filter_node", "buffer_out")


def noise_record(params):
    """Ten seconds of output noise on the low range from the seeded generator."""
    found = densities(params)
    density = lambda f: noise.output_density(f, found)
    return noise.shaped_record(density, RECORD_S, SAMPLE_HZ, SEED), density


def noise_run(params, out):
    (t, record), density = noise_record(params)
    write_csv(out / "noise_record.csv", "t_s,vdiff_v", [t, record])
    f, psd = noise.spectrum(record, SAMPLE_HZ)
    write_csv(out / "noise_spectrum.csv", "f_hz,psd_v2_per_hz", [f, psd])

    # compare the record with the row's estimate, both at the output
    rms = float(np.std(record))
    row_output = 1e-6 * params["noise_output_uv"]
    grid = np.fft.rfftfreq(len(record), 1.0 / SAMPLE_HZ)
    density_rms = math.sqrt(float(np.sum(density(grid)) * (grid[1] - grid[0])))
    figure("record_rms_uv", 1e6 * rms)
    figure("density_rms_uv", 1e6 * density_rms, "the density summed over the record's bins")
    figure("row_output_uv", 1e6 * row_output, "noise row's input_uv times 40")
    figure("record_over_row", rms / row_output)

    # measure the spread of a ten-second rms between seeds, since most of the variance is slow
    others = [float(np.std(noise.shaped_record(density, RECORD_S, SAMPLE_HZ, SEED + k)[1])) for k in range(1, 21)]
    figure("record_rms_spread_pct", 100 * float(np.std(others)) / density_rms, "one sigma over 20 other seeds")
    figure("record_input_uv", 1e6 * rms / model_gain(params), "through the model's conversion gain")

    # compare the spectrum with the density in octave bands
    for low, high in ((0.5, 2.0), (2.0, 8.0), (8.0, 32.0), (32.0, 128.0), (128.0, 512.0)):
        inside = (f >= low) & (f < high)
        ratio = float(np.mean(psd[inside]) / np.mean(density(f[inside])))
        figure(f"spectrum_over_density_{low:g}_{high:g}hz", ratio)


def loop(params, out):
    """Zero-crossing error of a bias loop that integrates outp - outn to null the tone.

    The tone's peak-to-peak amplitude is the bias error expressed at the input, so the
    loop settles where the demodulated output, offset and noise included, averages to
    zero. The integrator puts the loop's crossover at LOOP_HZ on the low range.
    """
    (t, record), _ = noise_record(params)
    gain = model_gain(params)
    corner = params["filter_fc_low_hz"]
    step = t[1] - t[0]
    pole = math.exp(-2 * math.pi * corner * step)
    integrator = 2 * math.pi * LOOP_HZ / gain
    mean, three_sigma = offset.from_row()
    figure("offset_mean_uv", 1e6 * mean, "offset row at 27 C, CI run")
    figure("offset_3sigma_uv", 1e6 * three_sigma, "offset row at 27 C, CI run")
    settled = t >= RECORD_S / 2
    for label, input_offset in (("mean", mean), ("high", mean + three_sigma), ("low", mean - three_sigma)):
        bias = np.empty_like(t)
        level = LOOP_TONE
        filtered = 0.0
        for k in range(t.size):
            bias[k] = level
            output = filtered + gain * input_offset + record[k]
            level -= integrator * output * step
            filtered = pole * filtered + (1 - pole) * gain * level
        residual = float(np.mean(bias[settled]))
        figure(f"loop_error_{label}_uv", 1e6 * residual, "input-referred, mean of the last 5 s")
        figure(f"loop_error_{label}_pct_of_2mv", 100 * residual / LOOP_TONE)
        if label == "mean":
            spread = float(np.std(bias[settled]))
            figure("loop_noise_uv", 1e6 * spread, "rms of the last 5 s")
            figure("loop_noise_pct_of_2mv", 100 * spread / LOOP_TONE)
            reached = np.abs(bias - residual) < 0.01 * LOOP_TONE
            figure("loop_settle_s", float(t[np.argmax(reached)]), "2 mV to within 1 %")
            write_csv(out / "loop.csv", "t_s,bias_error_v", [t, bias])


def window(delays, gains, limits=TYPICAL_LIMITS):
    """Delays where the gain leaves the limits on each side of zero, interpolated."""
    delays = np.asarray(delays, dtype=float)
    gains = np.asarray(gains, dtype=float)
    inside = (gains >= limits[0]) & (gains <= limits[1])
    centre = int(np.argmin(np.abs(delays)))
    if not inside[centre]:
        raise RecordError("the gain at zero delay is outside the limits")
    edges = []
    for direction in (-1, 1):
        k = centre
        while 0 <= k + direction < delays.size and inside[k + direction]:
            k += direction
        if not 0 <= k + direction < delays.size:
            raise RecordError("the window reaches the end of the sweep")
        outer = k + direction
        limit = limits[0] if gains[outer] < limits[0] else limits[1]
        share = (limit - gains[k]) / (gains[outer] - gains[k])
        edges.append(float(delays[k] + share * (delays[outer] - delays[k])))
    return tuple(edges)


def phase(params, out):
    """Conversion gain against the tone's delay after clk, over a whole period."""
    th = track_and_hold(params)
    fine = np.arange(-300.0, 600.0, 5.0)
    coarse = np.arange(-5000.0, 5000.0 + 1.0, 100.0)
    delays = np.unique(np.concatenate([fine, coarse, list(PHASE_POINTS_NS)]))
    gains = np.array([conversion.gain_against_delay(th, params, 1e-9 * delay) for delay in delays])
    write_csv(out / "phase.csv", "delay_ns,gain", [delays, gains])
    figure("gain_in_phase_model", float(gains[delays == 0.0][0]), "track-and-hold model")
    figure("gain_in_phase_blocks", model_gain(params), "measured NRZ factor")
    for delay, transistor in PHASE_POINTS_NS.items():
        value = float(gains[delays == delay][0])
        label = f"early_{-delay:g}ns" if delay < 0 else f"late_{delay:g}ns"
        figure(f"gain_{label}", value)
        figure(f"gain_{label}_error_pct", 100 * (value - transistor) / transistor, f"against {transistor} on transistors")
    start, end = window(delays, gains)
    figure("window_start_ns", start, f"against {PHASE_WINDOW_NS[0]} on transistors")
    figure("window_end_ns", end, f"against {PHASE_WINDOW_NS[1]} on transistors")


RECORDS = {"step": step, "noise": noise_run, "loop": loop, "phase": phase}


def main(argv):
    parser = argparse.ArgumentParser(description="long records of the lock-in model")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("blocks", help="blocks.json, or a folder with one below it")
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(argv[1:])
    try:
        params = load(args.blocks)
        print(f"records: {args.record} from the block runs at {params['corner']}, label model", flush=True)
        RECORDS[args.record](params, Path(args.out))
    except (RecordError, ValueError, RuntimeError) as problem:
        print(f"records: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

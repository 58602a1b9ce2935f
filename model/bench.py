import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import ring_noise                                   # noqa: E402
from edges import MeasureError                      # noqa: E402
from model import realigned, rtl, sequencer, spectrum    # noqa: E402

F_REF = 50e6
N = 12
# Reference edge jitter: the 1 ps rms that the jitter budget allows for the
# reference, taken as white. No reference oscillator is simulated, so this
# stays a budget figure.
REFERENCE_SIGMA = 1e-12
AGE_KELVIN = 10
AGE_SUPPLY = 0.03
DRIFT_CODES = 154            # 15% of the fine span, where BAND hops
PERIODS = 2 ** 20 // N
BAND = (1e4, 25e6)

# Time-out of the EIL's wait for REF, in reference periods, from the
# whole-core open-loop runs with REF stopped in a realignment (schematic).
# This bench does not measure it.
EIL_TIMEOUT = {"typ": 1.56, "slow": 1.71, "fast": 1.32}


# BLOCK FIGURES

def read_isf(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    period = None
    phase, shift = [], []
    for line in lines:
        fields = line.split()
        if fields[:1] == ["period"] and len(fields) == 2:
            period = float(fields[1])
        elif fields[:1] == ["isf"] and len(fields) == 3:
            phase.append(float(fields[1]))
            shift.append(float(fields[2]))
        elif fields:
            raise MeasureError(f"{path}: unexpected line {line!r}")
    if period is None or len(phase) < 8:
        raise MeasureError(f"{path}: needs the period and eight ISF points or more")
    return np.array(phase), np.array(shift), period


def read_currents(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {}
    for name, number in re.findall(r"abs\(i\(v(up|down)\S*\)\)\s*=\s*(\S+)", text):
        values[name] = float(number)
    if set(values) != {"up", "down"} or min(values.values()) <= 0:
        raise MeasureError(f"{path}: no charging and discharging current")
    return values["up"], values["down"]


def ring_rate(folder, condition, tag, supply=1.0):
    """Relative ring frequency: a starved stage's delay goes as 1/I per edge
    and with the swing, which is the supply."""
    up, down = read_currents(Path(folder) / f"current_{condition}_{tag}.txt")
    return 1 / (1 / up + 1 / down) / supply


def read_core_step(path):
    """Fine step of the whole core from its frequencies 32 codes either side."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.shape != (2, 2) or list(rows[:, 0]) != [-32, 32] or np.any(rows[:, 1] <= 0):
        raise MeasureError(f"{path}: expected the frequencies at -32 and +32 codes")
    return (rows[1, 1] / rows[0, 1]) ** (1 / 64) - 1


def sensitivities(folder):
    rate = {tag: ring_rate(folder, "nominal", tag)
            for tag in ("n12_0", "n12_16", "n12_m16", "n12_154", "n12_m154", "n6_0", "n6_16", "n6_m16")}
    current12 = (rate["n12_16"] / rate["n12_m16"]) ** (1 / 32) - 1
    current6 = (rate["n6_16"] / rate["n6_m16"]) ** (1 / 32) - 1
    step12 = read_core_step(Path(folder) / "core_step.txt")
    if step12 <= 0 or current12 <= 0 or current6 <= 0:
        raise MeasureError("FINE up does not raise the frequency or the stage current")

    # the ring's frequency moves less than the stage current, so the step at
    # N = 6 is the current's step scaled by the ratio found at N = 12
    step6 = current6 * step12 / current12
    supply = ring_rate(folder, "supply", "n12_0", 1 + AGE_SUPPLY) / rate["n12_0"] - 1
    temperature = ring_rate(folder, "temperature", "n12_0") / rate["n12_0"] - 1
    # the drift is carried with the local fine step, and the DAC's curve over
    # 154 codes, carries included, leaves the rest
    residual = max(abs(np.log(rate[f"n12_{sign}154"] / rate["n12_0"]) / np.log1p(current12) - size)
                   for sign, size in (("", DRIFT_CODES), ("m", -DRIFT_CODES)))
    aged = (abs(supply) + abs(temperature)) / current12
    return {
        "step12": step12, "step6": step6, "current_step12": current12,
        "supply": supply, "temperature": temperature,
        "drift_residual": residual, "aged_codes": aged,
        "aged_residual": aged * residual / DRIFT_CODES,
    }


def read_figures(path, names):
    """name value lines, each name once, every value finite and positive."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in names or fields[0] in values:
            raise MeasureError(f"{path}: unexpected line {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: unexpected line {line!r}") from None
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: {fields[0]} must be a positive number")
        values[fields[0]] = value
    missing = sorted(set(names) - set(values))
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def loop_inputs(folder):
    """Capture range, DIST step and DCDL trim step from this corner's runs."""
    capture = read_figures(Path(folder) / "capture_figures.txt",
                           ("early_s", "pull_s", "late_fraction", "dist_step_s"))
    trim = read_figures(Path(folder) / "trim_step.txt", ("step_s",))
    return {"capture_early": capture["early_s"], "capture_pull": capture["pull_s"],
            "capture_late": capture["late_fraction"], "dist_step": capture["dist_step_s"],
            "trim_step": trim["step_s"]}


def ring_noise_figures(folder, points):
    phase, shift, period = read_isf(Path(folder) / "isf_table.txt")
    bias = ring_noise.read_bias_points(Path(folder) / "bias.txt")
    if bias.size != points:
        raise MeasureError(f"{bias.size} bias points, expected {points}")
    spectra = [ring_noise.read_stage_noise(Path(folder) / f"noise_{index}.txt") for index in range(points)]
    return ring_noise.combine(phase, shift, period, bias, spectra), period


# MODEL FIGURES

def fine_step_at(n, sense):
    return sense["step6"] + (sense["step12"] - sense["step6"]) * (n - 6) / 6


def band_of(n, bands):
    """BAND of an N from the code table's N = 6 and N = 12 entries, the bands
    being spaced evenly in frequency."""
    band6, band12 = bands
    return round(band6 + (band12 - band6) * np.log(n / 6) / np.log(2))


def relock(sense, inputs, sequence, bands, aged_only=False):
    """Worst REF cycles from the N write to LOCK over the 42 ordered pairs,
    for each kind of preload error, and whether the worst went through the
    count search. A drift of the current N is carried into the target's
    code as a frequency ratio, and what the DAC's curve leaves of it is the
    error. An entry loaded without a drift keeps the tracking fraction it
    was written with when the first reversal brackets its code.
    With aged_only the aged drift is taken whole, as if it were not carried.
    A case that never locks gives None."""
    def both(codes):
        codes = max(1, round(codes))
        return [codes, -codes]

    if aged_only:
        offsets = {"aged": both(sense["aged_codes"])}
    else:
        offsets = {
            "exact": [0],
            "offset16": [16, -16],
            "drift154": both(sense["drift_residual"]),
            "aged": both(sense["aged_residual"]),
        }
    entry_fraction = round(8 * sequencer.FRACTION)
    drifted = () if aged_only else ("drift154", "aged")
    worst = {}
    for name, choices in offsets.items():
        cycles, searched = 0, False
        for n_from in range(6, 13):
            for n_to in range(6, 13):
                if n_from == n_to or cycles is None:
                    continue
                target = sequencer.Target(F_REF, n_to, fine_step_at(n_to, sense), inputs["capture_early"],
                                          inputs["capture_late"], inputs["capture_pull"])
                step = abs(band_of(n_to, bands) - band_of(n_from, bands))
                for offset in choices:
                    try:
                        result = sequencer.relock_cycles(target, 512 - offset, 512, sequence, band_step=step,
                                                         entry_fraction=entry_fraction if offset == 0 else 0,
                                                         drifted=name in drifted)
                    except RuntimeError:
                        cycles = None
                        break
                    if result.cycles > cycles:
                        cycles, searched = result.cycles, result.searched
        worst[name] = (cycles, searched)
    return worst


def lor(inputs, corner):
    if corner not in EIL_TIMEOUT:
        raise MeasureError(f"no EIL time-out for the corner {corner!r}")
    watchdog = rtl.watchdog()
    worst = 0.0
    for n in range(6, 13):
        ungated, _ = sequencer.lor_periods(n, inputs["capture_early"], inputs["capture_late"], F_REF,
                                           EIL_TIMEOUT[corner])
        gated, _ = sequencer.lor_gated_periods(n, watchdog)
        worst = max(worst, ungated, gated)
    return worst


def jitter_run(noise, sense, inputs, decimation, seed=1):
    trim_error = inputs["trim_step"] / 2
    loops = realigned.Loops(fine_step=sense["step12"], dist_step=inputs["dist_step"],
                            trim_error_frequency=trim_error, trim_error_distortion=trim_error,
                            decimation=decimation, capture_early=inputs["capture_early"],
                            capture_late=inputs["capture_late"])
    return realigned.simulate(N, F_REF, noise, loops, PERIODS, seed)


def plot(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {"ring_white": "ring, white", "ring_flicker": "ring, slow noise of bias lines and devices, untracked",
              "reference": "reference, 1 ps budget", "codes": "FINE and DIST codes, tracking and dither"}
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in labels.items():
        frequency, density = spectrum.jitter_psd(run.jitter[name], run.rate)
        keep = frequency >= 1e4
        axes.semilogx(frequency[keep], spectrum.phase_noise_dbc(frequency[keep], density[keep], run.rate),
                      label=label, linewidth=0.8)
    frequency, density = spectrum.jitter_psd(realigned.total(run), run.rate)
    keep = frequency >= 1e4
    axes.semilogx(frequency[keep], spectrum.phase_noise_dbc(frequency[keep], density[keep], run.rate),
                  color="black", linewidth=1.0, label="total")
    axes.axvline(BAND[1], color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("offset from 600 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-domain model from the block runs of one corner")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--corner", default="")
    parser.add_argument("--bands", type=int, nargs=2, required=True, metavar=("N6", "N12"),
                        help="BAND of the N = 6 and N = 12 entries")
    parser.add_argument("--plot")
    args = parser.parse_args(argv)

    try:
        ring, period = ring_noise_figures(args.dir, args.points)
        sense = sensitivities(args.dir)
        inputs = loop_inputs(args.dir)
        logic = rtl.read()
    except (MeasureError, rtl.RtlError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    frequency_error = (1 / period) / (N * F_REF) - 1
    if abs(frequency_error) > 0.01:
        print(f"error: the ring runs {frequency_error * 100:.2f}% from 600 MHz at the codes used", file=sys.stderr)
        return 1

    print("# block figures, schematic")
    print(f"ring_mhz = {1e-6 / period:.2f}")
    print(f"ring_white_fs_per_cycle = {np.sqrt(ring.white_variance) * 1e15:.1f}")
    at = np.argmin(np.abs(ring.frequency - 1e5))
    if ring.colored[at] <= 0:
        print("error: the ring has no slow noise at 100 kHz", file=sys.stderr)
        return 1
    print(f"ring_slow_s2_per_hz_at_100khz = {ring.colored[at]:.3e}")
    print(f"ring_slow_bias_lines_pct_at_100khz = {ring.bias_lines[at] / ring.colored[at] * 100:.1f}")
    print(f"fine_step_ppm = {sense['step12'] * 1e6:.1f}")
    print(f"fine_step_current_ppm = {sense['current_step12'] * 1e6:.1f}")
    print(f"fine_step_n6_ppm = {sense['step6'] * 1e6:.1f}")
    print(f"supply_pct_per_3pct = {sense['supply'] * 100:.3f}")
    print(f"temperature_pct_per_10k = {sense['temperature'] * 100:.3f}")
    print(f"aged_drift_codes = {sense['aged_codes']:.1f}")
    print(f"drift154_residual_codes = {sense['drift_residual']:.1f}")
    print("# loop inputs, schematic: capture range and DIST step from the open-loop core run and"
          " trim step from the DCDL run, as printed above")
    print("# reference jitter: the budget's share for the reference, white, no simulated oscillator")
    print(f"reference_jitter_ps = {REFERENCE_SIGMA * 1e12:.3f}")
    print("# logic sequence, from rtl/reatick_loop.sv")
    print(f"load_cycles = {logic.load_cycles()}")
    print(f"load_cycles_n6_to_n12 = {logic.load_cycles(abs(args.bands[1] - args.bands[0]))}")
    print(f"realign_cycles = {logic.realign_cycles}")
    print(f"relock_timeout_cycles = {logic.relock_cycles}")
    print(f"decimation = {logic.decimation}")

    noise = realigned.Noise(REFERENCE_SIGMA, ring.white_variance, ring.frequency, ring.colored)
    run = jitter_run(noise, sense, inputs, logic.decimation)
    print("# model figures, estimates from simulated sensitivities and device noise")
    frequency, density = spectrum.jitter_psd(realigned.total(run), run.rate)
    jitter = spectrum.integrated_jitter(frequency, density, *BAND)
    for name, sequence in run.jitter.items():
        part_frequency, part_density = spectrum.jitter_psd(sequence, run.rate)
        print(f"jitter_part_{name}_ps = {spectrum.integrated_jitter(part_frequency, part_density, *BAND) * 1e12:.3f}")
    print(f"jitter_ps = {jitter * 1e12:.3f}")
    print(f"windows_missed = {run.missed}")

    corner = spectrum.corner_from_sequence(run.jitter["ring_white"], N, run.rate)
    closed = spectrum.corner_closed_form(N, run.rate)
    print(f"hp_corner_mhz = {corner / 1e6:.3f}")
    print(f"hp_corner_closed_form_mhz = {closed / 1e6:.3f}")
    print(f"hp_corner_error_pct = {abs(corner / closed - 1) * 100:.2f}")

    slots = realigned.Loops(0, 0)
    frequency_decisions = slots.frequency_slots / slots.frame
    distortion_decisions = slots.distortion_slots / slots.frame
    fine_bandwidth = sequencer.bang_bang_bandwidth(sense["step12"] / F_REF, run.frequency_noise,
                                                   frequency_decisions, logic.decimation, F_REF)
    dist_bandwidth = sequencer.bang_bang_bandwidth(inputs["dist_step"], run.distortion_noise,
                                                   distortion_decisions, logic.decimation, F_REF)
    print(f"fine_bw_mhz = {fine_bandwidth / 1e6:.3f}")
    print(f"dist_bw_mhz = {dist_bandwidth / 1e6:.3f}")
    print(f"tracking_bw_mhz = {max(fine_bandwidth, dist_bandwidth) / 1e6:.3f}")

    # A case that never locks leaves relock_us out, so its row fails as missing
    worst = relock(sense, inputs, logic, args.bands)
    for name, (cycles, searched) in worst.items():
        if cycles is None:
            print(f"# relock_{name}: no lock, even after the FINE count search")
            continue
        print(f"relock_{name}_cycles = {cycles}")
        print(f"relock_{name}_search = {int(searched)}")
    if all(cycles is not None for cycles, _ in worst.values()):
        print(f"relock_us = {max(cycles for cycles, _ in worst.values()) / F_REF * 1e6:.3f}")
    unconverted, _ = relock(sense, inputs, logic, args.bands, aged_only=True)["aged"]
    if unconverted is not None:
        print(f"relock_aged_unconverted_us = {unconverted / F_REF * 1e6:.3f}")
    print(f"lor_periods = {lor(inputs, args.corner):.3f}")

    if args.plot:
        plot(run, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())

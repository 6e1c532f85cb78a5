#!/usr/bin/env python3
"""Curves of the datasheet from the run folders of one sign-off run of signoff/adc.toml."""

import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = dict(figsize=(6.4, 3.6), dpi=100)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def folder(run, bench, where):
    path = run / "spec" / bench / where
    if not path.is_dir():
        raise PlotError(f"{path} is missing")
    return path


def table(path, columns):
    """Rows of floats from a wrdata file, with or without a header line of names."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not re.fullmatch(NUMBER, fields[0]):
            continue
        if len(fields) < columns:
            raise PlotError(f"{path}: a row has {len(fields)} fields, {columns} needed")
        rows.append([float(field) for field in fields])
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def figures(path, names):
    """name = number lines of a bench's log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return [found[name] for name in names]


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def trim_plot(run, output):
    names = ["untrimmed_error_mv", "residual_mv", "cold_residual_mv", "hot_residual_mv"]
    samples = sorted((run / "spec" / "vcm_trim").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 40:
        raise PlotError(f"{len(samples)} vcm_trim samples found, 40 expected")
    values = [figures(sample / "command.log", names) for sample in samples]
    seeds = range(1, len(values) + 1)
    figure, axes = plt.subplots(**FIGURE)
    for index, label, marker in [(0, "mid code, 27 C", "o"), (1, "trimmed, 27 C", "s"), (2, "trimmed, read at -40 C", "v"),
                                 (3, "trimmed, read at 125 C", "^")]:
        axes.plot(seeds, [value[index] for value in values], marker, markersize=4, label=label, fillstyle="none")
    for limit in (-0.6, 0.6):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("VCM - VREF/2 (mV)")
    axes.set_title("Buffered VCM before and after trim, schematic, tt")
    axes.legend(fontsize=7, ncol=2)
    save(figure, output / "vcm_trim.png")


def settling_plot(run, output):
    where = folder(run, "dac_settling", "ss_hot")
    cases = where / "dac_settling_cases.txt"
    if not cases.is_file():
        raise PlotError(f"{cases} is missing")
    inputs = cases.read_text().split()
    if not inputs:
        raise PlotError(f"{cases} lists no inputs")
    lsb = 2.4 / 1024
    figure, axes = plt.subplots(**FIGURE)
    for value in inputs:
        rows = table(where / f"dac_settling_{value}.txt", 15)
        # the first transition is the falling plate-7 line of the side that moves (ctl_p15 or ctl_n15)
        column = 5 if rows[0][5] - rows[-1][5] > 0.5 else 6
        high = rows[0][column]
        edge = next((row[0] for row in rows if row[column] < 0.5 * high), None)
        if edge is None or rows[0][column] - rows[-1][column] < 0.5:
            raise PlotError(f"dac_settling_{value}.txt shows no falling edge on ctl_p15 or ctl_n15")
        window = [row for row in rows if edge - 5e-9 <= row[0] <= edge + 30e-9]
        settled = [row for row in rows if edge + 1.1e-6 <= row[0] <= edge + 1.5e-6]
        if not settled:
            raise PlotError(f"dac_settling_{value}.txt ends before the settled window")
        final = sum(row[3] - row[4] for row in settled) / len(settled)
        axes.plot([(row[0] - edge) * 1e9 for row in window], [(row[3] - row[4] - final) / lsb for row in window],
                  linewidth=0.8, label=f"{float(value):+.2f} V")
    for band in (-0.5, 0.5):
        axes.axhline(band, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(12, color="grey", linewidth=0.8)
    axes.set_ylim(-4, 4)
    axes.set_xlabel("time from the first DAC transition (ns)")
    axes.set_ylabel("top-plate difference off its final value (LSB)")
    axes.set_title("DAC settling by differential input, extracted array, ss_hot")
    axes.legend(fontsize=6, ncol=5)
    save(figure, output / "dac_settling.png")


def loop_plot(run, output):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        rows = table(folder(run, "vcm_buffer_loop", corner) / "vcm_buffer_loop.txt", 4)
        frequency = [row[0] for row in rows]
        gain.semilogx(frequency, [row[1] for row in rows], label=corner)
        phase.semilogx(frequency, [row[3] for row in rows], label=corner)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("VCM buffer loop gain into its decoupling and the DAC, schematic")
    gain.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, output / "vcm_buffer_loop.png")


def linearity_plot(run, output):
    levels = numpy.loadtxt(folder(run, "model", "tt") / "model_transitions.txt", ndmin=2)
    if levels.shape[1] != 1023 or levels.shape[0] < 2:
        raise PlotError(f"model_transitions.txt holds {levels.shape[0]} arrays of {levels.shape[1]} levels")
    lsb = (levels[:, -1] - levels[:, 0]) / 1022
    inl = (levels - levels[:, :1]) / lsb[:, None] - numpy.arange(1023)
    dnl = numpy.diff(levels, axis=1) / lsb[:, None] - 1
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(numpy.arange(1, 1024), inl.std(axis=0, ddof=1), linewidth=0.8)
    upper.set_ylabel("INL sigma (LSB)")
    upper.set_title(f"Model, tt: INL and DNL sigma over {levels.shape[0]} arrays at 1% unit mismatch")
    lower.plot(numpy.arange(1, 1023), dnl.std(axis=0, ddof=1), linewidth=0.8)
    lower.set_ylabel("DNL sigma (LSB)")
    lower.set_xlabel("code")
    save(figure, output / "model_linearity.png")


def spectrum_plot(run, output):
    codes = numpy.loadtxt(folder(run, "model", "ss_hot") / "model_sine_codes.txt")
    if codes.size != 4096:
        raise PlotError(f"model_sine_codes.txt holds {codes.size} codes, 4096 expected")
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (1024 / 2) ** 2 * (codes.size / 2) ** 2
    frequency = numpy.arange(power.size) * 2.0 / codes.size
    enob = figures(folder(run, "model", "ss_hot") / "command.log", ["enob_bits"])[0]
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(frequency[1:], 10 * numpy.log10(power[1:] / full_scale + 1e-20), linewidth=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model, ss_hot: -0.5 dBFS sine near Nyquist, ENOB {enob:.2f} bits")
    save(figure, output / "model_spectrum.png")


PLOTS = {"vcm_trim": trim_plot, "dac_settling": settling_plot, "vcm_buffer_loop": loop_plot,
         "model_linearity": linearity_plot, "model_spectrum": spectrum_plot}


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_datasheet.py RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = map(Path, arguments)
    failed = 0
    for name, plot in PLOTS.items():
        try:
            plot(run, output)
        except PlotError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

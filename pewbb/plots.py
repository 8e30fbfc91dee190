"""Datasheet plots"""

import argparse
import math
import pathlib
import sys

import numpy

from . import raw, testbench

RUNS = pathlib.Path("build/signoff")
CORNER = "tt"
IM3_WINDOW = (1e-6, 2e-6)
IM3_TONES = (10e6, 17e6)
IM3_PRODUCT = 3e6
WIDTH_INCHES, HEIGHT_INCHES, DOTS = 6.0, 3.6, 100


class PlotError(Exception):
    pass


def run_folder(bench, corner=CORNER, root=RUNS):
    folder = pathlib.Path(root) / f"pewbaseband.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; run signoff sim signoff/pewbaseband.toml {bench} --corner {corner}")
    return folder


def read_raw(folder, name):
    path = pathlib.Path(folder) / f"{name}.raw"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return raw.read(path)


def chain_responses(folder):
    """The chain's response in dB at each gain code, over frequency."""
    curves = []
    for gain, nominal in enumerate(testbench.GAINS_DB):
        result = testbench.responses(read_raw(folder, f"ac_gain{gain}"))
        curves.append((nominal, result["frequency"], 20 * numpy.log10(numpy.abs(result["chain"]))))
    return curves


def input_noise(folder):
    """Input-referred noise density in nV/rtHz at 24 dB, over frequency."""
    plot = read_raw(folder, "noise_gain4_loop_closed").plot("noise")
    return plot.vector("frequency").real, 1e9 * numpy.abs(plot.vector("inoise_spectrum"))


def low_frequency(folder):
    """The chain's response in dB at 0 and 24 dB from 100 Hz, with the offset loop closed."""
    curves = []
    for gain in (0, 4):
        result = testbench.responses(read_raw(folder, f"highpass_gain{gain}"))
        curves.append((testbench.GAINS_DB[gain], result["frequency"], 20 * numpy.log10(numpy.abs(result["chain"]))))
    return curves


def output_spectrum(folder, window=IM3_WINDOW):
    """Peak amplitude spectrum of the differential output in dBV, over a whole-period window."""
    plot = read_raw(folder, "im3_pair").plot("tran")
    time = plot.vector("time").real
    output = (plot.vector("v(outp)") - plot.vector("v(outn)")).real
    inside = (time >= window[0] - 1e-15) & (time < window[1] - 1e-15)
    if inside.sum() < 64:
        raise PlotError(f"the two-tone record holds only {inside.sum()} points in its window")
    samples = output[inside]

    # Take the window as it is, since it holds whole periods of every tone
    spectrum = numpy.fft.rfft(samples) * 2 / len(samples)
    step = float(numpy.median(numpy.diff(time[inside])))
    frequency = numpy.fft.rfftfreq(len(samples), step)
    return frequency, 20 * numpy.log10(numpy.abs(spectrum) + 1e-12)


def figure(title, xlabel, ylabel):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    fig, axes = pyplot.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DOTS)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "pewbb.plots"})
    print(f"plots: wrote {path}", flush=True)


def plot_all(runs, out, commit):
    source = f"pewbb.plots, signoff sim at {CORNER}, extracted BQ1, commit {commit}"

    # Chain response at the five gains
    fig, axes = figure("Chain response at the five gain codes", "frequency (Hz)", "gain (dB)")
    for nominal, frequency, gain in chain_responses(run_folder("ac", root=runs)):
        axes.semilogx(frequency, gain, label=f"{nominal} dB")
    axes.axvline(20e6, color="grey", linestyle=":")
    axes.set_ylim(-50, 30)
    axes.legend(fontsize=8)
    save(fig, out / "chain_response.png", source)

    # Input noise density at 24 dB
    frequency, density = input_noise(run_folder("noise", root=runs))
    fig, axes = figure("Input-referred noise at 24 dB", "frequency (Hz)", "noise (nV/rtHz)")
    axes.loglog(frequency, density)
    axes.plot([1e6], [25], "rv", label="limit at 1 MHz")
    axes.legend(fontsize=8)
    save(fig, out / "input_noise.png", source)

    # Low-frequency response with the offset loop closed
    fig, axes = figure("Response from 100 Hz with the offset loop closed", "frequency (Hz)", "gain (dB)")
    for nominal, frequency, level in low_frequency(run_folder("highpass", root=runs)):
        axes.semilogx(frequency, level, label=f"{nominal} dB")
    axes.axvline(100e3, color="grey", linestyle=":", linewidth=0.8)
    axes.axvline(1e3, color="grey", linestyle=":", linewidth=0.8)
    axes.legend(fontsize=8)
    save(fig, out / "low_frequency.png", source)

    # Output spectrum of the two-tone run at 0 dB
    frequency, level = output_spectrum(run_folder("im3", root=runs))
    fig, axes = figure("Output spectrum, 10 and 17 MHz tones at 160 mV, 0 dB gain", "frequency (Hz)", "amplitude (dBV peak)")
    keep = (frequency > 0) & (frequency <= 40e6)
    axes.vlines(frequency[keep] / 1e6, -160, level[keep])
    axes.plot(frequency[keep] / 1e6, level[keep], "o", markersize=3)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylim(-160, 0)
    save(fig, out / "im3_spectrum.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pewbb.plots", description="Draw the datasheet's plots from signoff sim runs.")
    parser.add_argument("--runs", default=str(RUNS), help="folder of signoff's run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--commit", default="unknown", help="commit that the runs were made on")
    args = parser.parse_args(argv)
    try:
        plot_all(pathlib.Path(args.runs), pathlib.Path(args.out), args.commit)
    except (PlotError, raw.RawError, KeyError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

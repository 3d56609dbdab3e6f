"""Draws the datasheet's plots from the folder of a whole signoff run.

Usage: python3 doc/plot_datasheet.py [RUN_FOLDER] [--name NAME]
The folder defaults to build/signoff/abocfia. The PNGs are written to doc/.
"""

import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from abocfia import measure, post, results_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot")
SIZE = (6.4, 3.8)
FOOTER = 0.08
DPI = 100


class PlotError(RuntimeError):
    pass


def row_values(values, row):
    if row not in values:
        raise PlotError(f"values.csv holds no row {row}")
    return values[row]


def item_folder(folder, bench, where):
    """The folder of one item of a bench, named as signoff names it (tt_g40_1_sample_3)."""
    corner, settings, sample = results_table.where_parts(where)
    name = "_".join([corner] + [setting.replace("=", "_") for setting in settings.split()])
    if sample is not None:
        name += f"_sample_{sample}"
    path = os.path.join(folder, "spec", bench, name)
    if not os.path.isdir(path):
        raise PlotError(f"{path} is missing")
    return path


def read(path, name):
    try:
        return measure.vector(measure.read_table(path), name)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from error


def finish(figure, path, caption):
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 110)), fontsize=7, color="0.35",
                verticalalignment="bottom")
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plot_datasheet.py", "Description": caption})
    plt.close(figure)
    print(f"wrote {path}")


def plot_gain(folder, label, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for g40, colour in ((0, "tab:blue"), (1, "tab:red")):
        path = os.path.join(item_folder(folder, "ac", f"tt g40={g40}"), "ac_0.35.dat")
        freq, response = read(path, "v(out)")
        bandwidth = measure.bandwidth_hz(freq, response)
        axis.semilogx(freq, 20 * np.log10(np.abs(response)), color=colour,
                      label=f"{20 + 20 * g40} dB range, -3 dB at {bandwidth / 1e3:.0f} kHz")
        axis.axvline(bandwidth, color=colour, linestyle=":", linewidth=0.8)
    axis.set_xlim(1, 1e8)
    axis.set_ylim(-40, 50)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Closed-loop gain at tt, vcm 0.35 V, 10 pF", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout(rect=(0, FOOTER, 1, 1))
    finish(figure, os.path.join(out, "gain.png"), label)


def window_cmrr(common_mode, offset, window=0.1):
    """CMRR of each window of the sweep that spans `window`, at the window's centre."""
    centres, figures = [], []
    for start in range(len(common_mode)):
        stop = np.nonzero(common_mode <= common_mode[start] + window + 1e-6)[0][-1]
        if common_mode[stop] - common_mode[start] < window - 1e-6:
            continue
        spread = offset[start:stop + 1].max() - offset[start:stop + 1].min()
        centres.append((common_mode[start] + common_mode[stop]) / 2)
        figures.append(20 * math.log10((common_mode[stop] - common_mode[start]) / spread) if spread > 0
                       else math.inf)
    if not centres:
        raise PlotError("the common-mode sweep is narrower than one window")
    return np.array(centres), np.array(figures)


def cmrr_curve(path, gain=100.0):
    excitation, out = read(path, "v(out)")
    _, ref = read(path, "v(ref)")
    return window_cmrr(excitation / 2, (out - ref) / gain)


def plot_cmrr(folder, values, label, out):
    rows = row_values(values, "cmrr_40db")
    typical = [where for where, _ in rows if where.split()[0] == "tt" and "sample" in where]
    if not typical:
        raise PlotError("values.csv holds no tt sample of cmrr_40db")
    worst_where, worst_value = min(rows, key=lambda item: item[1])
    figure, axis = plt.subplots(figsize=SIZE)
    for index, where in enumerate(typical):
        centres, figures = cmrr_curve(os.path.join(item_folder(folder, "cmrr", where), "cmrr.dat"))
        axis.plot(centres, np.minimum(figures, 140), color="0.6", linewidth=0.8,
                  label=f"tt, {len(typical)} samples" if index == 0 else None)
    centres, figures = cmrr_curve(os.path.join(item_folder(folder, "cmrr", worst_where), "cmrr.dat"))
    axis.plot(centres, np.minimum(figures, 140), color="tab:red", linewidth=1.5,
              label=f"least: {worst_where}, {worst_value:.1f} dB")
    axis.axhline(76, color="k", linestyle="--", linewidth=0.8, label="limit 76 dB")
    axis.axhline(90, color="k", linestyle=":", linewidth=0.8, label="stretch 90 dB")
    axis.set_xlim(0.2, 0.5)
    axis.set_ylim(70, 140)
    axis.set_xlabel("common mode, centre of the 0.1 V window (V)")
    axis.set_ylabel("DC CMRR over the window (dB)")
    axis.set_title("DC CMRR against common mode, 40 dB range", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, FOOTER, 1, 1))
    finish(figure, os.path.join(out, "cmrr.png"), label)


def noise_spectrum(folder, where):
    freq, density = read(os.path.join(item_folder(folder, "noise", where), "noise.dat"), "inoise_spectrum")
    density = np.abs(density)
    try:
        low_band = post.band_rms(freq, density, *post.LOW_BAND)
    except measure.MeasureError as error:
        raise PlotError(f"{where}: {error}") from error
    return freq, density, low_band


def plot_noise(folder, values, label, out):
    rows = row_values(values, "noise_40db")
    worst_where, _ = max(rows, key=lambda item: item[1])
    wanted = ["tt g40=1"] + ([worst_where] if worst_where != "tt g40=1" else [])
    figure, axis = plt.subplots(figsize=SIZE)
    for where, colour in zip(wanted, ("tab:blue", "tab:red")):
        freq, density, low_band = noise_spectrum(folder, where)
        at_10k = measure.value_at(freq, density, 1e4)
        axis.loglog(freq, density * 1e9, color=colour,
                    label=f"{where.split()[0]}: {low_band * 1e6:.2f} uV rms 0.1 to 10 Hz, "
                          f"{at_10k * 1e9:.1f} nV/rtHz at 10 kHz")
    axis.axvspan(0.1, 10, color="0.9")
    axis.axhline(45, color="k", linestyle="--", linewidth=0.8, label="limit 45 nV/rtHz at 10 kHz")
    axis.set_xlim(0.1, 1e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input-referred noise, 40 dB range", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, FOOTER, 1, 1))
    finish(figure, os.path.join(out, "noise.png"), label)


def by_corner(values, row):
    grouped = {corner: [] for corner in CORNERS}
    for where, value in row_values(values, row):
        corner, _, sample = results_table.where_parts(where)
        if corner not in grouped or sample is None:
            raise PlotError(f"{row}: unexpected item '{where}'")
        grouped[corner].append((sample, value))
    for corner, items in grouped.items():
        if not items:
            raise PlotError(f"{row} holds no sample at {corner}")
        items.sort()
    return grouped


def strip(axis, grouped, offset, **style):
    for position, corner in enumerate(CORNERS):
        items = grouped[corner]
        spread = np.linspace(-0.25, 0.25, len(items))
        axis.plot(position + offset + spread, [value for _, value in items], linestyle="none", **style)
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS)


def plot_trim(folder, values, label, out):
    raw, trimmed = by_corner(values, "vos_raw"), by_corner(values, "vos_trim")
    figure, axis = plt.subplots(figsize=SIZE)
    strip(axis, raw, -0.05, marker="o", markersize=3.5, markerfacecolor="none", color="tab:blue",
          label="before trim (codes 15 and 16)")
    strip(axis, trimmed, 0.05, marker="o", markersize=3, color="tab:red", label="after trim")
    handles, labels = axis.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axis.axhline(0.3, color="k", linestyle="--", linewidth=0.8)
    unique["limit after trim, 0.3 mV"] = axis.lines[-1]
    highest = max(value for items in raw.values() for _, value in items)
    axis.set_ylim(0, 1.3 * highest)
    axis.set_ylabel("input offset, worse range (mV)")
    axis.set_title(f"Offset at 27 C over {len(raw['tt'])} samples at each corner", fontsize=10)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(unique.values(), unique.keys(), fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, FOOTER, 1, 1))
    finish(figure, os.path.join(out, "offset_trim.png"), label)


def plot_drift(folder, values, label, out):
    drift = by_corner(values, "vos_drift")
    figure, axis = plt.subplots(figsize=SIZE)
    strip(axis, drift, 0, marker="o", markersize=3.5, color="tab:green")
    axis.set_ylim(bottom=0)
    axis.set_ylabel("drift after the 27 C trim (uV/C)")
    axis.set_title(f"Offset drift to -40 C and 105 C, {len(drift['tt'])} samples at each corner", fontsize=10)
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout(rect=(0, FOOTER, 1, 1))
    finish(figure, os.path.join(out, "drift.png"), label)


def main(argv):
    arguments = list(argv[1:])
    name = None
    if "--name" in arguments:
        position = arguments.index("--name")
        name = arguments[position + 1] if position + 1 < len(arguments) else None
        if not name:
            print("plot_datasheet: --name needs a value", file=sys.stderr)
            return 2
        del arguments[position:position + 2]
    if len(arguments) > 1:
        print("usage: python3 doc/plot_datasheet.py [RUN_FOLDER] [--name NAME]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.path.join("build", "signoff", "abocfia")
    out = os.path.join(ROOT, "doc")
    try:
        if not os.path.isdir(folder):
            raise PlotError(f"{folder} is not a run folder")
        label = (f"{name or results_table.run_name(folder)}, {results_table.netlist_words(folder)}. "
                 "Drawn by doc/plot_datasheet.py")
        values = results_table.load_values(os.path.join(folder, "spec", "values.csv"))
        plot_gain(folder, label, out)
        plot_cmrr(folder, values, label, out)
        plot_noise(folder, values, label, out)
        plot_trim(folder, values, label, out)
        plot_drift(folder, values, label, out)
    except (PlotError, results_table.TableError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

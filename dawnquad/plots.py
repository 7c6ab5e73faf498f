"""PNG plots for the docs: oscillator tuning curves and the lock transient."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dawnquad import waveform as wf  # noqa: E402


def tuning(source, target):
    curves = {}
    with open(source) as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["freq_ghz"])))
    if not curves:
        raise wf.MeasurementError(f"{source}: no rows")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=str(band),
                  color=plt.cm.viridis(band / max(curves)))
    axes.axhspan(7.68, 8.00, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("vco bench, typical corner, schematic")
    axes.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def lock(source, target):
    table = wf.read_table(source, ["time", "v(xdut.ref_buf)", "v(fb)", "v(xdut.vctrl)"])
    time = table["time"]
    vdd = float(np.max(table["v(xdut.ref_buf)"]))
    reference = wf.crossings(time, table["v(xdut.ref_buf)"], vdd / 2, "rise")
    offsets = wf.edge_offsets(reference, wf.crossings(time, table["v(fb)"], vdd / 2, "rise"))
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.plot(reference * 1e9, offsets * 1e12, marker=".", markersize=3)
    upper.set_ylabel("fb after ref (ps)")
    upper.set_title("loop bench, whole transistor loop, typical corner, 245 MHz, schematic", fontsize=9)
    lower.plot(time * 1e9, table["v(xdut.vctrl)"])
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["tuning", "lock"])
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    {"tuning": tuning, "lock": lock}[arguments.kind](arguments.source, arguments.target)


if __name__ == "__main__":
    main()

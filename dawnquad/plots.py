"""PNG plots for the docs: oscillator tuning curves, the lock transient and the phase noise by source."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dawnquad import waveform as wf  # noqa: E402

LOCK_COLUMNS = ["time", "v(xdut.ref_buf)", "v(fb)", "v(xdut.vctrl)"]
ZOOM_CYCLES = 3


def read_tuning(source):
    """Tuning points of the vco bench's CSV as {band: [(vctrl, GHz), ...]}, each band sorted by vctrl."""
    curves = {}
    with open(source, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"band", "vctrl_v", "freq_ghz"} - set(reader.fieldnames or [])
        if missing:
            raise wf.MeasurementError(f"{source}: no column {', '.join(sorted(missing))}")
        for number, row in enumerate(reader, start=2):
            try:
                point = (float(row["vctrl_v"]), float(row["freq_ghz"]))
                band = int(row["band"])
            except (TypeError, ValueError):
                raise wf.MeasurementError(f"{source}:{number}: not a band, a voltage and a frequency") from None
            if not np.all(np.isfinite(point)):
                raise wf.MeasurementError(f"{source}:{number}: a value is not finite")
            curves.setdefault(band, []).append(point)
    if not curves:
        raise wf.MeasurementError(f"{source}: no rows")
    return {band: sorted(points) for band, points in sorted(curves.items())}


def tuning(source, target, run):
    curves = read_tuning(source)
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for band, points in curves.items():
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=str(band),
                  color=plt.cm.viridis(band / max(max(curves), 1)))
    axes.axhspan(7.68, 8.00, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco bench, typical corner,\nschematic with extracted qdiv ({run})", fontsize=9)
    axes.legend(fontsize=6, title="band", title_fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"tuning curves: read {source}, {len(curves)} bands, wrote {target}")


def cycle_means(time, value, edges):
    """Mean of value over each interval between neighbouring edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise wf.MeasurementError("need two edges or more")
    return np.array([wf.integral(time, value, start, stop) / (stop - start)
                     for start, stop in zip(edges[:-1], edges[1:])])


def lock(source, target, run):
    table = wf.read_table(source, LOCK_COLUMNS)
    time, vctrl = table["time"], table["v(xdut.vctrl)"]
    vdd = float(np.max(table["v(xdut.ref_buf)"]))
    reference = wf.crossings(time, table["v(xdut.ref_buf)"], vdd / 2, "rise")
    if len(reference) < ZOOM_CYCLES + 2:
        raise wf.MeasurementError(f"{source}: only {len(reference)} reference edges")
    offsets = wf.edge_offsets(reference, wf.crossings(time, table["v(fb)"], vdd / 2, "rise"))
    averaged = cycle_means(time, vctrl, reference)

    # three reference cycles at the end, where the loop is locked
    first, last = reference[-ZOOM_CYCLES - 1], reference[-1]
    inside = (time >= first) & (time <= last)
    zoom_time, zoom_vctrl = time[inside], vctrl[inside]
    level = float(np.mean(averaged[-ZOOM_CYCLES:]))

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 6.5), dpi=100)
    figure.suptitle(f"loop bench, whole transistor loop, typical corner, 245 MHz,\n"
                    f"schematic with extracted qdiv ({run})", fontsize=9)
    upper.plot(reference * 1e9, offsets * 1e12, marker=".", markersize=3)
    upper.set_ylabel("fb after ref (ps)")
    upper.ticklabel_format(axis="y", useOffset=False)
    middle.plot(reference[1:] * 1e9, averaged, marker=".", markersize=3)
    middle.set_ylabel("vctrl, cycle mean (V)")
    middle.set_xlabel("time (ns)")
    middle.sharex(upper)
    lower.plot((zoom_time - first) * 1e9, (zoom_vctrl - level) * 1e3, linewidth=0.8)
    for edge in reference[-ZOOM_CYCLES - 1:]:
        lower.axvline((edge - first) * 1e9, color="0.7", linewidth=0.6, zorder=0)
    lower.set_ylabel(f"vctrl - {level:.4f} V (mV)")
    lower.set_xlabel(f"time after {first * 1e9:.2f} ns (ns), reference edges in grey")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"lock transient: read {source}, {len(reference)} reference edges, "
          f"last offset {offsets[-1] * 1e12:.2f} ps, "
          f"vctrl {(np.max(zoom_vctrl) - np.min(zoom_vctrl)) * 1e3:.1f} mV peak to peak in the zoom, wrote {target}")


def read_spectra(source):
    """The noise bench's table of L(f) in dBc/Hz by source, with frequency, total and free_running among them."""
    table = wf.read_table(source, ["frequency", "total", "free_running"])
    if len(table) < 4:
        raise wf.MeasurementError(f"{source}: no source besides the total and the free-running oscillator")
    if np.any(table["frequency"] <= 0):
        raise wf.MeasurementError(f"{source}: a frequency is not positive")
    return table


def phase_noise(source, target, run):
    table = read_spectra(source)
    frequency = table["frequency"]
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    sources = [name for name in table if name not in ("frequency", "total", "free_running")]
    for k, name in enumerate(sources):
        axes.semilogx(frequency, table[name], label=name, color=plt.cm.tab10(k % 10), linewidth=1)
    axes.semilogx(frequency, table["free_running"], label="oscillator, free-running", color="0.5",
                  linestyle="--", linewidth=1)
    axes.semilogx(frequency, table["total"], label="total", color="black", linewidth=2)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at I and Q (dBc/Hz)")
    axes.set_title(f"noise bench, estimate from .noise and the oscillator's ISF,\n{run}", fontsize=9)
    axes.grid(True, which="both", color="0.9", linewidth=0.5)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    at_one = {name: float(np.interp(6.0, np.log10(frequency), table[name])) for name in ["total"] + sources}
    print(f"phase noise: read {source}, {len(sources)} sources, total {at_one['total']:.1f} dBc/Hz at 1 MHz, "
          f"largest there {max(sources, key=at_one.get)}, wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["tuning", "lock", "phase_noise"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--run", default="signoff sim", help="the run that wrote source, for the title")
    arguments = parser.parse_args(argv)
    try:
        modes = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}
        modes[arguments.kind](arguments.source, arguments.target, arguments.run)
    except (OSError, wf.MeasurementError) as error:
        parser.exit(1, f"plots: {error}\n")


if __name__ == "__main__":
    main()

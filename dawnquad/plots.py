"""PNG plots for the docs: oscillator tuning curves, the lock transient and the phase noise by source."""

import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dawnquad import budget, linear  # noqa: E402
from dawnquad.fits import RATIO  # noqa: E402
from dawnquad import waveform as wf  # noqa: E402

LOCK_COLUMNS = ["time", "v(xdut.ref_buf)", "v(fb)", "v(xdut.vctrl)"]
ZOOM_CYCLES = 3
SUPPLY_TONE = 1e-3
SUPPLY_TABLE = (1e5, 1e6, 3e6, 1e7, 3e7, 1e8)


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


def printed(source, names):
    """The figures NAME = number that a bench printed in source, each name once at least."""
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", Path(source).read_text(errors="replace")))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise wf.MeasurementError(f"{source}: no figure {name}") from None
    return values


def fitted_loop(source):
    """The model bench's loop at one corner and reference, from its printed fits."""
    names = ("icp_up_ua", "icp_down_ua", "r_kohm", "c1_pf", "c2_pf", "kvco_mhz_per_v", "delay_ns", "pole_mhz")
    fit = printed(source, names)
    return linear.Loop(icp=0.5e-6 * (fit["icp_up_ua"] + fit["icp_down_ua"]), r=1e3 * fit["r_kohm"],
                       c1=1e-12 * fit["c1_pf"], c2=1e-12 * fit["c2_pf"], kvco=1e6 * fit["kvco_mhz_per_v"],
                       ratio=RATIO, delay=1e-9 * fit["delay_ns"], pole=1e6 * fit["pole_mhz"])


def supply(source, target, run):
    """Jitter of a 1 mV supply tone at typical and 245 MHz, from a run's vco and model benches."""
    folder = Path(source)
    pushing = {corner: printed(folder / "vco" / corner / "run.log", ["pushing_mhz_per_v"])["pushing_mhz_per_v"]
               for corner in ("typ", "slow", "fast")}
    loop = fitted_loop(folder / "model" / "typ_fref_mhz_245" / "command.log")
    carrier = RATIO * 245e6
    frequency = np.logspace(4, 8, 161)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, value in pushing.items():
        peak = budget.supply_tone_jitter(loop, 1e6 * value, carrier, frequency) * SUPPLY_TONE
        axes.loglog(frequency, peak * 1e15, label=f"{corner}, {value:.1f} MHz/V")
    axes.set_xlabel("supply tone frequency (Hz)")
    axes.set_ylabel("peak jitter for 1 mV peak (fs)")
    axes.set_title(f"oscillator pushing through the loop, 245 MHz loop at typical,\n"
                   f"schematic with extracted qdiv ({run})", fontsize=9)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"supply tone: read {folder}, pushing " + ", ".join(f"{c} {v:.1f}" for c, v in pushing.items())
          + f" MHz/V, wrote {target}")
    print("tone (MHz)  " + "  ".join(f"{corner:>6s}" for corner in pushing) + "   fs peak for 1 mV")
    for tone in SUPPLY_TABLE:
        peaks = [budget.supply_tone_jitter(loop, 1e6 * value, carrier, tone) * SUPPLY_TONE * 1e15
                 for value in pushing.values()]
        print(f"{tone / 1e6:10.1f}  " + "  ".join(f"{peak:6.1f}" for peak in peaks))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["tuning", "lock", "phase_noise", "supply"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--run", default="signoff sim", help="the run that wrote source, for the title")
    arguments = parser.parse_args(argv)
    try:
        modes = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise, "supply": supply}
        modes[arguments.kind](arguments.source, arguments.target, arguments.run)
    except (OSError, wf.MeasurementError) as error:
        parser.exit(1, f"plots: {error}\n")


if __name__ == "__main__":
    main()

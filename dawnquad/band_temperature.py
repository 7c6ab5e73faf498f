"""A band held from one end of the temperature range to the other: the band_temperature bench."""

import sys

import numpy as np

from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, OSCILLATOR, STEP, BenchError, kick, levels, run, supplies

BANDS = 16
COLD, HOT = -40, 125
# The tail bias rings for some 10 ns after start-up and moves the frequency
# by about 0.3 MHz (1 mV of vctrl) over 2 to 4 ns, which the margin carries.
# The band choice needs less and runs shorter.
STOP = 4e-9
SEARCH_STOP = 2.5e-9
# vctrl samples as shares of vdd, around each pair of thresholds
LOW_SIDE = [0.25, 0.28, 0.31, 0.34, 0.37]
HIGH_SIDE = [0.63, 0.66, 0.69, 0.72, 0.75]


DIVIDER = ["v(xvmon.ref_low_wide)", "v(xvmon.ref_low_narrow)", "v(xvmon.ref_high_narrow)", "v(xvmon.ref_high_wide)"]


def thresholds(corner):
    """vmon's divider taps at the cold and hot ends, from a temperature sweep of its operating point.

    The taps leave out the comparators' systematic offsets, which a slow
    clocked ramp of vctrl puts at up to 4 mV at the process corners.
    """
    vdd = corner.vdd
    body = (supplies(vdd) + f"vvctrl vctrl 0 {vdd / 2:g}\n"
            + "xvmon vctrl vss low high vss vdd vss vmon\n"
            + CONTROL
            + f"dc temp {COLD} {HOT} {HOT - COLD}\n"
            + f"wrdata window.txt {' '.join(DIVIDER)}\n.endc")
    table = corner.run("window", body, ["temp-sweep"] + DIVIDER)
    if not np.allclose(table["temp-sweep"], [COLD, HOT]):
        raise BenchError(f"window: temperatures {table['temp-sweep']}")
    return {temperature: dict(low=table[DIVIDER[0]][k], low_narrow=table[DIVIDER[1]][k],
                              high_narrow=table[DIVIDER[2]][k], high=table[DIVIDER[3]][k])
            for k, temperature in enumerate((COLD, HOT))}


def oscillator_runs(corner, name, points, stop=STOP):
    """Tank frequency at each (temperature or None, band, vctrl); None keeps the corner's temperature."""
    vdd = corner.vdd
    runs = []
    for k, (temperature, band, vctrl) in enumerate(points):
        lines = ["destroy all"] if k else []
        if temperature is not None:
            lines.append(f"option temp={temperature}")
        lines += [f"alter vband{bit} dc={vdd * ((band >> bit) & 1):g}" for bit in range(4)]
        lines.append(f"alter vvctrl dc={vctrl:g}")
        lines.append(f"tran {STEP:g} {stop:g} 0 {STEP:g}")
        lines.append("let tank = v(tank_p) - v(tank_n)")
        lines.append(f"wrdata {name}{k}.txt tank")
        runs.append("\n".join(lines))
    body = (supplies(vdd) + levels(vdd, 0) + f"\nvvctrl vctrl 0 {vdd / 2:g}\n" + OSCILLATOR + kick("", vdd)
            + CONTROL
            + "\n".join(runs) + f"\nwrdata {name}.txt tank\n.endc")
    # The last point is written again as NAME.txt, which marks a finished run.
    corner.run(name, body, ["tank"])
    frequencies = []
    for k in range(len(points)):
        table = wf.read_table(corner.folder / f"{name}{k}.txt", ["time", "tank"])
        frequencies.append(wf.frequency(table["time"], table["tank"], 0.0, start=stop / 2))
    return np.array(frequencies)


def band_temperature(corner):
    vdd = corner.vdd
    target = 32 * corner.fref
    window = thresholds(corner)

    # band whose centre lies nearest the target
    centres = oscillator_runs(corner, "bands", [(None, band, vdd / 2) for band in range(BANDS)],
                              SEARCH_STOP)
    band = int(np.argmin(np.abs(centres - target)))

    # tuning near each pair of thresholds, at each end
    volts = {side: np.array(shares) * vdd for side, shares in (("low", LOW_SIDE), ("high", HIGH_SIDE))}
    points = [(temperature, band, v) for temperature in (COLD, HOT) for side in ("low", "high") for v in volts[side]]
    found = iter(oscillator_runs(corner, "hold", points))
    tuning = {(temperature, side): np.array([next(found) for _ in volts[side]])
              for temperature in (COLD, HOT) for side in ("low", "high")}

    # acceptance edge at one end, held to the other
    margins = []
    for start, end in ((COLD, HOT), (HOT, COLD)):
        for side in ("low", "high"):
            edge = window[start][f"{side}_narrow"]
            frequency = float(np.polynomial.Polynomial.fit(volts[side], tuning[(start, side)], 3)(edge))
            held = wf.level_for(volts[side], tuning[(end, side)], frequency)
            margin = min(held - window[end]["low"], window[end]["high"] - held)
            margins.append(margin)
            label = f"{side}_from_{'cold' if start == COLD else 'hot'}"
            print(f"{label}_f_ghz = {frequency / 1e9:.5f}")
            print(f"{label}_vctrl_v = {held:.4f}")
            print(f"{label}_margin_mv = {margin * 1e3:.2f}")

    for temperature, name in ((COLD, "cold"), (HOT, "hot")):
        for key in ("low", "low_narrow", "high_narrow", "high"):
            print(f"{name}_{key}_v = {window[temperature][key]:.4f}")
    print(f"band = {band}")
    print(f"band_centre_ghz = {centres[band] / 1e9:.4f}")
    print(f"margin_mv = {min(margins) * 1e3:.2f}")


def main():
    return run(band_temperature)


if __name__ == "__main__":
    sys.exit(main())

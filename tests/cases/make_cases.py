"""Writes the waveform tables in this folder: a clean one, a truncated and a garbled copy."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
NOTE = "# written by tests/cases/make_cases.py"


def main():
    time = np.arange(401) * 10e-12
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * (time - 0.3e-9))
    fb = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * (time - 0.35e-9))
    lines = [NOTE, " time v(ref) v(fb)"]
    lines += [f" {a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(time, ref, fb)]
    (HERE / "clock_table.txt").write_text("\n".join(lines) + "\n")

    cut = lines[:201] + [lines[201][:20]]
    (HERE / "clock_table_truncated.txt").write_text("\n".join(cut) + "\n")

    garbled = list(lines)
    garbled[151] = " 1.490000000e-09 6.0e-01 ******"
    (HERE / "clock_table_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()

"""Post script of the qdiv_trim and quarter_trim benches: I-to-Q skew against the trim code."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from dawnquad import waveform as wf

CODES = (-31, -16, -8, -4, -1, 0, 1, 4, 8, 16, 31)
INPUT = 7.84e9
SETTLE = 15
CYCLES = 12
TOLERANCE = 1e-3


@dataclass(frozen=True)
class Rate:
    """Where one bench's runs are and which output cycles they are measured over."""
    prefix: str
    divide: int
    settle: int
    cycles: int


# settle and cycles count output cycles
RATES = {
    "half": Rate("trim", 2, SETTLE, CYCLES),
    "quarter": Rate("quarter_trim", 4, 4, 2),
}


def measure(folder, code, rate=RATES["half"]):
    """Skew in degrees and the I and Q duty cycles of one code's run."""
    table = wf.read_table(Path(folder) / f"{rate.prefix}_{code}.txt", ["time", "far_i", "far_q"])
    time, i_wave, q_wave = table["time"], table["far_i"], table["far_q"]
    f = INPUT / rate.divide
    start = rate.settle / f
    stop = start + rate.cycles / f

    # A divider that stops or runs free leaves a tone of the wrong frequency.
    for name, wave in (("I", i_wave), ("Q", q_wave)):
        running = wf.frequency(time, wave, 0.0, start, stop)
        if abs(running / f - 1) > TOLERANCE:
            raise wf.MeasurementError(f"code {code}: {name} runs at {running / 1e9:.4f} GHz, "
                                      f"not {f / 1e9:.2f} GHz")

    skew = wf.quadrature_skew(time, i_wave, q_wave, f, start, rate.cycles)
    duty_i = wf.duty_cycle(time, i_wave, 0.0, start, stop)
    duty_q = wf.duty_cycle(time, q_wave, 0.0, start, stop)
    return skew, duty_i, duty_q


def main(arguments=()):
    name = arguments[0] if arguments else "half"
    if name not in RATES or len(arguments) > 1:
        print(f"usage: python3 -m dawnquad.trim [{' | '.join(RATES)}]", file=sys.stderr)
        return 1
    try:
        folder = os.environ["SIGNOFF_DIR"]
        results = {code: measure(folder, code, RATES[name]) for code in CODES}
        skews = [results[code][0] for code in CODES]
        up, down, step, reversals = wf.trim_figures(CODES, skews)
    except KeyError as missing:
        print(f"bench failed: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, wf.MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    for code, skew in zip(CODES, skews):
        label = f"m{-code}" if code < 0 else f"p{code}"
        print(f"skew_{label}_deg = {skew:.4f}")
    print(f"skew_up_deg = {up:.4f}")
    print(f"skew_down_deg = {down:.4f}")
    print(f"step_deg = {step:.4f}")
    print(f"reversals = {reversals}")
    print(f"untrimmed_skew_deg = {results[0][0]:.4f}")
    print(f"duty_i_pct = {results[0][1] * 100:.3f}")
    print(f"duty_q_pct = {results[0][2] * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

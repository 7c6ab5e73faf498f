"""Duty cycle and swing of I and Q at the lane loads with the trim at zero: the duty bench."""

import argparse
import sys

from dawnquad import quadrature as qd
from dawnquad.deck import CONTROL

# From 24 settling cycles on, the duty cycles move by under 0.02 % and the
# skew by under 0.001 degree against a run settled for 48, and a step of a
# fiftieth of an input cycle gives the duty of one of a hundredth within
# 0.004 %.
SETTLE = 24
MEASURED = 16
# At quarter rate obuf's coupling capacitors settle with a corner of about
# 3.5 ns. After 40 cycles the duty cycles lay within 0.03 % of a run settled
# for 80 (typ and slow, samples 1 and 2). Starting the capacitors at qpre's
# DC differences from a short run, as the quad bench does, and settling 12
# left Q up to 0.42 % low at slow.
QUARTER_SETTLE = 40
QUARTER_MEASURED = 8
CYCLES = {"half": (SETTLE, MEASURED), "quarter": (QUARTER_SETTLE, QUARTER_MEASURED)}

VECTORS = "far_i_p far_i_n far_q_p far_q_n"


def body(corner, divider, detector, rate="half"):
    settle, measured = CYCLES[rate]
    return (qd.circuit(corner, divider=divider, detector=detector, rate=rate) + CONTROL + f"save {VECTORS}\n"
            + qd.transient("duty", settle + measured + 1, ["far_i", "far_q"], rate) + ".endc")


def duty(corner, divider=True, detector=True, rate="half"):
    settle, measured = CYCLES[rate]
    table = corner.run("duty", body(corner, divider, detector, rate), ["time", "far_i", "far_q"])
    clocks = qd.lane_clocks(table, settle, measured, rate)
    print(f"min_pct = {clocks['lowest'] * 100:.3f}")
    print(f"max_pct = {clocks['highest'] * 100:.3f}")
    print(f"swing_mvppd = {clocks['smallest'] * 1e3:.1f}")
    for name, share, swing in zip(("i", "q"), clocks["duty"], clocks["swing"]):
        print(f"duty_{name}_pct = {share * 100:.3f}")
        print(f"swing_{name}_mvppd = {swing * 1e3:.1f}")
    print(f"skew_deg = {clocks['skew']:.4f}")
    print(f"skew_rise_deg = {clocks['skew_rise']:.4f}")
    print(f"skew_fall_deg = {clocks['skew_fall']:.4f}")
    print(f"settle_cycles = {settle}")
    print(f"measured_cycles = {measured}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unloaded", action="store_true",
                        help="leave out div2 with its dummy and buffers, qpre, div8's first stage and qed (half rate only)")
    parser.add_argument("--rate", choices=sorted(qd.DIVISION), default="half",
                        help="the lanes' rate, quarter with qtrim at 0 and qdiv still clocking div2")
    arguments = parser.parse_args(argv)
    if arguments.unloaded and arguments.rate != "half":
        parser.error("--unloaded runs at half rate only, since the quarter-rate lanes come from div2")
    loaded = not arguments.unloaded
    return qd.run(lambda corner: duty(corner, divider=loaded, detector=loaded, rate=arguments.rate))


if __name__ == "__main__":
    sys.exit(main())

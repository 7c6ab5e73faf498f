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

VECTORS = "far_i_p far_i_n far_q_p far_q_n"


def body(corner, divider, detector):
    return (qd.circuit(corner, divider=divider, detector=detector) + CONTROL + f"save {VECTORS}\n"
            + qd.transient("duty", SETTLE + MEASURED + 1, ["far_i", "far_q"]) + ".endc")


def duty(corner, divider=True, detector=True):
    table = corner.run("duty", body(corner, divider, detector), ["time", "far_i", "far_q"])
    clocks = qd.lane_clocks(table, SETTLE, MEASURED)
    print(f"min_pct = {clocks['lowest'] * 100:.3f}")
    print(f"max_pct = {clocks['highest'] * 100:.3f}")
    print(f"swing_mvppd = {clocks['smallest'] * 1e3:.1f}")
    for name, share, swing in zip(("i", "q"), clocks["duty"], clocks["swing"]):
        print(f"duty_{name}_pct = {share * 100:.3f}")
        print(f"swing_{name}_mvppd = {swing * 1e3:.1f}")
    print(f"skew_deg = {clocks['skew']:.4f}")
    print(f"skew_rise_deg = {clocks['skew_rise']:.4f}")
    print(f"skew_fall_deg = {clocks['skew_fall']:.4f}")
    print(f"settle_cycles = {SETTLE}")
    print(f"measured_cycles = {MEASURED}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unloaded", action="store_true",
                        help="leave out div2 with its dummy, div8's first stage and qed")
    arguments = parser.parse_args(argv)
    loaded = not arguments.unloaded
    return qd.run(lambda corner: duty(corner, divider=loaded, detector=loaded))


if __name__ == "__main__":
    sys.exit(main())

"""Model benches of the loop, fitted to block runs at the corner."""

import argparse
import math
import os
import sys

from dawnquad import behavioural, bench, fits, linear, startup
from dawnquad import waveform as wf
from dawnquad.deck import BenchError, Corner


def model(corner):
    fitted = fits.loop_fit(corner)
    oscillator, network, loop = fitted.oscillator, fitted.network, fitted.loop
    icp_up, icp_down, charge = fitted.icp_up, fitted.icp_down, fitted.charge
    divider_delay, detector_delay, delay = fitted.divider_delay, fitted.detector_delay, loop.delay

    print(f"band = {oscillator.band}")
    print(f"vctrl_v = {oscillator.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {oscillator.kvco / 1e6:.2f}")
    print(f"icp_up_ua = {icp_up * 1e6:.2f}")
    print(f"icp_down_ua = {icp_down * 1e6:.2f}")
    print(f"net_charge_fc = {charge * 1e15:.3f}")
    print(f"r_kohm = {network.r / 1e3:.3f}")
    print(f"c1_pf = {network.c1 * 1e12:.3f}")
    print(f"c2_pf = {network.c2 * 1e12:.4f}")
    if math.isinf(network.pole):
        print("The varactor channels sit on vctrl, so the model takes no varactor filter pole.")
    else:
        print(f"pole_mhz = {network.pole / 1e6:.1f}")
    print(f"divider_delay_ns = {divider_delay * 1e9:.4f}")
    print(f"detector_delay_ns = {detector_delay * 1e9:.4f}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print(f"bandwidth_mhz = {linear.bandwidth(loop) / 1e6:.4f}")
    print(f"phase_margin_deg = {linear.phase_margin(loop):.3f}")


def loop(corner):
    bench.loop(corner, bench.LOOP_LATE, behavioural.compare)


MODES = {
    "model": model,
    "settle": behavioural.settle,
    "startup": startup.startup,
    "loop": loop,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=sorted(MODES))
    arguments = parser.parse_args(argv)
    try:
        MODES[arguments.mode](Corner(os.environ))
    except (BenchError, wf.MeasurementError, linear.ModelError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Pump charge against phase error near zero: the dead_zone bench."""

import sys

import numpy as np

from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, REFERENCE_EDGE, REFERENCE_IMPEDANCE, BenchError, levels, run, supplies

ERRORS_PS = [-20, -10, -5, -2, 0, 2, 5, 10, 20]
CYCLES = 6
SETTLE_CYCLES = 2
# clk, at half the reference rate, moves every other ref_buf edge by about
# 0.3 ps, so the charge is averaged over an even number of cycles.
AVERAGED_CYCLES = 4
FIRST_EDGE = 1e-9
FEEDBACK_IMPEDANCE = 1e3
# At 10 ps the charge a cycle comes within 0.04 fC, and the smallest gain
# within 2 %, of a run at 5 ps with one more settling cycle, in under half
# the time.
MAX_STEP = 10e-12
ALIGN_TOLERANCE = 0.3e-12


# Blocks between the reference pin and vctrl, with the top's wire loads.
# The 0 V meter between the pump and the filter reads the pump's current.
# The oscillator gets no tail current, so that vctrl sees its varactor filter
# and channels at their DC bias, the load that sets C2, without an 8 GHz
# transient.
# The feedback inverter stands in for div8's last stage (3u/1.5u), driven
# through a source impedance so that its edges are its own.
CIRCUIT = """
xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias
xref_in ref ref_buf clk vdd vss ref_in
xp_feedback fb feedback_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn_feedback fb feedback_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpfd ref_buf fb up dn vdd vss pfd
xcp up dn pump hold vsearch ib_cp vdd vss cp
vmeter pump vctrl 0
xlpf vctrl vss lpf
xvmon vctrl clk low high vss vdd vss vmon
xvco vctrl tank_p tank_n band3 band2 band1 band0 vb_var1 vb_var2 vb_var3 vss vdd vss vco
xcoil tank_p tank_n vdd vss coil
cw_ref ref vss 3f
cw_ref_buf ref_buf vss 7.5f
cw_clk clk vss 30f
cw_fb fb vss 22.5f
cw_up up vss 1.5f
cw_dn dn vss 1.5f
cw_vctrl vctrl vss 15f
cw_ib_cp ib_cp vss 15f
cw_vsearch vsearch vss 15f
"""


def sources(corner, shift):
    """Reference and feedback sources at the reference period, the feedback source shift later."""
    vdd, period = corner.vdd, 1.0 / corner.fref
    high = period / 2 - REFERENCE_EDGE
    reference = f"pulse(0 {vdd:g} {FIRST_EDGE:g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} {high:g} {period:g})"
    # The inverter turns the source's falling edge into fb's rising edge.
    feedback = (f"pulse({vdd:g} 0 {FIRST_EDGE + shift:g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
                f"{high:g} {period:g})")
    return (f"vsource source 0 {reference}\nrsource source ref {REFERENCE_IMPEDANCE:g}\n"
            f"vfeedback feedback_source 0 {feedback}\nrfeedback feedback_source feedback_in {FEEDBACK_IMPEDANCE:g}\n")


def sweep_body(corner, shifts, name):
    """One transient for each feedback source shift, each written to NAME<k>.txt."""
    vdd = corner.vdd
    vsearch = vdd / 2
    period = 1.0 / corner.fref
    stop = FIRST_EDGE + (CYCLES + 0.5) * period
    runs = []
    for k, shift in enumerate(shifts):
        runs.append(f"alter @vfeedback[pulse] = [ {vdd:g} 0 {FIRST_EDGE + shift:g} {REFERENCE_EDGE:g} "
                    f"{REFERENCE_EDGE:g} {period / 2 - REFERENCE_EDGE:g} {period:g} ]\n"
                    f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}\n"
                    f"wrdata {name}{k}.txt v(ref_buf) v(fb) i(vmeter) v(vctrl)\n")
    return (supplies(vdd) + levels(vdd, 0) + "\n" + sources(corner, shifts[0]) + CIRCUIT
            + f".ic v(vctrl)={vsearch:g} v(xlpf.n1)={vsearch:g}\n"
            + f".ic v(xpfd.up_hold)={vdd:g} v(xpfd.dn_hold)={vdd:g}\n"
            + CONTROL
            + "".join(runs) + f"wrdata {name}.txt v(vctrl)\n.endc")


def measure(corner, shifts, name):
    """Phase error at the detector and net charge into vctrl a cycle, for each shift."""
    corner.run(name, sweep_body(corner, shifts, name), ["time"])
    errors, charges, levels_v = [], [], []
    for k in range(len(shifts)):
        table = wf.read_table(corner.folder / f"{name}{k}.txt", ["time", "v(ref_buf)", "v(fb)", "i(vmeter)", "v(vctrl)"])
        time = table["time"]
        reference = wf.crossings(time, table["v(ref_buf)"], corner.vdd / 2, "rise")
        feedback = wf.crossings(time, table["v(fb)"], corner.vdd / 2, "rise")
        window = reference[SETTLE_CYCLES:SETTLE_CYCLES + AVERAGED_CYCLES]
        if len(window) < AVERAGED_CYCLES:
            raise BenchError(f"{name}: only {len(reference)} reference edges at shift {shifts[k] * 1e12:.2f} ps")
        errors.append(float(np.mean(wf.edge_offsets(window, feedback))))
        charges.append(wf.charge_per_cycle(time, table["i(vmeter)"], reference, SETTLE_CYCLES, AVERAGED_CYCLES))
        levels_v.append(float(np.mean(table["v(vctrl)"])))
    return np.array(errors), np.array(charges), np.array(levels_v)


def pump_current(corner, vctrl):
    """Up and down currents of cp alone at a vctrl level, each with its input held on."""
    vdd = corner.vdd
    low, high, step = vctrl - 0.05, vctrl + 0.05, 0.025
    body = (supplies(vdd) + levels(vdd, 0) + "\n"
            + "xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 "
            + "vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias\n"
            + f"vup up 0 {vdd:g}\nvdn dn 0 0\nxcp up dn vctrl hold vsearch ib_cp vdd vss cp\nvvctrl vctrl 0 {vctrl:g}\n"
            + CONTROL
            + f"dc vvctrl {low:g} {high:g} {step:g}\nlet current = i(vvctrl)\nwrdata pump_up.txt current\n"
            + f"alter vup dc = 0\nalter vdn dc = {vdd:g}\n"
            + f"dc vvctrl {low:g} {high:g} {step:g}\nlet current = -i(vvctrl)\nwrdata pump.txt current\n.endc")
    dn_table = corner.run("pump", body, ["v-sweep", "current"])
    up_table = wf.read_table(corner.folder / "pump_up.txt", ["v-sweep", "current"])
    up = float(np.interp(vctrl, up_table["v-sweep"], up_table["current"]))
    dn = float(np.interp(vctrl, dn_table["v-sweep"], dn_table["current"]))
    if up <= 0 or dn <= 0:
        raise BenchError(f"pump currents {up * 1e6:.1f} and {dn * 1e6:.1f} uA, both must flow the right way")
    return up, dn


def dead_zone(corner):
    targets = np.array(ERRORS_PS) * 1e-12

    # source shift for each error, from one aligned run
    errors, _, _ = measure(corner, [0.0], "align")
    shifts = targets - errors[0]
    errors, charges, levels_v = measure(corner, list(shifts), "sweep")
    if np.max(np.abs(errors - targets)) > ALIGN_TOLERANCE:
        raise BenchError(f"phase errors {np.round(errors * 1e12, 2)} ps miss their targets")

    up, dn = pump_current(corner, float(np.mean(levels_v)))
    current = 0.5 * (up + dn)
    share = wf.smallest_gain_share(errors, charges, current)
    zero = float(np.interp(0.0, errors, charges))
    offset = wf.zero_crossing(errors, charges)

    for target, error, charge in zip(ERRORS_PS, errors, charges):
        label = f"m{-target}" if target < 0 else f"{target}"
        print(f"error_{label}ps_measured_ps = {error * 1e12:.3f}")
        print(f"charge_{label}ps_fc = {charge * 1e15:.4f}")
    print(f"vctrl_v = {np.mean(levels_v):.4f}")
    print(f"pump_up_ua = {up * 1e6:.2f}")
    print(f"pump_dn_ua = {dn * 1e6:.2f}")
    print(f"min_gain_share = {share:.4f}")
    print(f"charge_zero_fc = {zero * 1e15:.4f}")
    print(f"offset_ps = {offset * 1e12:.3f}")


def main():
    return run(dead_zone)


if __name__ == "__main__":
    sys.exit(main())

"""Reference spur of the oscillator at lock: the spur bench."""

import math
import sys
from dataclasses import dataclass

import numpy as np

from dawnquad import fits
from dawnquad import waveform as wf
from dawnquad.dead_zone import CIRCUIT, FIRST_EDGE, sources
from dawnquad.deck import CONTROL, REFERENCE_EDGE, BenchError, levels, run, supplies

HARMONICS = 10
# A divide-by-2 halves the phase deviation.
DIVIDED_DB = 20 * math.log10(2)
MIN_CYCLES = 2
# A harmonic's period must hold this many time points of the record.
POINTS_PER_HARMONIC = 8

# offset search
SEARCH_ERRORS_PS = (-20, -10, 0, 10)
SEARCH_WIDEN_PS = 15
SEARCH_WIDENINGS = 3
SEARCH_CYCLES = 6
SEARCH_STEP = 10e-12
SETTLE_CYCLES = 2
# clk runs at half the reference rate, so charges and windows span an even
# number of cycles.
CHARGE_CYCLES = 4
SAME_ERROR = 0.5e-12

# spur run
# At typical and 240 MHz, 5 ps moved the spur by 0.013 dB against 1.25 ps,
# and 12 settling cycles moved it by 0.001 dB against 4.
SPUR_SETTLE = 4
SPUR_CYCLES = 8
SPUR_STEP = 5e-12


# measurement

def ripple_components(t, v, frequency, start, stop, count):
    """Complex peak amplitudes of v at frequency and its harmonics up to count, drift removed.

    The window must hold a whole number of periods, at least MIN_CYCLES. We
    take out the straight line through v at the window's two ends, which
    sit at the same phase of every periodic part, so a steady drift goes
    and the periodic waveform stays whole (a least-squares line would also
    take up part of the fundamental).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise wf.MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise wf.MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise wf.MeasurementError("time does not rise")
    if not (frequency > 0 and count >= 1):
        raise wf.MeasurementError("need a positive frequency and one harmonic or more")
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6 * max(cycles, 1.0):
        raise wf.MeasurementError(f"the window holds {cycles:.6f} periods, not a whole number")
    if whole < MIN_CYCLES:
        raise wf.MeasurementError(f"the window holds {whole} periods, fewer than {MIN_CYCLES}")
    if start < t[0] or stop > t[-1]:
        raise wf.MeasurementError("the waveform does not cover the window")
    inside = t[(t >= start) & (t <= stop)]
    widest = np.max(np.diff(np.concatenate(([start], inside, [stop]))))
    if widest * count * frequency * POINTS_PER_HARMONIC > 1:
        raise wf.MeasurementError(f"a {widest * 1e12:.1f} ps gap is too coarse for harmonic {count}")

    ends = np.interp([start, stop], t, v)
    slope = (ends[1] - ends[0]) / (stop - start)
    level = v - slope * (t - start)
    return np.array([wf.tone(t, level, n * frequency, start, n * whole) for n in range(1, count + 1)])


def sideband_dbc(amplitude, kvco, frequency):
    """One FM sideband against the carrier, in dBc, for a control tone of peak amplitude at frequency.

    The tone deviates the oscillator by kvco times amplitude, and one
    sideband of a narrow-band FM is half the modulation index.
    """
    if not (np.isfinite(amplitude) and np.isfinite(kvco) and np.isfinite(frequency)):
        raise wf.MeasurementError("an amplitude, gain or frequency is not finite")
    if amplitude <= 0 or kvco <= 0 or frequency <= 0:
        raise wf.MeasurementError("amplitude, gain and frequency must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))


def harmonic_spurs(amplitudes, kvco, fref):
    """Sideband in dBc of each harmonic's peak amplitude, the first at fref."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) == 0:
        raise wf.MeasurementError("no harmonics")
    return np.array([sideband_dbc(a, kvco, n * fref) for n, a in enumerate(amplitudes, start=1)])


def largest_spur(spurs):
    """Harmonic number and level of the largest spur."""
    spurs = np.asarray(spurs, dtype=float)
    if spurs.ndim != 1 or len(spurs) == 0 or not np.all(np.isfinite(spurs)):
        raise wf.MeasurementError("need one finite spur or more")
    index = int(np.argmax(spurs))
    return index + 1, float(spurs[index])


# decks

def feedback_pulse(corner, shift):
    """Feedback source's pulse vector for alter, the edge shift after the reference's."""
    vdd, period = corner.vdd, 1.0 / corner.fref
    return (f"[ {vdd:g} 0 {FIRST_EDGE + shift:g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
            f"{period / 2 - REFERENCE_EDGE:g} {period:g} ]")


def lock_body(corner, band, vctrl, shifts, cycles, step, name, node):
    """ref_in, pfd and cp into lpf and vctrl's load at the lock vctrl, one transient a feedback shift.

    Each transient's table is NAME<k>.txt.
    """
    vdd = corner.vdd
    stop = FIRST_EDGE + (cycles + 0.5) / corner.fref
    saved = "v(ref_buf) v(fb) i(vmeter) v(vctrl)" + (f" v(xvco.{node})" if node else "")
    transients = [f"alter @vfeedback[pulse] = {feedback_pulse(corner, shift)}\n"
                  f"tran {step:g} {stop:g} 0 {step:g}\n"
                  f"wrdata {name}{k}.txt {saved}\n" for k, shift in enumerate(shifts)]
    return (supplies(vdd) + levels(vdd, band) + "\n" + sources(corner, shifts[0]) + CIRCUIT
            + f".ic v(vctrl)={vctrl:g} v(xlpf.n1)={vctrl:g}\n"
            + f".ic v(xpfd.up_hold)={vdd:g} v(xpfd.dn_hold)={vdd:g}\n"
            + CONTROL + "".join(transients) + f"wrdata {name}.txt v(vctrl)\n.endc")


def columns(node):
    return ["time", "v(ref_buf)", "v(fb)", "i(vmeter)", "v(vctrl)"] + ([f"v(xvco.{node})"] if node else [])


def error_and_charge(table, vdd, first, count):
    """Mean phase error at the detector and net charge into vctrl a cycle, over count cycles from edge first.

    Returns the reference edges too.
    """
    time = table["time"]
    reference = wf.crossings(time, table["v(ref_buf)"], vdd / 2, "rise")
    feedback = wf.crossings(time, table["v(fb)"], vdd / 2, "rise")
    if len(reference) < first + count + 1:
        raise BenchError(f"{len(reference)} reference edges, {first + count + 1} needed")
    error = float(np.mean(wf.edge_offsets(reference[first:first + count], feedback)))
    charge = wf.charge_per_cycle(time, table["i(vmeter)"], reference, first, count)
    return error, charge, reference


@dataclass(frozen=True)
class Ripple:
    """What a lock run leaves on vctrl and the varactor node, amplitudes in V peak."""
    error: float
    charge: float
    varactor: np.ndarray
    control: complex
    half_rate: complex
    control_span: float


def lock_ripple(path, vdd, fref, node, settle=SPUR_SETTLE, cycles=SPUR_CYCLES):
    """Phase error, net charge a cycle and ripple components of a lock run's table.

    The window holds cycles reference periods from half a period before
    reference edge settle, between two of the pump's pulses.
    """
    table = wf.read_table(path, columns(node))
    error, charge, reference = error_and_charge(table, vdd, settle, cycles)
    start = reference[settle] - 0.5 / fref
    stop = start + cycles / fref
    time = table["time"]
    varactor = table[f"v(xvco.{node})"] if node else table["v(vctrl)"]
    inside = (time >= start) & (time <= stop)
    return Ripple(error, charge,
                  ripple_components(time, varactor, fref, start, stop, HARMONICS),
                  ripple_components(time, table["v(vctrl)"], fref, start, stop, 1)[0],
                  ripple_components(time, varactor, fref / 2, start, stop, 1)[0],
                  float(np.ptp(table["v(vctrl)"][inside])))


def search_run(corner, band, vctrl, shifts, name):
    corner.run(name, lock_body(corner, band, vctrl, shifts, SEARCH_CYCLES, SEARCH_STEP, name, None), ["time"])
    points = []
    for k in range(len(shifts)):
        table = wf.read_table(corner.folder / f"{name}{k}.txt", columns(None))
        points.append(error_and_charge(table, corner.vdd, SETTLE_CYCLES, CHARGE_CYCLES)[:2])
    return points


def static_offset(corner, band, vctrl):
    """Phase error at which the net charge a cycle is zero, the net charge at zero error, and the source skew.

    The skew is the phase error at a source shift of zero. The errors are
    widened until the charge changes sign across them, as far as
    SEARCH_WIDENINGS steps each way.
    """
    skew = search_run(corner, band, vctrl, [0.0], "align")[0][0]
    errors, charges = [], []
    targets = [e * 1e-12 for e in SEARCH_ERRORS_PS]
    for widening in range(SEARCH_WIDENINGS + 1):
        name = f"search{widening}"
        for error, charge in search_run(corner, band, vctrl, [target - skew for target in targets], name):
            errors.append(error)
            charges.append(charge)
        if min(charges) < 0 < max(charges):
            break
        reach = SEARCH_WIDEN_PS * 1e-12
        if max(charges) <= 0:
            targets = [max(errors) + reach]
        else:
            targets = [min(errors) - reach]
    else:
        raise BenchError(f"the net charge keeps its sign from {min(errors) * 1e12:.1f} to "
                         f"{max(errors) * 1e12:.1f} ps")
    errors, charges = np.array(errors), np.array(charges)
    if np.min(np.abs(np.diff(np.sort(errors)))) < SAME_ERROR:
        raise BenchError("two search points share a phase error")
    order = np.argsort(errors)
    if np.any(np.diff(charges[order]) <= 0):
        raise BenchError(f"the net charge does not rise with the phase error: {np.round(charges[order] * 1e15, 3)} fC")
    if not errors.min() <= 0 <= errors.max():
        raise BenchError("the search errors do not reach zero")
    offset = wf.zero_crossing(errors, charges)
    zero = float(np.interp(0.0, errors[order], charges[order]))
    return offset, zero, skew


# bench

def spur(corner):
    """Spur at the reference offset on the oscillator and on I and Q, from the control ripple at lock.

    The pump runs at lock for SPUR_SETTLE + SPUR_CYCLES reference cycles,
    the feedback at the static offset. The varactor node's ripple over the
    last SPUR_CYCLES, from half a period before a reference edge, is taken
    at the reference and its harmonics, and each harmonic's sideband comes
    from the oscillator gain at the lock point. The feedback must sit at the
    static offset, because a net charge a cycle leaves a sawtooth at the
    reference besides its drift, and only the drift is taken out.

    The figure is an estimate in two ways. The oscillator's tail is off in
    this deck, so its varactor channels and gates sit at their DC bias and
    the tank's own ripple on the channels is absent. Kvco is the slope of
    the tuning curve at the lock vctrl with qdiv as the oscillator's load and
    vctrl from a source, and the channel node follows vctrl at DC, so the
    same gain applies to the node's ripple.
    """
    fref = corner.fref
    oscillator = fits.oscillator_fit(corner, fref)
    kvco = oscillator.kvco
    if kvco <= 0:
        raise BenchError(f"the oscillator gain at the lock point is {kvco / 1e6:.1f} MHz/V")
    node = fits.channel_node(corner)

    offset, zero, skew = static_offset(corner, oscillator.band, oscillator.vctrl)

    name = "spur"
    body = lock_body(corner, oscillator.band, oscillator.vctrl, [offset - skew], SPUR_SETTLE + SPUR_CYCLES,
                     SPUR_STEP, name, node)
    corner.run(name, body, ["time"])
    ripple = lock_ripple(corner.folder / f"{name}0.txt", corner.vdd, fref, node)

    spurs = harmonic_spurs(np.abs(ripple.varactor), kvco, fref)
    worst, worst_dbc = largest_spur(spurs)
    print(f"band = {oscillator.band}")
    print(f"vctrl_v = {oscillator.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"net_charge_fc = {zero * 1e15:.4f}")
    print(f"spur_run_error_ps = {ripple.error * 1e12:.3f}")
    print(f"spur_run_charge_fc = {ripple.charge * 1e15:.4f}")
    print(f"vctrl_ripple_pp_mv = {ripple.control_span * 1e3:.2f}")
    print(f"vctrl_ripple_fref_mv = {abs(ripple.control) * 1e3:.4f}")
    print(f"varactor_ripple_fref_mv = {abs(ripple.varactor[0]) * 1e3:.4f}")
    for n, level in enumerate(spurs, start=1):
        print(f"spur_h{n}_dbc = {level:.2f}")
    print(f"largest_spur_harmonic = {worst}")
    print(f"largest_spur_dbc = {worst_dbc:.2f}")
    print(f"half_rate_spur_dbc = {sideband_dbc(abs(ripple.half_rate), kvco, fref / 2):.2f}")
    print(f"ref_spur_iq_dbc = {spurs[0] - DIVIDED_DB:.2f}")
    print(f"largest_spur_iq_dbc = {worst_dbc - DIVIDED_DB:.2f}")
    print(f"ref_spur_dbc = {spurs[0]:.2f}")


def main():
    return run(spur)


if __name__ == "__main__":
    sys.exit(main())

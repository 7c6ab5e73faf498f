Crossings run
=============

The CI corners pair the slow process with the hot end and the low supply,
and the fast process with the cold end and the high supply, with resistors,
capacitors and bipolars following the transistors. The specification's
ranges (1.14 to 1.26 V, -40 to 125 C) also allow the crossings below. We run
each block's shortest bench once at each of them, outside CI, with
``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - Bipolars
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 1.14
     - 125
     - bcs
     - bcs
   * - slow_fast_passives
     - ss
     - 1.14
     - 125
     - bcs
     - wcs
   * - fast_slow_passives
     - ff
     - 1.26
     - -40
     - wcs
     - bcs

The last two keep the supply and temperature of the slow and fast corners
and swap the passives. No block holds a bipolar, so the bipolar section only
follows the MOS process.

How it runs
-----------

``crossings/crossings.toml`` includes ``signoff/dawnquad.toml`` and adds the
four crossings as [[corner]] entries. CI runs only the configurations in
``signoff/``, so it never reads this file. ``python3 -m dawnquad.crossings
run`` calls ``signoff sim crossings/crossings.toml BENCH --corner CROSSING
-j 1`` for every bench and crossing, two calls side by side, and writes
``runs/crossings.csv`` from the row lines that signoff prints. A bench that
crashed, timed out or printed nothing readable becomes an error line for
each of its rows.

The gatherer also reads every run's header (``header.spice`` of a command
bench, the ``run.sp`` deck of a deck bench) and marks the run as an error
unless it loads the crossing's MOS, resistor, capacitor and bipolar
sections, its temperature and, as the last ``.param vdd``, its supply. Every
run below passed that check. For example, the slow_fast_passives runs load
``mos_ss``, ``res_bcs``, ``cap_bcs`` and ``hbt_wcs`` (their ``_mismatch``
forms in the sampled benches) at ``.temp 125`` and ``vdd=1.14``. In every
bench that holds qdiv, the cells come from its extraction.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Runs at each crossing
     - CPU-s, four crossings
   * - quad
     - qdiv, div2, div8, qed, obuf with lane loads
     - 2 mismatch samples
     - 1863
   * - vco
     - vco, coil, bias, qdiv as load
     - 1
     - 838
   * - divider
     - qdiv, div2, div8, obuf with lane loads
     - 1
     - 544
   * - qdiv_trim
     - qdiv's trim banks
     - 1
     - 494
   * - band_temperature
     - vmon, vco, coil, qdiv, bias
     - 1
     - 390
   * - duty
     - qdiv, obuf with lane loads
     - 8 mismatch samples
     - 247
   * - dead_zone
     - ref_in, pfd, cp, lpf, vmon
     - 1
     - 236

signoff sim takes no single mismatch sample, so quad runs its first two.
band_temperature sweeps the temperature itself, but it picks the band at
the corner's temperature, so it runs at every crossing. At slow_cold that
checks a band picked cold. The whole-loop benches (loop, lock_short, settle,
startup, model) were not run at the crossings. The run took 4612 CPU-s in
39 minutes on two cores.

Results
-------

Every figure comes from the run of ``runs/crossings.csv``. Those of the
benches that hold qdiv are extracted (qdiv from its layout, the other
blocks as schematic), and dead_zone's are schematic. Sampled rows give the
worst sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - lowest VCO frequency (GHz)
     - at most 7.68
     - 6.984
     - 7.483
     - 7.543
     - 6.915
   * - highest VCO frequency (GHz)
     - at least 8.00
     - 8.189
     - 8.678
     - 8.764
     - 8.121
   * - smallest band overlap (% of step)
     - at least 30
     - 67.7
     - 103.6
     - 92.8
     - 103.1
   * - divider, highest input passed (GHz)
     - at least 8.8
     - **none passed**
     - 9.6
     - **7.8**
     - 9.6
   * - divider, lowest input passed (GHz)
     - at most 7.0
     - **none passed**
     - 6.2
     - 7.0
     - 6.2
   * - trim range up / down (deg)
     - at least 6
     - 8.50 / 8.41
     - 6.37 / 6.32
     - 6.39 / 6.36
     - 8.53 / 8.43
   * - largest trim step (deg)
     - at most 0.35
     - 0.330
     - 0.238
     - 0.236
     - 0.337
   * - trim reversals
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - quadrature error after trim (deg)
     - at most 2.0 (stretch 1.0)
     - 0.365
     - 0.360
     - 1.216 (**stretch missed**)
     - 0.346
   * - quadrature error before trim (deg)
     - reported
     - 1.051
     - 1.174
     - 1.215
     - 1.038
   * - lowest duty cycle of I and Q (%)
     - at least 48
     - 49.40
     - 49.42
     - 49.54
     - 49.50
   * - highest duty cycle of I and Q (%)
     - at most 52
     - 50.69
     - 50.77
     - 50.99
     - 50.54
   * - smallest swing at the lane loads, trim at zero (mVppd)
     - at least 600
     - 754.4
     - **549.3**
     - **421.3**
     - 956.2
   * - band held from -40 to 125 C, margin inside vmon (mV)
     - at least 10
     - 16.93
     - 39.08
     - 24.20
     - 38.85
   * - dead zone, smallest incremental gain (share of pump current)
     - at least 0.5
     - **bench stopped**
     - 1.324
     - 1.255
     - 1.321

Where the blocks stop
---------------------

The circuits were not changed for this run, so every case below is open.

**div8 at slow_cold.** The feedback divider does not divide by 32 anywhere
in the lock range. The divider bench fails its first point (7.8 GHz), skips
the rest and prints its starting values (0 and 99 GHz). Copies of the same
deck run at single frequencies with the inner nodes written out (extracted,
outside the record) show qdiv and div2 dividing correctly while div8's first
TSPC stage drops edges. It divides d2 by 5 at 7.8 GHz, by about 3.75 at 7.68
GHz and by 3 at 7.4 GHz, and it divides by 2 again at 7.0 and 6.2 GHz. d2 is
high for 56 to 59 % of its period there, which leaves the stage about 210 ps
of low phase at 7.8 GHz. Most likely its stacked devices at ss, -40 C and
1.14 V cannot charge the first node in that time. The loop cannot lock at
this crossing.

**div2 and div8 at slow_fast_passives.** The chain divides from 7.0 to
7.8 GHz and fails at 8.8 GHz, while the oscillator reaches 8.76 GHz. At
8.8 GHz div2's slave swings only +/-0.13 V, d2 reaches 0.10 to 0.93 V,
div8's first stage reaches 0.70 V, and the second stage no longer toggles.
At 6.6 GHz qdiv's outputs collapse to under a millivolt, which lies below
the oscillator's range there.

**Output swing at fast_hot_low and slow_fast_passives.** The lane loads see
549 to 638 mVppd at fast_hot_low (4 of 8 samples below 600) and 421 to 492
mVppd at slow_fast_passives (all 8 below). The CML tails are fixed currents
mirrored from iref, while every CML load is rppd, whose sheet resistance is
about 10 % lower at bcs. The loss compounds through qdiv, its pre-driver and
obuf, and the steering at each stage is weaker at 125 C. The divider bench
shows the same loss with the I bank full (429 mVppd at slow_fast_passives,
562 mVppd at fast_hot_low).

**Quadrature trim at slow_fast_passives.** Sample 1 raised err_trim. The
XOR's slope fell to 0.96 mV/deg (3.1 to 4.4 mV/deg at slow_cold and
fast_slow_passives), so its 8.3 mV XOR-side offset became 8.7 degrees, and
the four state searches ended at -46.7, -36.9, +40.7 and +30.5 codes, beyond
the bank's 31. The trimmed error (1.216 deg) still meets the 2.0 degree row
and misses the stretch row. At fast_hot_low, sample 1's worst state search
ended at 30.0 codes, one code short of err_trim, with a slope of 1.6 mV/deg.
The trim searches are extra lines of the record (``quad.err_trim`` and
``quad.state_code_worst`` for each sample).

**Pump at slow_cold.** The dead_zone bench stopped before printing its row.
The pump gives 168 uA up and 120 uA down at vctrl = 0.6 V. The sink's
cascode takes its gate from bp, 0.587 V here, which leaves the sink's drain
(xn) at 48 mV, deep in triode (0.28 to 0.32 V at fast_hot_low). The net
charge is +7.4 to +15.3 fC a cycle over the whole sweep of -20 to +20 ps,
+11.35 fC at zero error, so the zero crossing lies outside the sweep
(near -57 ps by extrapolation) and the bench raises. The slope itself
holds up. The bench's own functions, run by hand on its sweep tables, give
a smallest gain share of about 1.34, so it is the static offset that fails
here, not the dead zone.

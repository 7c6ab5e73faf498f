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
     - 2139.0
   * - vco
     - vco, coil, bias, qdiv as load
     - 1
     - 1114.5
   * - divider
     - qdiv, div2, div8, obuf with lane loads
     - 1
     - 1100.7
   * - qdiv_trim
     - qdiv's trim banks
     - 1
     - 687.5
   * - band_temperature
     - vmon, vco, coil, qdiv, bias
     - 1
     - 659.5
   * - duty
     - qdiv, obuf with lane loads
     - 8 mismatch samples
     - 423.4
   * - dead_zone
     - ref_in, pfd, cp, lpf, vmon
     - 1
     - 366.1

signoff sim takes no single mismatch sample, so quad runs its first two.
band_temperature sweeps the temperature itself, but it picks the band at
the corner's temperature, so it runs at every crossing. At slow_cold that
checks a band picked cold. The whole-loop benches (loop, lock_short, settle,
startup, model) were not run at the crossings. The run took 6490.7 CPU-s in
71 minutes on two cores. A whole signoff run shared the machine with it, so
the times above are from a loaded machine.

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
     - **7.8**
     - 9.6
     - 9.2
     - 9.6
   * - divider, lowest input passed (GHz)
     - at most 7.0
     - 6.2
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
     - 0.3598
     - 0.3672
     - 1.222 (**stretch missed**)
     - 0.3595
   * - quadrature error before trim (deg)
     - reported
     - 1.0461
     - 1.1808
     - 1.2213
     - 1.0496
   * - lowest duty cycle of I and Q (%)
     - at least 48
     - 49.401
     - 49.418
     - 49.535
     - 49.501
   * - highest duty cycle of I and Q (%)
     - at most 52
     - 50.692
     - 50.769
     - 50.992
     - 50.536
   * - smallest swing at the lane loads, trim at zero (mVppd)
     - at least 600
     - 754.5
     - **549.3**
     - **421.3**
     - 956.1
   * - band held from -40 to 125 C, margin inside vmon (mV)
     - at least 10
     - 16.93
     - 39.08
     - 24.20
     - 38.85
   * - dead zone, smallest incremental gain (share of pump current)
     - at least 0.5
     - 1.230
     - 1.374
     - 1.254
     - 1.327

Where the blocks stop
---------------------

The first crossings run found the feedback divider and the pump short at
slow_cold. Both were mended before the run above. The rows that still miss
stand open and have not been mended.

**Feedback divider (mended).** div2's CML-to-CMOS amplifier is self-biased
and runs on 38 uA at slow_cold against 203 uA at typ. Its 1u/1.5u output
inverter then drove d2 only from 0.28 to 1.08 V, at 58.7 % duty, and div8's
first TSPC stage could not precharge or discharge its n2 node within half a
4 GHz period. Even from an ideal clock that stage divided only up to
3.0 GHz at this crossing, so the first run's divider bench passed no point
there. div8_first now has 5.0 um of clocked width in place of 1.9 um,
div2's output inverter is 4u/6u, and div8's later stages have wider
precharge and evaluate devices. The divider bench now divides from 6.2 to
7.8 GHz at slow_cold, and its highest point at slow_fast_passives rose from
7.8 to 9.2 GHz.

**Pump (mended).** The sink's cascode took its gate from bp and sat in
triode at slow_cold, with xn at 48 mV and 120 uA down against 168 uA up.
That static offset put the zero crossing of the net charge outside the
dead_zone sweep, and the bench stopped before printing its row. The cascode
gate now comes from a replica of the sink and cascode, fed from bp like the
up source, and 0.5 pF from that gate to bp makes it follow the kick that an
up pulse gives bp. dead_zone now runs at every crossing, with a smallest
gain share of 1.230 at slow_cold.

**Divider at slow_cold (open).** divider_max still misses at slow_cold. The
bench steps from 7.8 GHz to 8.8 GHz, and 8.8 GHz slips. A copy of the deck
run outside the record divided up to 8.4 GHz, above the oscillator's
highest frequency there (8.189 GHz), so the divider now covers the lock
range at this crossing but has less margin above it than the row asks
for.

**Output swing at fast_hot_low and slow_fast_passives (open).** The lane
loads see 549.3 to 638.1 mVppd at fast_hot_low (4 of 8 samples below 600)
and 421.3 to 491.5 mVppd at slow_fast_passives (all 8 below). The CML tails
are fixed currents mirrored from iref, while every CML load is rppd, whose
sheet resistance is about 10 % lower at bcs. The loss compounds through
qdiv, its pre-driver and obuf, and the steering at each stage is weaker at
125 C. The divider bench shows the same loss with the I bank full
(429 mVppd at slow_fast_passives, 562 mVppd at fast_hot_low). A tail bias
set by a voltage across an rppd resistor, or a replica loop that holds the
swing, would make the swing track the loads.

**Quadrature trim at slow_fast_passives (open).** The XOR's gain falls with
the swing, and sample 1 raised err_trim. Its slope fell to 0.96 mV/deg
(3.1 to 4.4 mV/deg at slow_cold and fast_slow_passives), so its 8.3 mV
XOR-side offset became 8.7 degrees, and the four state searches ended at
-46.7, -36.9, +40.7 and +30.5 codes, beyond the bank's 31. The trimmed
error (1.222 deg) meets the 2.0 degree row and misses the stretch row. At
fast_hot_low, sample 1's worst state search ended at 30.0 codes, one code
short of err_trim, with a slope of 1.6 mV/deg. The trim searches are extra
lines of the record (``quad.err_trim`` and ``quad.state_code_worst`` for
each sample). Because the XOR's gain follows the swing, this case is tied
to the one above.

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
     - CPU-s, all its crossings
   * - lock_short
     - every analog block, ten cycles of the whole loop at 240 and 250 MHz
     - 2, at slow_cold and slow_fast_passives only
     - 2640.3
   * - quad
     - qdiv, div2, div8, qed, obuf with lane loads, bias
     - 2 mismatch samples
     - 1991.1
   * - divider
     - qdiv, div2, div8, obuf with lane loads, bias
     - 1
     - 2304.7
   * - qdiv_trim
     - qdiv's trim banks with div2, obuf and bias
     - 1
     - 1629.6
   * - duty
     - qdiv, div2, div8, qed, obuf with lane loads, bias
     - 8 mismatch samples
     - 790.6
   * - swing_reference, vco, band_temperature, dead_zone
     - as in the earlier runs
     - not rerun
     - 15.7 and 2140.1 in the earlier runs

The run above (``python3 -m dawnquad.crossings run --bench lock_short
--bench quad --bench divider --bench qdiv_trim --bench duty -j 8``) took
9356 CPU-s on eight cores after div2's tails were widened and the whole-loop
decks started div2 set apart. lock_short runs only at the two crossings
with the least headroom (ss and 1.14 V, cold with wcs passives and hot with
bcs passives). swing_reference, vco, band_temperature and dead_zone were not
rerun: the blocks they hold and the bias lines they take did not change
since their runs, so their lines in ``runs/crossings.csv`` come from the
earlier runs and say so. The settle, startup, model and loop benches were
not run at the crossings.

Results
-------

Every figure comes from ``runs/crossings.csv``, after the swing reference,
div2's mirrored converter and wider tails and qed's comparator holds went
in, except the quad rows. Those come from a later run of the quad and
quarter benches alone, after the second trim search went in
(``python3 -m dawnquad.crossings run --bench quad --bench quarter --folder
build/crossings_trim --csv runs/crossings_trim.csv -j 8``, 5,979 CPU-s),
with eight quad samples at slow_fast_passives and two elsewhere. Those of the
benches that hold qdiv are extracted (qdiv from its layout, the other
blocks as schematic), lock_short, swing_reference and dead_zone are
schematic. Sampled rows give the worst sample.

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
     - 9.2
     - 9.6
     - 9.6
     - 9.6
   * - divider, lowest input passed (GHz)
     - at most 7.0
     - 6.2
     - 6.2
     - 6.6
     - 6.2
   * - trim range up / down (deg)
     - at least 6
     - 8.32 / 8.23
     - 6.25 / 6.20
     - 6.31 / 6.27
     - 8.36 / 8.27
   * - largest trim step (deg)
     - at most 0.35
     - 0.324
     - 0.233
     - 0.233
     - 0.331
   * - trim reversals
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - quadrature error after trim (deg)
     - at most 2.0 (stretch 1.0)
     - 0.5086
     - 0.3624
     - 0.3083
     - 0.5019
   * - quadrature error before trim (deg)
     - reported
     - 0.1635
     - 0.3570
     - 0.5316
     - 0.3158
   * - err_trim in the quad samples
     - low
     - 0 of 2
     - 0 of 2
     - 0 of 8
     - 0 of 2
   * - smallest XOR-side offset that raises err_trim, share of what xofs cancels
     - at least 1
     - 2 (the search's top)
     - 1.779
     - 1.459
     - 2 (the search's top)
   * - lowest duty cycle of I and Q (%)
     - at least 48
     - 49.388
     - 49.317
     - 49.078
     - 49.475
   * - highest duty cycle of I and Q (%)
     - at most 52
     - 50.726
     - 50.598
     - 50.676
     - 50.561
   * - smallest swing at the lane loads, trim at zero (mVppd)
     - at least 600 (target 660)
     - 837.4
     - 630.4
     - **453.1**
     - 1145.5
   * - ten cycles from lock, ratio (240 / 250 MHz)
     - 31.95 to 32.05
     - 32.020 / 32.019
     -
     - 32.024 / 32.025
     -
   * - ten cycles from lock, vctrl correction (mV, 240 / 250 MHz)
     - at least 1.0
     - 16.2 / 16.8
     -
     - 15.8 / 16.4
     -
   * - vctrl ripple (mV, 240 / 250 MHz)
     - at most 5
     - 1.46 / 1.33
     -
     - 1.27 / 1.18
     -
   * - power (mW, 250 MHz)
     - reported here
     - 27.14
     -
     - 28.97
     -
   * - swing reference, largest line error (%)
     - at most 3
     - 0.90
     - 1.19
     - 0.91
     - 1.39
   * - swing reference, settling from pd (us)
     - at most 1.63
     - 0.306
     - 0.288
     - 0.346
     - 0.253
   * - swing reference, loop margin (deg)
     - at least 45
     - 71.6
     - 80.9
     - 81.5
     - 69.3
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

quad_error_stretch held at every crossing. At slow_fast_passives the worst
state search of the first pass ended 20.8 codes from zero (sample 4), and
the XOR's gain lay at 1.01 to 1.29 mV a degree over the eight samples.

What the crossings showed
-------------------------

**Swing (mended at three crossings, open at one).** Every CML tail was a
fixed copy of iref while every CML load is rppd, so the swing followed the
sheet resistance. The swing reference in bias now holds half of vdd across
an rppd resistor as wide as qdiv's loads and feeds div2, qed and both
buffers from it (the buffers at 7/6 of its current). fast_hot_low went from
549.3 to 630.4 mVppd and the CI's slow corner to 660.4 (duty bench, 8
samples). slow_fast_passives rose from 421.3 to 453.1 mVppd and still
misses 600: qdiv's own latch swing saturates there, its tails and those of
obuf and the XOR sit below their Vdsat, and the attempts recorded in
``doc/failures.rst`` (more buffer current, qdiv at a share of the reference,
qdiv on iref, a four times wider obuf tail) each gave up more elsewhere or
too little. qdiv's pre-driver pair at twice its width gave about 90 mVppd
more in a copy of the deck, which needs qdiv drawn again. It stays listed.

**qdiv on the reference (reverted).** On the reference, qdiv drew 62 uA at
slow_fast_passives and stopped dividing at the low end: the divider's
lowest passing input rose to 7.4 GHz, and in lock_short fb never left its
first level at either reference end. qdiv's clock devices are its tails, so
its range follows their current and not the swing. Its line went back to
iref, and the divider then passes 6.6 GHz there.

**lock_short at slow_fast_passives and 240 MHz (mended in the bench).**
In the earlier run fb fell once at 3.35 ns and never rose again within the
start run's 6.67 ns. The oscillator ran at 7.68 GHz with 0.85 V peak and
qdiv was at full swing by 2.25 ns, but div2's latches started exactly
balanced, grew only from the transient's numerical residue and reached full
swing at 5.5 ns. The whole-loop decks now start div2's master latch set
apart, as qdiv's, and the bench meets its rows at both reference ends
there.

**Divider at slow_cold (mended).** div2's self-biased converter starved
cold. It now runs on a copy of div2's own bias, and the chain passes
9.2 GHz there (7.8 before).

**Quadrature trim at slow_fast_passives (mended).** The XOR's gain follows
the swing, and there the XOR moves by only about 6 mV across the whole trim
bank. The first trim search runs with xofs at 16, so a sample whose
XOR-side offset exceeds that travel puts both chop states of one swap state
beyond the bank. In a signoff sim of 32 quad samples at that crossing,
samples 22 and 24 (offsets of 8.5 and 7.1 mV) raised err_trim although their
mean codes trimmed to 0.24 and 0.40 degree. dq_ctrl now searches xofs at the
mean code of a search that ended at the bank's end and runs the four
searches once more, and those two samples then trimmed to 0.016 and 0.068
degree with err_trim low. The quad bench also finds the smallest
XOR-side offset that makes the searches raise err_trim, as a share of what
xofs cancels. It lay at 0.46 to 0.61 there before the change and at 1.46
or more after it (row quad_offset_reach_passives in
``crossings/crossings.toml``, eight samples).

**Tail headroom (met in div2, open elsewhere).** The plan asks for 50 mV of
Vds above Vdsat in every CML tail at ss, 125 C and 1.14 V with bcs passives.
At the worst instant of a transient, div2's tails, four times wider at the
same current, keep 67 mV. qdiv's clock devices sit 134 and 176 mV below
Vdsat, its pre-driver tails 107 mV, the XOR tails 81 mV and obuf's tail
87 mV, and most already did on the fixed 50 uA. Their tail nodes need to
rise, which for qdiv means a new layout (attempts in ``doc/failures.rst``).

The first crossings run, before these changes, also found the pump's sink
cascode in triode at slow_cold, mended then with a replica bias; dead_zone
has run at every crossing since.


Quarter-rate benches
--------------------

The quarter-rate benches and the divider, whose range sweep now runs with
the quarter path on, ran at the four crossings on the circuits of commit
ae50288 with the bench code of dfff3de (``python3 -m dawnquad.crossings run
--bench quarter --bench quarter_duty --bench quarter_trim --bench divider
--folder build/crossings_quarter --csv runs/crossings_quarter.csv -j 7``,
10,245 CPU-s in 1757 s). quarter runs 2 mismatch samples and quarter_duty 8
at each crossing, with qdiv from its extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - divider, highest input passed (GHz)
     - at least 8.8
     - 8.8
     - 9.6
     - 9.6
     - 9.6
   * - divider, lowest input passed (GHz)
     - at most 7.0
     - 6.2
     - 6.2
     - 6.6
     - 6.2
   * - quarter rate: quadrature error after trim (deg)
     - at most 2.0 (stretch 1.0)
     - 0.328
     - 0.168
     - 0.393
     - 0.292
   * - quarter rate: quadrature error before trim, sample 1 (deg)
     - reported
     - 1.033
     - 1.900
     - 2.301
     - 0.731
   * - quarter rate: duty cycle of I and Q (%)
     - 48 to 52
     - 49.46 to 50.72
     - 49.61 to 50.59
     - 49.58 to 50.65
     - 49.43 to 50.88
   * - quarter rate: smallest swing at the lane loads (mVppd)
     - at least 600
     - 942.5
     - 778.7
     - 596.7
     - 1380.6
   * - quarter trim range up / down (deg)
     - at least 6
     - 8.82 / 8.80
     - 6.56 / 6.55
     - 6.80 / 6.79
     - 8.43 / 8.59
   * - largest quarter trim step (deg)
     - at most 0.35
     - 0.329
     - 0.236
     - 0.245
     - 0.339

Every row is met except the quarter-rate swing at slow_fast_passives, the
crossing where the half-rate swing already misses. The same partly steered
stages set it there (ss, 125 C and 1.14 V with bcs passives), and it stays
in ``signoff/pending`` under case_crossings. The divider passed 8.8 GHz at
slow_cold, the top of the range the bench asks for.


Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it, working concrete cases by hand and by small calculations. A second reading
of the plan and the specification added four cases (R12 to R15), and the
review of the first closed loop on transistors added R16 to R25, and the
review of the controller, the model and the drawn divider added R26 to R34,
the review of the built specification and of the plan beyond it added
R35 to R40, and the review after the quarter-rate phase set added R41 to
R49, and a run at the crossings added R50 and a power count R51. Each finding below names the failing case, how bad it is, what
was done, and the test or run that covers it. Where that test belongs to a part that is not built yet, the
table says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Lock detect is blind to a railed loop. A band 0.05 to 0.1 step short
       leaves vctrl at a rail with the oscillator up to 0.9 % off, and a 32-clk
       window still counts 64 +/- 1, so lock rises and neither retry nor loss of
       lock fires.
     - breaks the specification
     - vmon block: two clocked comparators flag vctrl below 0.35 V or above
       vdd - 0.35 V. Lock needs vctrl inside the window, and a flag for two
       windows moves the band one code towards the centre.
     - vmon is transistors in the ``loop`` and ``lock_short`` benches. The
       ``logic`` bench runs a band 0.071 and 0.073 step short on either side
       and a drift in tracking (logic_bench). The start-up model case with
       the curve shifted half a step ran outside CI (``python3 -m
       dawnquad.startup cases``, slow, 240 MHz) and is not a recorded target
       yet.
   * - R2
     - Tracking brings back the comparator offset. 8 to 11 mV of offset on a
       small StrongARM is 2 to 3 degrees, so a drift of 2.5 degrees after
       calibration stays uncorrected.
     - breaks quad_error in tracking
     - 5-bit comparator offset trim searched with the inputs shorted during
       the band search, and large input devices (sigma at most 1.5 mV).
     - qed carries the trim in the transistor loop. The ``logic`` bench case
       with a 3 degree offset and 3 degree drift ends at 0.08 degree. The
       ``quad`` bench prints, for each mismatch sample, the ofs code that
       dq_ctrl's shorted-input search picks and the comparator's offset
       left after it. Its threshold searches at ofs 16, which gave the
       offset before the search, were dropped for the CI budget after the
       swing reference. With the preamplifier ahead of the chopper the
       figure after the search is the preamplifier's own offset (-2.3 to
       +2.3 mV over 24 samples, extracted qdiv), which the four-state
       search cancels (R26, R31).
   * - R3
     - A missing reference stops clk with lock high while DN rails vctrl.
     - breaks the specification
     - Watchdog in the fb domain drops lock within 16 fb cycles; lol and
       LOLCOUNT are set when clk returns.
     - ``logic`` bench case with clk stopped for 1 us: lock falls within 11 fb
       cycles and LOLCOUNT counts one.
   * - R4
     - Phase margin 54.2 to 55.0 degrees at slow with C1/C2 = 25.
     - breaks phase_margin
     - C1/C2 = 40 with the load that vctrl carries counted in C2 (R
       14 kOhm, C1 24 pF). The plan counted 0.12 pF; an .ac of the
       schematic at typical found 0.26 pF, so C2 is drawn at 0.34 pF
       instead of 0.48 pF.
     - ``model`` bench at every corner and both reference ends
       (phase_margin), with the filter fitted from an .ac at vctrl.
   * - R5
     - Band overlap about 23 % at slow with a varactor of 1.5 steps.
     - breaks vco_band_overlap
     - Varactor sized for 1.8 steps at typical.
     - ``vco`` bench at every corner (vco_band_overlap), and once at the
       four crossings of ``make crossings`` (``doc/crossings.rst``).
   * - R6
     - The crossover falls to 2.0 to 2.5 MHz for most lock points, because a
       smooth varactor loses gain away from its peak.
     - breaks loop_bandwidth
     - Three varactor slices with staggered gate biases hold Kvco near
       220 MHz/V over vsearch +/- 0.2 V, and R is set from the exact crossover.
     - ``model`` bench at typical and 245 MHz (loop_bandwidth). The
       varactor gives 230 to 300 MHz/V at the lock points, not 220 +/- 10 %,
       so R was redrawn from the fitted gain (see Design failures). No
       reference sweep target is built; the model bench runs at both
       reference ends at every corner.
   * - R7
     - A 1.2 us whole transistor run and a quad search of 14 transients a
       sample put CI far over 30 minutes.
     - degrades the CI aim
     - The whole loop runs 0.5 us after its step with a 90-minute time-out,
       and the quad bench takes its decisions from a few transistor runs.
       signoff starts the benches in the order of the specification's rows,
       so the loop cannot start first as the plan has it, and starts once the
       vco, divider, model, startup and settle runs ahead of it have freed
       the cores.
     - Bench times in the README's CI budget table.
   * - R8
     - A dump node held at a fixed voltage shares about 13 fC a cycle with
       vctrl 0.26 V away, so lock settles 65 ps late and lock_short corrects
       the wrong way.
     - breaks lock_short_correction
     - A unity-gain buffer drives the dump node to vctrl; the hold switch
       ties vctrl to vsearch.
     - ``lock_short`` at every corner (lock_short_correction), and the
       ``spur`` bench's static offset at every corner and both reference
       ends. The vsearch +/- 0.25 V target is not built.
   * - R9
     - The quad and duty benches leave out div2 and its dummy and qed, so
       qdiv runs 35 to 45 % lighter and duty error reads 1.4 times low.
     - breaks the bench rule for four rows
     - Both benches carry div2 with its dummy, div8's first stage, obuf with
       lane loads and qed.
     - ``duty`` and ``quad`` carry these loads at every corner. Run once
       at slow with ``--unloaded`` on the extracted qdiv (signoff sim, 8
       samples): the unloaded duty bench reads the worst duty error 1.1 to
       1.2 times low (0.63 against 0.76 %) and the smallest swing 61 mV high
       (699.7 against 638.9 mVppd), and the loads move the untrimmed skew by
       -0.14 to -0.26 degree and take 7 to 8 % off the XOR's slope. The
       trimmed error follows the detector in both (0.79 unloaded, 0.82
       degree loaded).
   * - R10
     - A trim that saturates on one side raises no error (thresholds +40
       and +16 give a mean of +23, five steps off).
     - breaks the saturating-trim requirement
     - err_trim when any of the four searches ends at +/-31 with its last
       decision pointing outward, and again after the second search (R50).
     - ``logic`` bench case with the null at +34.7 raises err_trim, and so
       does the tracker at +31.
   * - R11
     - A 0.4 degree step and a single 5 ns pole leave up to 0.5 degree of
       residual error and ripple, touching the 1.0 degree stretch row.
     - degrades a margin
     - 0.25 degree step and a two-pole average of about 10 ns, 12 clk a
       decision.
     - ``quad`` bench and the quad_error_stretch row at every corner.
   * - R12
     - Normal acquisition after hold falls can keep vctrl near a rail for
       two vmon windows at slow, so the retry moves a band that would have
       locked and err_band is raised.
     - breaks start-up at slow
     - dq_ctrl ignores vmon for 2 us after hold falls and after the
       reference returns.
     - ``logic`` bench cases with phase errors of +/-0.95 period and a
       stopped reference. The start-up model cases near +/-1 period ran
       outside CI and are not a recorded target yet (case_vmon_blanking).
   * - R13
     - A band chosen at -40 C runs out of control range at 125 C, because
       the varactor threshold falls by about 0.115 V while its gate biases
       come from fixed dividers.
     - breaks tracking over temperature
     - Not seen in the design as built. With vco, coil and qdiv at typical
       process and 1.20 V, a target half a step above band 7's centre needs
       vctrl 0.776 V at -40 C and 0.763 V at 125 C, and half a step below
       0.434 V and 0.420 V. The varactor alone would push vctrl up by 12 to
       28 mV, but the rest of the tank rises in frequency with temperature
       and more than cancels it.
     - ``band_temperature`` bench at every corner (see R20 and R22).
   * - R14
     - The polarity of dec and ofs was undefined between qed and the trim
       logic, so a reversed reading drives the trim to +/-31.
     - breaks quad_error
     - qed defines it: with chop and short low, dec is high when Q lags I
       by more than 90 degrees, chop high inverts it, and a higher ofs code
       raises the comparator's threshold (code 16 adds nothing). The quad
       bench must feed the transistor comparator's decisions to the RTL.
     - qed block runs (Q late and early, chop 0 and 1), the ``quad`` bench
       with the RTL's searches in Verilator on the transistor detector's
       decisions, and ``make quad-cosim`` with the RTL through d_cosim.
   * - R15
     - The divider bench leaves out the output buffers that load qdiv, so
       its range reads high.
     - breaks divider_max in start-up
     - The ``divider`` bench carries both obuf instances with their lane
       loads and div2's dummy input on Q.
     - ``divider`` bench at every corner.
   * - R16
     - The trim banks on the latch outputs move the skew by only +/-0.4
       degree, because the slave follows a late master edge.
     - breaks quad_error
     - A CML pre-driver per phase inside qdiv carries the banks. obuf is one
       4 mA stage driven by it.
     - ``qdiv_trim`` at every corner (qdiv_trim_up, qdiv_trim_down), on the
       extracted qdiv, and the ``quad`` bench, whose code search moves the
       skew through the banks on each mismatch sample.
   * - R17
     - vctrl carries 20 to 35 mV of ripple at twice the oscillator frequency
       from the varactor channels.
     - costs margin on lock detect and spur
     - A 2 kOhm rppd and 75 fF cap_cmim filter between vctrl and the
       varactor channels.
     - ``lock_short`` prints the ripple at every corner (project row ripple,
       at most 5 mV).
   * - R18
     - The loop settles 16 ps early from the pfd's reset pulses, and nothing
       shows the pump's charge against phase error near zero.
     - risks a dead zone at fast
     - None to the circuit. The charge is measured.
     - ``dead_zone`` at every corner (project row dead_zone, smallest
       incremental gain at least 0.5 of the pump current), and the
       ``spur`` bench's static offset and net charge at every corner and
       both reference ends.
   * - R19
     - The vco bench fed the tail and varactor biases from ideal sources.
     - costs margin on vco rows
     - The vco bench takes them from the bias block and the 50 uA reference.
     - ``vco`` bench at every corner.
   * - R20
     - A band held over temperature was run at typical process only.
     - leaves a mode unverified
     - See R22.
     - ``band_temperature`` at every corner.
   * - R21
     - A varactor filter pole at 60 MHz costs 7 degrees at twice the loop
       gain, and an uncounted filter shunt lets C2 grow to 0.74 pF.
     - breaks phase_margin
     - The pole sits above 280 MHz at slow, the filter's shunt is counted
       in the 0.6 pF, and the model carries the pole.
     - ``model`` bench at every corner and both reference ends, with the
       pole fitted.
   * - R22
     - A band accepted at -40 C can be lost at 125 C in tracking, and at
       slow vmon's window leaves little room.
     - breaks tracking over temperature
     - Lock is accepted only inside a window 45 mV inside vmon's thresholds
       (narrow), else the retry. The varactor covers 1.68 steps at slow.
       The plan's 30 mV window left 0.65 mV at slow (see Design failures).
     - ``band_temperature`` at every corner (project row, at least 10 mV),
       and the ``logic`` bench case with a band 0.7 step off.
   * - R23
     - A 1 fF bank step cannot be drawn, and the plan's node pole fell below
       the clock.
     - breaks the trim range or costs swing
     - Bank bits sized from a differential .ac of drawable units, a 250 ohm
       pre-driver, the pole at 4.47 GHz with the whole bank on.
     - ``qdiv_trim`` (qdiv_trim_step, qdiv_trim_monotonic) and ``divider``
       at trim 31 and 63, which prints the swing, both on the extracted
       qdiv, whose bank units are drawn at the schematic's sizes, and the
       ``duty`` bench's output_swing row at trim 0.
   * - R24
     - adc_bridge places a model edge up to one step late, and a three-point
       fit gives one gain for a varying Kvco.
     - costs margin on settle and agreement
     - The model's fb is drawn from the oscillator's phase over 32, so no
       edge waits for a time point (adc_bridge and XSPICE dividers gave
       about 1 ps of jitter at 2.5 ps steps). Reruns at half the step, a
       five-point fit, and the model aligned to the transistor run's first
       feedback edge.
     - ``settle`` and ``loop`` print the half-step difference.
   * - R25
     - Fits repeated in every mode put CI past its aim.
     - misses the 30-minute aim
     - Each fit measures only the points its row needs, the band search
       sweeps four bands and then the few around its estimate, the start runs
       correct vctrl before the first reference edge, and the loop runs its
       transistor loop before its fits.
     - The README's CI budget table.
   * - R26
     - The detector's two largest offsets lay outside its only swap: the XOR
       cells' own offset (-4.0 to +3.2 mV at slow) and the comparator's kick
       onto the filter (-4.2 to +2.8 mV). The two-state search landed on
       their difference, 2.61 degrees at slow sample 1.
     - breaks quad_error
     - An input swap at both XOR cells' quad gates, nested around the
       comparator's swap, four interleaved searches whose mean cancels every
       static offset, and a preamplifier that keeps the kick off the filter.
     - ``quad`` at every corner, 8 samples, extracted qdiv, printing both
       offsets per sample (worst trimmed 0.29, 0.82 and 0.22 degree at typ,
       slow and fast in the ``.ci/run`` of bbd368b). The ``logic`` bench's
       four offset cases. The closed trim on transistors (``make
       quad-cosim``, typ sample 1, extracted qdiv, from +3.0 degrees at code
       0): dq_ctrl through d_cosim ran the offset search (ofs 20), the four
       interleaved searches, the xofs search (xofs 25) and one tracker step
       in 8.96 us of transistors, and ended at code -11. The four states
       ended near -21, -19, -1 and -3, each at its own threshold, and their
       mean at -11. A sweep of the same sample crosses quadrature at -11.31
       (the run's own sweep at 50 steps a drive cycle; -11.26 at the 25 that
       the quad bench now takes), and the worse of the two swap states is
       0.076 degree at -11. The run took 3830 s of one core
       (``runs/quad_cosim.csv``, doc/failures.rst).
   * - R27
     - The quad bench stopped on a third of its runs: thresholds beyond the
       +/-8 mV searched, and 'Timestep too small' in the threshold runs.
     - hides a binding row
     - The threshold search widens on the side the comparator's sense points
       to until it brackets, and fails with the levels tried if it never
       does. The stop was a late regeneration near threshold at a 0.2 ns
       step ceiling. The comparator runs now take 50 ps.
     - ``quad`` in ``signoff/dawnquad.toml``, 24 runs ending.
   * - R28
     - vctrl dips about 50 mV for about 150 ps at every reference edge.
     - costs spur margin and pump noise
     - The spur bench takes the varactor node's whole waveform at lock over
       whole reference cycles, its harmonics through Kvco at the lock
       point. The noise bench weighs the pump's .noise by its measured
       on-time. Equal switch timing is not built.
     - ``spur`` and ``noise`` at every corner and both reference ends
       (reference_spur, jitter), and the lock transient's zoom of three
       reference cycles (``doc/lock_transient.png``).
   * - R29
     - The whole loop started 12 minutes into the check, and the vco fault
       reran three long runs after the rows.
     - risks the landing itself
     - The locked rows list the longest runs first. The circuit fault is a
       slip in vmon's step resistor, caught by ``band_temperature`` (three
       runs of about 100 CPU-s) in place of the vco bench.
     - The README's CI budget table.
   * - R30
     - The README's plots predated the circuits they showed.
     - misleads the reader
     - ``make plots`` draws from the tables of the whole ``signoff run``
       when they exist and prints what it read. The lock transient shows the
       offset and vctrl averaged over each reference cycle and a zoom of the
       pump's glitch.
     - ``make plots``, the run named beside each plot in the README.
   * - R31
     - With only the comparator's trim, the tracker's four thresholds sit
       +/-(e + c) and +/-(e - c) about the null, so a drift after lock is
       left inside a dead band as wide as the XOR's offset.
     - breaks quad_error in tracking
     - xofs, a current DAC into the XOR loads between the two swaps, is
       searched after the trim search. The tracker steps on the summed vote
       of the four states and holds on a tie.
     - ``logic`` bench offset cases (+/-3 degrees on each side, +/-3 degree
       drift): the tracker ends within 0.21 degree. ``quad`` runs eight
       tracker steps on each sample's plant and holds within a step.
   * - R32
     - Each state's search must reach its own threshold, |e| + |c| from the
       null, within the bank's range.
     - breaks the trim's range and err_trim
     - The comparator's trim stays in the band search. The bank covers
       +/-31 codes.
     - ``quad`` prints each state's code. The largest was 16.9 codes (slow
       sample 1), and err_trim stayed low in all 24 samples.
   * - R33
     - Steering the lower pairs' currents between two quads would cancel only
       about a third of the XOR's offset.
     - breaks the error budget
     - The swap is made by PMOS switches on the AC-coupled side of one
       quad's gates, with the same structure for I and Q. It adds about
       25 fF to each lane line, against the 20 fF planned.
     - ``duty`` at every corner with the new detector (smallest swing
       638.9 mVppd at slow, duty 49.34 to 50.76 %), and ``quad``. What the
       switches' own mismatch leaves is the largest part of the trimmed
       error (-0.50 to +0.76 degree at slow).
   * - R34
     - The check could not stay within 60 minutes on the slower machine.
     - misses the CI aim
     - Budget by total CPU over 8 cores plus the fault tail. lock_short
       starts from its own fit of the oscillator with one start run, about
       half its CPU time before.
     - The README's CI budget table. The ``.ci/run`` of 75d224e took
       3025 s here, lock_short 269 to 315 s a run. With the quad bench's
       clock runs at 25 steps a drive cycle the ``.ci/run`` of bbd368b took
       2881 s, the whole loop's one run 2524 s of it. Scaled by that run's
       58 minutes on the slower machine before the detector grew, the check
       there is about 66 to 77 minutes, at the 75-minute aim with no
       margin. With the noise, spur and flow benches the ``.ci/run`` of
       829d65c took 3740 s here, set by the total CPU; the slower machine
       would take about 86 minutes, over the aim, which stays open.
   * - R35
     - A swing reference set to give the old tail currents at typical would
       leave the CI's slow corner below 600 mVppd. At ss, 1.14 V and 125 C
       it gives 0.95 of the old typical I*R, between the 0.92 that measured
       421 to 492 mVppd at the crossing with fast passives and the 1.12 that
       measured 637 at slow, because the incomplete switching at the hot,
       low-supply end compounds over three stages. The XOR's gain, and with
       it err_trim, follows the swing.
     - breaks output_swing at slow, risks quad_error
     - A swing reference in bias holds half of vdd across a 10 kOhm rppd
       resistor as wide as qdiv's loads, and mirrors its current to div2
       and qed (60 uA at typical) and to each obuf (70 uA, 7/6 of it, set
       where the swing is smallest). qdiv stays on iref, because on the
       reference it drew 62 uA at ss, 125 C and 1.14 V with bcs passives and
       stopped dividing there. div2's CML-to-CMOS stage runs on a mirror of
       div2's bias, and qed's XOR-side DAC copies the referenced current
       through a self-cascode.
     - ``swing_reference`` at every corner (rows swing_reference_error,
       _settle and _margin) and at the crossings; ``duty`` and ``quad`` at
       every corner; ``make crossings`` (``runs/crossings.csv``,
       ``doc/crossings.rst``). The worst of 8 samples gave 660.4 mVppd at
       slow (duty bench) and 453.1 mVppd at ss, 125 C and 1.14 V with bcs
       passives, which
       stays listed in ``signoff/pending`` (case_crossings) with its
       attempts in ``doc/failures.rst``. Of the tails' 50 mV of headroom
       there, div2's tails have it after a fourfold widening (+67 mV at the
       worst instant). qdiv's, the XOR cells' and obuf's miss it, with three
       attempts in ``doc/failures.rst``. Their fix raises the tail nodes and
       needs qdiv drawn again, so it stays in case_crossings.
   * - R36
     - Quarter-rate pre-drivers hung on div2's 1.15 kOhm latch nodes would
       stop div2 below the lock range at ss, -40 C and 1.14 V. The
       CML-to-CMOS stage sits on the slave, not the master.
     - breaks the divider range at quarter rate
     - Small buffers on both of div2's latches, off at half rate, drive the
       quarter pre-drivers, and a matched dummy of the CML-to-CMOS stage goes
       on the master. Built: 4u buffers on 80u tails, off at half rate, and
       the converter's dummy on the master. div2's converter, which starved
       cold at half rate too, now runs on a mirror (R35).
     - ``divider`` runs its range sweep at quarter rate, at every corner
       and at the crossings (``runs/crossings_quarter.csv``). The buffers'
       offsets then showed up as quarter-rate duty error, which obuf's input
       coupling removes (R37).
   * - R37
     - obuf's idle input pair puts qdiv's 4 GHz on the lanes at quarter rate
       and loads the lane lines at half rate, and twice qdiv's unit for a
       quarter trim step gives 0.35 to 0.47 degree a step, because qdiv's
       nodes sit at an omega RC of 0.65 to 0.86.
     - costs duty and swing margin, misleads on the bank
     - The idle pair is isolated by a cascode that rate turns off (0.002
       mVpp of 4 GHz on the lanes in obuf's sizing bench), since stopping
       qdiv's pre-drivers would need qdiv drawn again. qpre's bank is sized
       from omega R / (1 + (omega R C)^2) at its own node. The quarter chain
       is near sinusoidal at 2 GHz, so its offsets became duty error (1.4 %
       rms at typ DC-coupled), and obuf now takes qpre through coupling
       capacitors, with a 40u pair and qpre at 330 ohm to keep the slow
       swing (doc/failures.rst).
     - ``quarter_duty`` at every corner, 8 samples: 49.37 to 50.75 % and
       at least 691.5 mVppd. ``quarter_trim`` (project rows): at least 6.41
       degree each way and at most 0.332 degree a step over the three
       corners, no reversals. Runs of ``signoff sim`` on the circuits of
       ae50288.
   * - R38
     - Held per-rate codes reapplied without a search leave a stale code
       after a rate change in frozen mode, the registers have no room for
       a second rate's codes, and lock would stay high during the search.
     - breaks quad_error after a rate change, misleads on lock
     - Every rate change runs both searches, lock is held low until they
       end without counting a loss of lock, a page bit in CTRL selects which
       rate's codes addresses 3 and 7 show, and each rate has its own
       err_trim. Built in dq_ctrl, with lock held low from acceptance when
       a rate change is pending, so that a wake-up at the other rate gives
       no lock pulse.
     - The ``logic`` bench's six rate cases (a change with a 3 degree drift
       in tracking and in frozen mode, a rate asked for in start-up,
       power-down at quarter rate with wake-ups at both rates, a quarter
       search that saturates, the page registers), each counting lock's
       rising edges where the rate changes at start-up or wake-up. The
       ``quarter`` bench at every corner, 8 samples, extracted qdiv: worst
       trimmed error 0.418, 0.349 and 0.349 degree at typ, slow and fast.
       The closed quarter-rate trim on transistors (``make quad-cosim
       RATE=quarter``, typ sample 1, extracted qdiv, circuits of b09584a,
       which d2717d8 keeps, ``runs/quad_cosim_quarter.csv``) ran its 11.83 us
       to the end in 7274 s of one core, beside a whole check for most of it:
       CTRL.rate written during start-up, the quarter-rate searches from 7.37
       us, tracking from 10.22 us. dq_ctrl ended at qtrim 4 (ofs 22, xofs 17,
       err_trim 0), and the sweep of the same sample crosses quadrature at
       3.505, within one step; the skew at code 4 is 0.121 and 0.156 degree in
       the two swap states, and 0.011 degree at the end of the closed run. The
       quarter bench's Verilator searches picked the same codes for that
       sample (trimmed error 0.159 degree). An earlier start stopped at 109 ns
       with a timestep too small (doc/failures.rst).
   * - R39
     - The oscillator's noise aim of -112 dBc/Hz at 1 MHz misses at slow
       with the levers first listed. The varactor bias network alone gives
       about -114.6 dBc/Hz at 1 MHz, and with the tank's bound at 125 C the
       total at slow is -108.5 to -111. A 3 % range margin at every
       crossing would need more switched capacitance and a larger varactor,
       which raise Kvco and that noise.
     - misleads on the aim, costs jitter margin
     - The bias network gets its own line in the noise budget, the range
       margin is 1.5 % at both ends at every corner and crossing, and the
       varactor is sized for 1.6 steps at slow at the new step before the
       noise work. Not built yet.
     - The noise bench prints the free-running oscillator at 1 and 10 MHz
       by device group at every corner, with the varactor bias network as a
       group of its own through its frequency-modulation path (signoff sim of
       the noise bench at every corner at 5d4edca: -113.6 and -112.8 dBc/Hz
       at 1 MHz at typical, -112.6 and -111.7 at slow, -115.1 and -114.6 at
       fast, at 240 and 250 MHz). Not built yet: the range margin and the
       varactor sizing come with the oscillator redesign, and the vco bench
       on the drawn oscillator with its layout (``signoff/pending``,
       cell_vco).
   * - R40
     - The oscillator moves by about -195 MHz/V of supply at typical,
       because the varactor slice biases are divided from vdd while the
       channels follow vctrl. A 5 mV supply tone at 10 MHz would move the
       edges by about 2 ps peak.
     - costs the jitter budget in a real supply, unstated to the integrator
     - Slice biases from a supply-independent reference, pushing printed at
       every corner with an aim of 20 MHz/V, and the datasheet's jitter per
       mV of supply noise. Not built yet.
     - The vco bench prints the pushing at every corner (row
       supply_pushing_aim, a stretch row), and the datasheet's supply
       section gives the peak jitter of a 1 mV tone against its frequency
       through the fitted loop (``make supply-plot``, from the ``.ci/run`` of
       dc98ba6). The supply-independent slice biases are not built yet and
       come with the oscillator redesign.
   * - R41
     - Benches shared block fits through a file cache keyed by a digest of
       the deck, so a bench's figures depended on which bench reached a
       deck first, its CPU time in the budget was not its own, and a bench
       run alone or under a fault took another path than in the check.
     - breaks a project rule, misleads on the budget
     - The cache is gone. Every bench runs the fits it needs, and dq_ctrl's
       Verilator harness is compiled by ``make harness`` before the check,
       like the extraction.
     - tests/test_deck.py (every run is made, nothing is copied),
       tests/test_quad.py (a missing or stale harness stops the bench and
       names the target), and the README's CI budget table, taken from each
       bench's own runs.
   * - R42
     - The check was bound by one run and by its total. The whole
       transistor loop's 0.5 us run was a single ngspice process of about
       2,500 CPU-s on the faster machine, and the whole check was 52 times
       the dead_zone yardstick on the slower one.
     - risks every landing
     - The loop bench's phase-step response and its lock error run side by
       side, each from its own preset, and the quad, quarter, settle, model
       and noise benches drop runs and cycles that their rows do not read.
       Both figures are budgeted against the yardstick: the longest run at
       most 22 times it, the whole check at most 40 times. The longest run
       now takes 16.1 times the yardstick (1291 CPU-s against 80 s), which
       meets its aim. The whole check takes 48.2 times it (3856 s), which
       misses its aim by about a fifth.
     - The README's CI budget table (every bench's CPU-s, the longest run,
       the whole check's wall time and the yardstick on the machine that
       ran it), from the ``.ci/run`` of dc98ba6.
   * - R43
     - No bench checked the kit's safe operating area. With the coil's
       centre tap at vdd the tank swings about vdd and reaches about 1.9 V
       at fast, so the pair, the off band switches and the top varactor
       slice exceed the lv MOS model card's 1.6 V on some terminal pairs.
     - breaks the kit's device limits
     - The soa bench counts every MOS terminal pair over the model card's
       own limit at every corner, and lock_short counts the whole IP in
       lock. The fix is the oscillator redesign (current source at the top,
       switch nodes on the tank's common mode, slice biases from a
       supply-independent reference, amplitude held near 1.0 V peak
       differential). Not built yet.
     - Rows safe_operating_area (soa bench) and safe_operating_area_in_lock
       (lock_short), both in ``signoff/pending`` with their figures until
       the oscillator redesign. tests/test_soa.py checks the counter.
   * - R44
     - At ss, 125 C, 1.14 V with bcs passives the lanes get 453.1 mVppd at
       half rate and 596.7 at quarter rate, from headroom: obuf's tail node
       under its Vdsat, the half-rate cascode putting its pair in triode,
       and qdiv's pre-driver tails and clock devices short of 50 mV above
       Vdsat.
     - blocks the release
     - qdiv drawn again with div2 on its own buffers and its pre-drivers off
       at quarter rate, obuf without cascodes, the pre-driver and XOR tails
       on diodes of their own. Not built yet.
     - Not built yet: the crossings run at both rates comes with the output
       chain work (case_crossings in ``signoff/pending``).
   * - R45
     - Biasing the varactor gates from the tank's common mode does nothing
       for their stress, since they are AC-coupled, and would collapse the
       slice stagger and move the lock point by 59 to 86 mV over
       temperature.
     - breaks vco_band_overlap and band_temperature
     - Only the off switch nodes go to the common mode. The slice biases
       stay staggered, on a supply-independent reference. Not built yet.
     - Not built yet: the vco and band_temperature benches on the
       redesigned oscillator. The soa bench already runs at both ends of
       the control range.
   * - R46
     - Widening qdiv's pre-driver pair and adding div2's clock buffers load
       qdiv's latch nodes by 20 to 27 %, which takes qdiv under
       divider_max's 8.8 GHz.
     - breaks divider_max
     - The pre-driver pair stays at 16 um with a wider tail on its own
       diode, and a deck copy must show qdiv_range and the chain before
       qdiv is drawn again. Not built yet.
     - Not built yet: qdiv_range and the divider bench on the redrawn qdiv
       come with the output chain work.
   * - R47
     - Turning qdiv's pre-drivers off saves 4.2 mW, not about 5, and div2's
       new buffers run at both rates, so the plan's power targets fail by
       arithmetic.
     - misleads on the power budget
     - The swing reference's target is set again once every stage steers
       fully at the hot crossing. Not built yet.
     - Not built yet: lock_short's power at both rates on the output chain
       work.
   * - R48
     - A soa run of the whole IP in lock at every corner would cost about
       2,000 CPU-s and cover nothing that the oscillator's worst-swing runs
       do not.
     - costs the CI budget
     - The soa bench runs only the oscillator with its loads at band 0 and
       band 15, each at vctrl 0.3 V and vdd - 0.3 V, and lock_short counts
       from its own transient with no extra run.
     - Rows safe_operating_area and safe_operating_area_in_lock, and the
       soa bench's CPU-s in the README's CI budget table.
   * - R49
     - The random jitter was never estimated at quarter rate, where the
       lanes carry a near-sine with about half the slope at the crossings.
     - unstated to the integrator
     - The noise bench takes the quarter-rate chain's edge noise and prints
       the jitter at quarter rate. Not built yet.
     - Not built yet: row quarter_jitter in ``signoff/pending`` until the
       output chain work.
   * - R50
     - An XOR-side offset beyond the XOR's travel across the bank saturates
       two states' searches at ss, 125 C, 1.14 V, bcs passives.
     - false error
     - A saturated search reruns after an xofs search at its mean.
     - quad_offset_reach, quarter_offset_reach, logic case
       offset_beyond_travel
   * - R51
     - The power rows count the analog top alone. With dq_ctrl (4.8 mW
       routed) the IP draws 43.8 mW at typical and quarter rate.
     - breaks power
     - CTS on buf_2 and buf_4, and qdiv's Q pre-driver and div2's dummy off
       at quarter rate.
     - ip_power, ip_power_quarter

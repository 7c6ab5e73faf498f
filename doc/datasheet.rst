dawnquad datasheet
==================

dawnquad is a 4 GHz I/Q clock for a four-lane half-rate receiver at 7.68 to
8.00 Gb/s, on IHP SG13G2 at 1.2 V. An integer-N charge-pump PLL locks an LC
oscillator at 7.68 to 8.00 GHz to a 240 to 250 MHz reference with a feedback
ratio of 32. A CML master-slave divide-by-2 makes I and Q at 3.84 to
4.00 GHz, and a capacitive trim on its pre-drivers, closed by a
quadrature-error detector at the lane loads, sets their skew. CML buffers
drive I and Q to the lanes. At quarter rate the same lanes carry I and Q
at 1.92 to 2.00 GHz from the divide-by-2 that feeds the loop's divider,
with their own pre-drivers and trim. The controller dq_ctrl, in synthesisable
SystemVerilog, brings the loop up from reset by itself and then keeps watch
on lock and quadrature.

The IP is delivered as SPICE subcircuits (one block a file in ``spice/``,
the top in ``spice/dawnquad.sp``), the drawn quadrature divider
(``layout/qdiv.py`` draws it), the controller RTL (``rtl/``), a behavioural
model of the loop (``model/`` with ``dawnquad/``), and this datasheet.

Block diagram
-------------

::

    ref ─► ref_in ─► pfd ─► cp ─► lpf ─► vctrl ─► vco ◄─ coil (off-block)
             │ clk    ▲ fb   ▲ hold       │          │ band[3:0]
             │        │      │         vmon ─► low, high
             │        │      │                     ▼
             │        │      │           qdiv (÷2, trim[5:0]) ─► obuf I ─► i_p, i_n
             │        │      │            │ I        │ Q      ─► obuf Q ─► q_p, q_n
             │      div8 ◄── div2 ◄───────┘  dummy ◄─┘           ▲ ▲   │
             │               │ master and slave buffers          │ │  qed ─► dec
             │               └─► qpre (qtrim[5:0]) ─► I ─────────┘ │
             │                                     ─► Q ───────────┘
             ▼
         dq_ctrl: band, trim, qtrim, hold, narrow, rate, chop, swap, short, ofs, xofs, qed_en, pd

The reference input buffer also divides the reference by 2 for the
controller clock (clk, 120 to 125 MHz). The feedback path is qdiv (÷2),
div2 (CML ÷2) and div8 (three TSPC stages), 32 in all. The detector's two
XOR cells read I and Q at the buffer outputs, so the skew that the lanes see
is the one that is trimmed.

The quarter-rate phases come from div2, which already divides I by 2 in a
master-slave pair. A small CML buffer on each latch (about 8 fF on the
latch node) drives qpre, so the divider's range does not suffer from the
extra load. div2's CML-to-CMOS stage sits on the slave, and a matched
dummy of it on the master keeps the two latches equally loaded. qpre holds a CML
pre-driver for each phase with its own 5-bit trim banks (qtrim), built like
qdiv's, and its tails are mirrored from div2's bias line. Each obuf has a
second input pair for qpre's output, with its own tail. That pair takes
qpre's outputs through 0.3 pF coupling capacitors, because the quarter
chain is near sinusoidal at 2 GHz and the offsets of div2's buffers and
qpre would otherwise show up as duty error. rate switches on
either the half-rate or the quarter-rate pair, and a cascode on each pair
turns off with it, so the idle pair's gates do not couple onto the lane
lines. We isolate the idle pair rather than stop its drive, because qdiv's I
pre-driver also clocks div2. In obuf's sizing bench the idle half-rate pair
put 0.002 mVpp of 4 GHz on the lanes. At quarter rate qdiv keeps running,
and the half-rate pair's cascode keeps its 4 GHz off the lanes. qdiv's Q
pre-driver and div2's dummy on Q drive nothing that reaches the lanes
there, so the bias block, which passes their tail gates, turns both off
(2.35 mA at typical). div2's buffers and qpre draw no current at half rate.

Operation
---------

After reset is released the controller runs the start-up sequence on its
own, because CTRL.start resets to 1. Each step is a state of dq_ctrl, which
STATUS reports.

.. list-table:: Start-up sequence at 122.5 MHz clk (245 MHz reference)
   :header-rows: 1

   * - Step
     - What happens
     - Length
   * - bias
     - pd falls, hold ties vctrl to vsearch while C1 settles
     - 200 clk, 1.63 us
   * - band search
     - fb counted over 256 clk against 512 in each window, a binary search
       of the 16 bands in four windows and a fifth for the nearer
       neighbour, with the comparator's offset (ofs) searched on shorted
       inputs alongside
     - 5 x (16 + 256) clk, 11.10 us
   * - close and accept
     - hold falls, 2 us of vmon blanking, then vctrl must stay inside the
       narrow window
     - about 285 clk, 2.33 us
   * - retry
     - taken when vmon flags two windows in a row: the neighbouring band
     - about 485 clk, 3.96 us
   * - quadrature trim
     - four interleaved searches of the signed trim code, one in each
       (chop, swap) state, their mean applied
     - 24 x 12 clk, 2.35 us
   * - second trim search
     - only where a state's search ended at -31 or +31: xofs searched at
       the mean code, then the four searches again
     - (5 + 24) x 12 clk, 2.84 us
   * - XOR-side offset
     - a 5-step search of xofs at the chosen code
     - 5 x 12 clk, 0.49 us
   * - tracking
     - lock is asserted, the watchdog and the trim tracker run
     -

Start to lock with the trim done took 17.6 to 18.3 us in the logic bench,
22.0 us in its case with one retry and 21.0 us in its cases with a second
trim search, against the specification's 25 us.
The start-up model with every block fitted at its corner locked in
18.32 us at 240 MHz and 17.59 us at 250 MHz at every corner (startup bench,
model, ``.ci/run`` of commit b0976e2).

At quarter rate the lanes carry I and Q at 1.92 to 2.00 GHz, the oscillator
divided by four, and the loop, the band search and the detector work as at
half rate. The controller keeps a trim code and an XOR-side offset for each
rate. trim always drives qdiv's banks and qtrim drives qpre's, each with its
own rate's code, while xofs carries the running rate's offset. The trim
searches and the tracker act on the running rate's code, so at quarter rate
they move qtrim and leave trim as it was.

Modes
-----

CTRL.mode selects the running mode. A request made during start-up takes
effect when start-up ends.

.. list-table::
   :header-rows: 1

   * - Mode
     - Behaviour
     - Timing (logic bench, RTL at 122.5 MHz)
   * - tracking (0)
     - lock watched, trim tracker steps the code on the summed vote of the
       four detector states over 16 decisions and holds on a tie
     - frozen to tracking at the next clk
   * - frozen (1)
     - band and trim held, detector off (qed_en low), lock still reported
     - tracking to frozen at the next clk
   * - power-down (2, 3)
     - pd and hold high, every code kept, lock low, not counted as a loss
       of lock
     - wake-up to tracking 3.98 us (bias and close, no band or trim search)
   * - rate change (CTRL.rate, 0 half, 1 quarter)
     - lock low while the new rate's trim and XOR-side searches run, not
       counted as a loss of lock, band and loop untouched, then back to
       tracking or frozen
     - the searches as at start-up, 24 x 12 and 5 x 12 clk, and 29 x 12 clk
       more for a second search

The rate resets to half rate, so a part that never writes CTRL.rate runs
as a half-rate part. A new value of CTRL.rate is taken in tracking or
frozen mode within a few clk. The rate output and the lanes switch at
once, lock falls without setting lol or counting in LOLCOUNT, and STATUS
shows the trim state while the new rate's searches run afresh. The band,
the loop and the comparator's offset (ofs) are left alone, and lock rises
again when the searches end, in the mode the part was in, 2.8 to 2.9 us
after the write in the startup model (Integration notes). In frozen mode
the detector runs for the searches and is then turned off again.

The searches run on every change, even to a rate whose codes are held,
because a held code may have drifted since it was found and frozen mode
has no tracker to follow the drift. Held codes serve only a wake-up from
power-down at the same rate, which runs no trim search. A rate requested
during start-up or power-down takes effect when start-up or the wake-up
ends. Lock then stays low from the accept step until the new rate's
searches end, so it rises once. A TRIM
or XOFS override set for the new rate is loaded in place of its search,
as at a start.

A loss of lock with CTRL.auto_relock set restarts close and lock from the
held band and moves one band if vmon flags; the logic bench relocked in
4.45 us. A reference that stops is caught by the watchdog in the fb
domain, and lock returned 1.88 us after the reference came back. A
reference outside the bands' range ends the search at an end band with
err_band raised. A trim search in which a state ends at ±31 is run once
more after an XOR-side search at its mean code, since an XOR-side offset
larger than the XOR's travel across the bank puts two states out of reach,
and err_trim is raised only where the second search ends at ±31 too.

Ports of the analog top
-----------------------

The subcircuit ``dawnquad`` in ``spice/dawnquad.sp`` has its pins in this
order::

    ref iref i_p i_n q_p q_n clk fb dec low high
    band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
    hold chop swap short ofs4 ofs3 ofs2 ofs1 ofs0 xofs4 xofs3 xofs2 xofs1 xofs0 qed_en pd narrow rate vdd vss

The coil (``spice/coil.sp``, a 1.0 nH centre-tapped pi model with Q of 10
at 8 GHz) sits outside the top between tank_p, tank_n and vdd, as the chip's
own inductor will.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref
     - in
     - reference clock, CMOS levels, 240 to 250 MHz
   * - iref
     - in
     - 50 uA bias reference current, sunk by the IP
   * - i_p, i_n, q_p, q_n
     - out
     - CML I and Q to the lane loads, 3.84 to 4.00 GHz, or 1.92 to
       2.00 GHz at quarter rate
   * - clk
     - out
     - ref/2, the controller clock
   * - fb
     - out
     - feedback clock (oscillator/32), to the controller's counter
   * - dec
     - out
     - quadrature decision, made on the falling edge of clk
   * - low, high
     - out
     - vctrl below 0.29 or above 0.71 of vdd (the narrow window while
       narrow is high)
   * - band[3:0]
     - in
     - oscillator band, a higher code is a lower frequency
   * - trim[5:0]
     - in
     - qdiv's trim, trim[5] picks the Q bank (1) or the I bank (0),
       trim[4:0] its size
   * - qtrim[5:0]
     - in
     - qpre's trim, coded as trim
   * - hold
     - in
     - steers the pump away from vctrl and ties vctrl to vsearch
   * - chop, swap, short
     - in
     - comparator input swap, XOR input swap, comparator inputs shorted
   * - ofs[4:0], xofs[4:0]
     - in
     - comparator and XOR-side offset trims, 16 adds none
   * - qed_en, pd, narrow
     - in
     - detector enable, power-down of every bias, narrow vmon window
   * - rate
     - in
     - quarter rate while high: div2's quarter-rate buffers, qpre and
       obuf's quarter-rate pairs on, obuf's half-rate pairs off
   * - vdd, vss
     - supply
     - 1.2 V ± 5 %

Controller
----------

dq_ctrl runs on clk, except for the fb counter and the reference watchdog,
which run on fb and cross into clk as a Gray code and a handshake. Its codes
connect pin for pin to the analog top's ports of the same names.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - ref/2, and the asynchronous active-low reset, released through a
       synchroniser in each domain
   * - fb
     - in
     - div8 output, 240 to 275 MHz
   * - dec, low, high
     - in
     - from qed and vmon
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - register interface, sampled on the rising edge of clk
   * - band[3:0], trim[5:0], qtrim[5:0], ofs[4:0], xofs[4:0]
     - out
     - codes, reset values 8, 0, 0, 16 and 16
   * - rate
     - out
     - lane rate, 0 half and 1 quarter, 0 in reset
   * - hold, pd, chop, swap, short, narrow, qed_en
     - out
     - analog controls; pd and hold are high in reset
   * - lock, err
     - out
     - lock, and err_band or err_trim
   * - reg_rdata[7:0]
     - out
     - read data

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Register
     - Fields (reset value)
   * - 0
     - CTRL
     - [1:0] mode: 0 tracking, 1 frozen, 2 or 3 power-down; [2] start, reads
       1 until taken; [3] auto_relock; [4] trim_track; [5] rate, 0 half
       and 1 quarter; [6] page, the rate whose codes TRIM and XOFS show
       (0x1C)
   * - 1
     - STATUS
     - [0] locked, [1] lol (write 1 to clear), [2] err_band, [3] err_trim
       of the running rate, [7:4] state (0x00)
   * - 2
     - BAND
     - [3:0] running band, written as the override value; [7] override,
       used at the next start in place of the search (0x08)
   * - 3
     - TRIM
     - [5:0] the paged rate's code, written as its override value; [6]
       the paged rate's err_trim; [7] the paged rate's override, which
       stops the tracker while that rate runs and is loaded at the next
       start or change to that rate (0x00)
   * - 4, 5
     - COUNT
     - last band-search count, [7:0] and [9:8], 512 expected
   * - 6
     - LOLCOUNT
     - loss-of-lock events, saturating at 255, cleared by a write
   * - 7
     - XOFS
     - [4:0] the paged rate's XOR-side offset, written as its override
       value; [7] the paged rate's override (0x10)

The state codes in STATUS are 0 power-down, 1 bias, 2 band search, 3 close,
4 accept, 5 retry, 6 trim, 7 tracking, 8 frozen and 9 failed.

CTRL.rate reads back as written, and the rate output follows when the
change is taken (see Modes). With page at 0, TRIM and XOFS read and
override the half-rate codes, and with page at 1 the quarter-rate ones,
whichever rate is running. For example, writing 0x78 to CTRL asks for
quarter rate, pages its codes and keeps the reset values of the other
fields, and writing 0xBA to TRIM then sets a quarter-rate override of +26,
which loads the Q bank of qpre.

For the behavioural model, ``rtl/dq_ctrl_cosim.sv`` gathers the ports
into one input vector and a 44-bit output word for d_cosim. ngspice's
Icarus shim carries at most 32 bits a port, so the word is split into
outputs_high[43:32] and outputs[31:0], and outputs_high comes first. A
d_cosim instance therefore lists its output nodes from bit 43 (rate) down
to bit 0 (band0).

.. list-table:: d_cosim vectors
   :header-rows: 1

   * - Vector
     - Bits, most significant first
   * - inputs[17:0]
     - reg_wdata[7:0], reg_addr[2:0], reg_we, high, low, dec, fb, rst_n,
       clk
   * - outputs_high[43:32]
     - rate, qtrim[5:0], xofs[4:0]
   * - outputs[31:0]
     - swap, reg_rdata[7:0], err, lock, pd, qed_en, narrow, ofs[4:0],
       short, chop, hold, trim[5:0], band[3:0]

Integration notes
-----------------

Supply
   One 1.2 V ± 5 % supply (vdd, vss) for every block. The oscillator and
   the CML paths draw most of the current, so vdd should come from a quiet
   regulator of its own. The oscillator moves with vdd by -191.5 MHz/V at
   typical, -164.8 at slow and -222.2 at fast (vco bench, band and vctrl
   nearest 7.84 GHz, 60 mV of supply about the corner's vdd), because its
   varactor slice biases are divided from vdd. The loop takes out a supply
   tone well inside its 3 MHz bandwidth, but near and above it the tone
   reaches the edges through the pushing. The table gives the peak jitter
   that a 1 mV peak tone causes, with the loop fitted at typical and
   245 MHz. Only the oscillator's pushing is counted, not the delay that
   the supply moves in the dividers and buffers. The table and
   ``supply_tone.png`` are generated by ``make supply-plot`` from the
   ``.ci/run`` of dc98ba6 (schematic with extracted qdiv).

   .. list-table::
      :header-rows: 1

      * - tone (MHz)
        - typ (fs peak)
        - slow (fs peak)
        - fast (fs peak)
      * - 0.1
        - 212
        - 183
        - 246
      * - 1
        - 1278
        - 1100
        - 1482
      * - 3
        - 1158
        - 997
        - 1343
      * - 10
        - 455
        - 392
        - 528
      * - 30
        - 138
        - 119
        - 160
      * - 100
        - 39
        - 33
        - 45

   .. image:: supply_tone.png

Bias reference
   iref sinks 50 uA from a reference current source. The pump, the
   oscillator's tail, vmon and qdiv are mirrored from it. div2 with qpre,
   the detector and both output buffers take their current from a swing
   reference biased by iref, which holds half of vdd across an on-chip rppd
   resistor, so their CML swing is a ratio of like resistors times vdd and
   does not follow the sheet resistance or the temperature. pd turns every
   mirror and the reference off, and the reference settles within 0.35 us
   of pd falling (swing_reference bench, every corner).

Reference
   CMOS levels at 240 to 250 MHz. The benches drive ref from a 50 ohm
   source with 80 ps edges. The reference source is taken as noiseless in
   the jitter estimate, so its own phase noise inside the loop bandwidth
   (3 MHz) adds to the output's.

Lane loads
   Each of i_p, i_n, q_p and q_n drives a clock wire of 60 fF and 30 ohm
   with four 10 fF sampler inputs at its far end (``benches/lane_load.sp``),
   and the swing, duty and quadrature figures are taken at that far end.
   A heavier load lowers the swing and moves the skew that the trim takes
   out.

Quarter-rate lanes
   At quarter rate i_p and i_n carry I from div2's master latch and q_p
   and q_n carry Q from its slave, at 1.92 to 2.00 GHz on the same lane
   loads, and Q lags I by a quarter period as at half rate. The lanes see a
   rate change as a gap of a few microseconds with lock low. The clocks
   switch to the new rate when the searches start and keep running, but
   their skew is not trimmed until lock returns, so the receiver should
   not sample before then.
   In the startup model a rate change takes 2.93 us at 240 MHz and
   2.82 us at 250 MHz from the write of CTRL to lock with the new trim
   done (startup bench at typ, model).

Controller
   dq_ctrl takes clk and fb from the analog top and drives its codes. Its
   clock domains and their crossing are constrained in ``flow/``.

Coil
   The tank coil is not part of the IP. The oscillator's band plan assumes
   1.0 nH with Q of 10 at 8 GHz and about 20 fF to substrate at each end.

Behavioural model
-----------------

The model is an ngspice deck around a Verilog-A oscillator
(``model/oscillator.va`` and ``model/oscillator_divider.va``, compiled by
OpenVAF), XSPICE dividers, and dq_ctrl itself through d_cosim in Icarus
Verilog. Its parameters are not fixed: each model bench measures the blocks
at its own corner and fills the deck from those runs. The fits are the
oscillator's frequency in each band at several control voltages and its gain
at the lock point, the pump's up and down currents, R, C1 and C2 seen at
vctrl with the varactor filter's pole, the divider's delay, vmon's
thresholds, and qdiv's skew against the trim code. ``dawnquad/linear.py``
gives the loop's open-loop gain, bandwidth and phase margin from the same
fits.

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``signoff sim signoff/dawnquad.toml model --corner typ``
     - the linear loop at the corner's fits (bandwidth, phase margin)
   * - ``signoff sim signoff/dawnquad.toml settle --corner typ``
     - transistor ref_in, pfd, cp and lpf around the behavioural oscillator
       and dividers, settling from a phase error
   * - ``signoff sim signoff/dawnquad.toml startup --corner typ``
     - the whole behavioural loop with dq_ctrl, from reset release to lock
       with the trim done
   * - ``make startup-cases``
     - start-up cases with fb at chosen phases at the close

The model and the transistor loop agree within 6.86 % of a 108.8 ps phase
step (loop bench, typical, 245 MHz), against 20 %.

Results
-------

Every figure below comes from ``signoff run`` in the ``.ci/run`` of commit
d2717d8, which ended SIGNOFF PASS. "Schematic" is transistor blocks with
estimated wiring, "extracted" has qdiv from its layout, with each device's
fingers merged into one multi-finger instance as in the schematic, and the
rest as schematic. The PDK's model gives separate fingers more gate
capacitance, so an extraction that keeps them apart shows less swing and a
wider duty spread, and a chip-level netlist should merge them the same
way. "Model" is the behavioural loop fitted at the same corner, and
"estimate" is the noise budget. Where a cell holds two figures they are at
240 and 250 MHz. A rate change took 2.93 us at 240 MHz and 2.82 us at
250 MHz to lock with the new trim done at every corner (startup bench,
model).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - typ
     - slow
     - fast
     - Source
   * - oscillator range (GHz)
     - 7.68 to 8.00 covered
     - 7.217 to 8.428
     - 6.967 to 8.185
     - 7.468 to 8.681
     - vco, extracted
   * - smallest band overlap (% of step)
     - at least 30
     - 99.3
     - 69.9
     - 131.6
     - vco, extracted
   * - phase margin (deg)
     - at least 55
     - 67.6 / 67.7
     - 68.3 / 68.0
     - 65.7 / 66.4
     - model
   * - loop bandwidth at 245 MHz (MHz)
     - 2.7 to 3.3
     - 3.03
     -
     -
     - model
   * - start to lock with trim done (us)
     - at most 25
     - 18.32 / 17.59
     - 18.32 / 17.59
     - 18.32 / 17.59
     - startup, model
   * - quadrature error after trim, worst of 8 samples (deg)
     - at most 2.0
     - 0.552
     - 0.453
     - 0.428
     - quad, extracted
   * - quadrature error before trim (deg)
     - reported
     - 1.089
     - 0.754
     - 1.224
     - quad, extracted
   * - duty cycle of I and Q, worst of 8 samples (%)
     - 48 to 52
     - 49.33 to 51.12
     - 49.01 to 51.68
     - 49.45 to 51.00
     - duty, extracted
   * - smallest swing at the lane loads (mVppd)
     - at least 600
     - 957.3
     - 673.2
     - 1086.6
     - duty, extracted
   * - quarter rate: quadrature error after trim, worst of 8 samples (deg)
     - at most 2.0
     - 0.418
     - 0.349
     - 0.349
     - quarter, extracted
   * - quarter rate: quadrature error before trim (deg)
     - reported
     - 1.957
     - 2.156
     - 1.877
     - quarter, extracted
   * - quarter rate: duty cycle of I and Q, worst of 8 samples (%)
     - 48 to 52
     - 49.53 to 50.66
     - 49.37 to 50.71
     - 49.53 to 50.75
     - quarter_duty, extracted
   * - quarter rate: smallest swing at the lane loads (mVppd)
     - at least 600
     - 1120.0
     - 691.5
     - 1353.6
     - quarter_duty, extracted
   * - quarter trim range up / down (deg)
     - at least 6
     - 7.71 / 7.70
     - 8.97 / 8.95
     - 6.42 / 6.41
     - quarter_trim, extracted
   * - largest quarter trim step (deg)
     - at most 0.35
     - 0.281
     - 0.332
     - 0.233
     - quarter_trim, extracted
   * - lock error on transistors, 245 MHz (ps)
     - at most 3
     - 1.810
     -
     -
     - loop, extracted
   * - random jitter, 100 kHz to 100 MHz (ps rms)
     - at most 1.5
     - 0.299 / 0.313
     - 0.344 / 0.355
     - 0.278 / 0.291
     - noise, estimate
   * - reference spur at the oscillator (dBc)
     - at most -42
     - -63.96 / -60.76
     - -56.27 / -55.48
     - -67.90 / -67.12
     - spur, schematic
   * - reference spur at I and Q (dBc)
     - reported
     - -69.98 / -66.78
     - -62.29 / -61.50
     - -73.92 / -73.14
     - spur, schematic
   * - power of the analog blocks (mW)
     - reported
     - 33.9 / 34.1
     - 26.5 / 26.6
     - 42.0 / 42.1
     - lock_short, extracted

The jitter is an estimate from .noise of the pump, filter, varactor filter,
ref_in, pfd and dividers and from the oscillator's impulse sensitivity,
through the loop's transfer functions fitted at the same corner. It counts
no noise of the reference source, whose own phase noise inside the loop's
bandwidth adds to the output's. The stretch row (1.2 ps) is met at every
corner.

The crossings of supply, temperature and passives (slow transistors and
cold, fast transistors and hot at low supply, and passives against
transistors) were run outside CI (``doc/crossings.rst``). The divider
passed 9.2 GHz at slow transistors and -40 C at half rate, and 8.8 GHz, the
top of that run's sweep, with the quarter path on; the swing holds 600 mVppd
at three of the four crossings (630.4 mVppd at the lowest of them). With
slow transistors at 125 C and 1.14 V and fast resistors it falls to
453.1 mVppd, which stays open. The whole loop's ten-cycle bench meets its
rows at that crossing and at slow transistors and -40 C, at both reference
ends.

Power
-----

The power limit holds for the whole IP at typical, the controller
included. lock_short measures the analog top's supply over ten cycles in
lock, and at typical adds dq_ctrl's own power. For that figure dq_ctrl is
synthesised onto the PDK's typical library, given clock trees and wire
loads like those of its routed layout, and switched as in tracking by the
quad bench's harness (a detector at its null), and OpenSTA reads the
activity.

.. list-table:: Power at typical and 250 MHz (mW)
   :header-rows: 1

   * - Rate
     - Analog top
     - dq_ctrl
     - IP
     - Limit
   * - half
     - 34.11
     - 3.38
     - 37.48
     - at most 40
   * - quarter
     - 35.97
     - 3.38
     - 39.35
     - at most 40

The analog figures come from lock_short (extracted) and the controller's
from its gate-level netlist, both in one ``signoff sim`` of lock_short at
typical. The routed layout of
dq_ctrl from the flow bench draws 3.52 mW at half rate and 3.53 mW at
quarter rate with the same activity, with the flow's own extraction
(``python3 -m dawnquad.controller_power routed``), so the quarter-rate
total is 39.50 mW on the routed controller. The difference lies mostly in
the buffers that the flow adds for timing. Two thirds of the controller's
power is the clock power of its 302 flops. At slow and fast the analog
blocks draw 26.6 and 42.1 mW, and the flow's own report at OpenSTA's
default activity gives dq_ctrl 3.63 mW at 1.08 V and 125 C and 5.54 mW at
1.32 V and -40 C.

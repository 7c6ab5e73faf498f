# dawnquad

dawnquad is a 4 GHz I/Q clock IP on IHP SG13G2 at 1.2 V for a four-lane
half-rate receiver at 7.68 to 8.00 Gb/s. An integer-N charge-pump PLL locks an
LC oscillator at 7.68 to 8.00 GHz to a 240 to 250 MHz reference with a
feedback ratio of 32. A CML master-slave divide-by-2 makes I and Q at 3.84 to
4.00 GHz, a CML pre-driver per phase carries the skew trim, CML buffers drive
I and Q to the lanes, and a quadrature-error detector reads them at the buffer
outputs through a symmetric XOR. For quarter-rate lanes the rate input
switches the same ports to I and Q at 1.92 to 2.00 GHz, taken from div2's
latches through their own pre-drivers and trim. The controller dq_ctrl, in SystemVerilog,
brings the loop up from reset through band search, lock and quadrature trim,
and then keeps watch. Every analog block is a hand-written SPICE subcircuit on
the PDK's sg13_lv devices, rppd and rsil resistors and cap_cmim capacitors.

```
 ref ─► ref_in ─► pfd ─► cp ─► lpf ─► vctrl ─► vco ◄─ coil
          │ clk    ▲ fb   ▲ hold       │          │ band[3:0]
          │        │      │         vmon ─► low, high (narrow: acceptance window)
          │        │      │                     ▼
          │        │      │           qdiv (÷2, pre-drivers, trim[5:0]) ─► obuf I ─► i_p, i_n ─► lane load
          │        │      │            │ I          │ Q                ─► obuf Q ─► q_p, q_n ─► lane load
          │      div8 ◄── div2 ◄───────┘  dummy ◄──┘            ▲ ▲           │
          │               └─► qpre (qtrim[5:0]) ─► I, Q ──────────┴─┘          qed ─► dec
          ▼
      dq_ctrl (rtl/): band, trim, qtrim, rate, hold, narrow, chop, swap, short, ofs, xofs, qed_en, pd, registers, lock, err
```

The analog top (`spice/dawnquad.sp`) brings every code out as a port, and
dq_ctrl drives them in the chip. The transistor benches tie the codes, and the
behavioural start-up bench runs dq_ctrl itself through ngspice's d_cosim.

The datasheet (`doc/datasheet.rst`) is written for the chip team that
integrates the IP: its ports, registers, start-up sequence and modes with
their timing, integration notes, the behavioural model and the results.

## Results

The figures below come from the `signoff run` of the `.ci/run` of commit
b0976e2 on a clean clone (8-core machine, empty HOME), with the swing
reference, div2's mirrored converter and wider tails and qed's comparator
holds. Its spec group ended FAIL only because two quarter-rate rows that
fail nothing stood in `signoff/pending`, which the next commit mends; every
other failed item was a quarter-rate row not built yet. qdiv is
simulated from its extraction in every bench that holds it ("extracted":
qdiv from its layout, the other blocks as schematic), "schematic" figures
are transistor blocks with estimated wiring, "model" figures come from the
behavioural loop fitted to block runs at the same corner, "estimate" figures
from the noise budget, "layout" figures from the controller's run through
the stock OpenROAD flow, and "RTL" figures from the controller's benches.

The quarter-rate rows came later, from `signoff sim` runs of each bench at
each corner on the circuits of commit ae50288, with the quarter bench's
start of obuf's coupling capacitors that dfff3de adds, 8 mismatch
samples a corner for quarter and quarter_duty. The power at quarter rate comes from
lock_short at typ on ae50288. The other rows predate obuf's quarter-rate
pair and cascodes. On the quarter-rate circuit lock_short gave 33.9 / 34.1 mW
at half rate and the same ratio, correction and ripple at typ, and the duty
bench gave 48.76 to 51.51 % and 682.7 mVppd at slow. The `.ci/run` that
lands the quarter rate repeats every row.
Where two figures share a cell they are at 240 and 250 MHz. The duty and
quadrature rows take the worst of 8 mismatch samples at each corner. The
swing reference's own rows (swing_reference bench, schematic) give a largest
line error of 1.24 %, settling from pd within 0.27 to 0.32 us and a loop
margin of 73.2 to 79.5 degrees over the three corners.

| Row | Limit | typ | slow | fast | Bench, source |
|---|---|---|---|---|---|
| lowest VCO frequency (GHz) | at most 7.68 | 7.217 | 6.967 | 7.468 | vco, extracted |
| highest VCO frequency (GHz) | at least 8.00 | 8.428 | 8.185 | 8.681 | vco, extracted |
| smallest band overlap (% of step) | at least 30 | 99.3 | 69.9 | 131.7 | vco, extracted |
| qdiv alone, highest input divided by 2 at trim 31 (GHz) | at least 8.8 | | 10.4 (worst corner) | | qdiv_range, extracted |
| divider, highest input passed (GHz) | at least 8.8 | 9.6 | 9.6 | 9.6 | divider, extracted |
| divider, lowest input passed (GHz) | at most 7.0 | 6.2 | 6.2 | 6.2 | divider, extracted |
| swing at the lane load with the I / Q bank full (mVppd) | | 916 / 916 | 639 / 638 | 1057 / 1057 | divider, extracted |
| trim range up / down (deg) | at least 6 | 7.34 / 7.27 | 7.99 / 7.93 | 6.40 / 6.32 | qdiv_trim, extracted |
| largest trim step (deg) | at most 0.35 | 0.282 | 0.317 | 0.255 | qdiv_trim, extracted |
| trim reversals | at most 0 | 0 | 0 | 0 | qdiv_trim, extracted |
| quadrature error after trim (deg) | at most 2.0 (stretch 1.0) | 0.359 | 0.353 | 0.328 | quad, extracted |
| quadrature error before trim (deg) | reported | 0.694 | 0.590 | 0.751 | quad, extracted |
| trim closed on transistors: final code against the sweep's quadrature code | within one step | -11 against -11.31 (0.076 deg) | | | quad-cosim (`make quad-cosim`, outside CI, sample 1, run before the divider and pump mends), extracted |
| lowest duty cycle of I and Q (%) | at least 48 | 49.41 | 49.29 | 49.51 | duty, extracted |
| highest duty cycle of I and Q (%) | at most 52 | 50.65 | 50.76 | 50.60 | duty, extracted |
| smallest swing at the lane loads, trim at zero (mVppd) | at least 600 | 910.8 | 659.7 | 1030.5 | duty, extracted |
| quarter rate: quadrature error after trim (deg) | at most 2.0 (stretch 1.0) | 0.418 | 0.349 | 0.349 | quarter, extracted |
| quarter rate: quadrature error before trim (deg) | reported | 1.957 | 2.156 | 1.877 | quarter, extracted |
| quarter rate: lowest and highest duty cycle of I and Q (%) | 48 to 52 | 49.53 to 50.66 | 49.37 to 50.71 | 49.53 to 50.75 | quarter_duty, extracted |
| quarter rate: smallest swing at the lane loads (mVppd) | at least 600 | 1120.0 | 691.5 | 1353.6 | quarter_duty, extracted |
| quarter trim range up / down (deg) | at least 6 | 7.71 / 7.70 | 8.97 / 8.95 | 6.42 / 6.41 | quarter_trim, extracted |
| largest quarter trim step (deg) | at most 0.35 | 0.281 | 0.332 | 0.233 | quarter_trim, extracted |
| quarter trim reversals | at most 0 | 0 | 0 | 0 | quarter_trim, extracted |
| phase margin (deg) | at least 55 | 67.7 / 67.7 | 68.3 / 68.0 | 65.7 / 66.4 | model, model |
| loop bandwidth at 245 MHz (MHz) | 2.7 to 3.3 | 3.03 | | | model, model |
| random jitter, 100 kHz to 100 MHz (ps rms) | at most 1.5 (stretch 1.2) | 0.297 / 0.311 | 0.341 / 0.353 | 0.277 / 0.290 | noise, estimate |
| reference spur at the oscillator (dBc) | at most -42 | -63.96 / -60.76 | -56.27 / -55.48 | -67.90 / -67.12 | spur, schematic (Kvco with the extracted qdiv) |
| reference spur at I and Q (dBc) | reported | -69.98 / -66.78 | -62.29 / -61.50 | -73.92 / -73.14 | spur, schematic |
| static offset that nulls the pump's net charge (ps) | reported | -8.40 / -4.86 | -11.82 / -11.80 | 0.01 / -0.01 | spur, schematic |
| start to lock with trim done (us) | at most 25 | 18.32 / 17.59 | 18.32 / 17.59 | 18.32 / 17.59 | startup, model |
| settling error, last 40 cycles (ps) | at most 3 | 0.899 / 0.502 | 0.675 / 0.589 | 0.601 / 0.555 | settle, model |
| lock error, last 40 cycles, 245 MHz (ps) | at most 3 | 1.706 | | | loop, extracted |
| oscillator cycles per reference cycle, 245 MHz | 31.99 to 32.01 | 31.99941 | | | loop, extracted |
| model against transistors, 245 MHz (% of step) | at most 20 | 6.87 | | | loop, model against extracted |
| ten cycles from lock, ratio | 31.95 to 32.05 | 32.019 / 32.023 | 32.030 / 32.032 | 32.016 / 32.015 | lock_short, extracted |
| ten cycles from lock, vctrl correction (mV) | at least 1.0 | 14.7 / 14.2 | 17.0 / 17.6 | 12.6 / 13.1 | lock_short, extracted |
| vctrl ripple at twice the oscillator frequency (mV) | at most 5 | 1.46 / 1.21 | 1.00 / 0.96 | 1.60 / 1.49 | lock_short, extracted |
| power (mW) | at most 40 at typ | 33.9 / 34.1 | 26.6 / 26.7 | 41.9 / 42.0 | lock_short, extracted |
| power at quarter rate, 250 MHz (mW) | at most 40 at typ | 38.95 | | | lock_short, extracted |
| dead zone, smallest incremental gain (share of pump current) | at least 0.5 | 1.24 | 1.25 | 1.33 | dead_zone, schematic |
| band held from -40 to 125 C, margin inside vmon (mV) | at least 10 | 40.8 | 16.9 | 34.8 | band_temperature, extracted |
| controller routing violations | at most 0 | 0 | | | flow, layout |
| controller setup / hold slack with 5 % derate (ns) | at least 0 | | 0.254 / 0.302 | 1.378 / 0.097 | flow, layout (the flow's own slow and fast corners) |
| logic bench failures / cases / unknowns after reset | 0 / at least 6 / 0 | 0 / 21 / 0 | | | logic, RTL |

The quad bench measures each sample's detector in its four swap states on
transistors, lets dq_ctrl's own searches pick the codes in Verilator on a
plant fitted to those runs, and confirms the skew at the lane loads at the
picked code in both input-swap states (the worse one is the figure). The
XOR averages at three codes and the final confirmation run on the whole
clocked circuit. The comparator's shorted-input decisions and its
thresholds at the ofs code that dq_ctrl picks run on a deck of qed and bias
alone, with the lanes held at DC and the test level forced at the XOR
outputs, because they need no 8 GHz clock. qed is the first instance in
both decks, so it draws the same mismatch in each. On 16 samples at slow
and typ both ways gave thresholds within 0.05 mV (0.024 degree) and the
same codes, xofs within one (`doc/failures.rst`). With 500 fF on the
comparator's inputs its offset search ended inside its range in all 24 CI
samples (ofs 3 to 23) and all 8 of the crossings run (ofs 11 to 22).

The divider figures are the last passing points of a 0.4 GHz grid that ends
one step past each row, at 9.2 and 6.6 GHz. The settle runs are 0.8 us long, and each agrees with
its rerun at half the step. The loop runs 0.5 us after its 108.8 ps step.
The model settles faster over the first cycles than the transistors, by
6.87 % of the step at most. The lock_short ratio sits above 32 because the
loop is catching up the 50 ps step within the ten cycles. The correction
takes vctrl as its mean over the last oscillator cycle before each
reference edge.

At zero phase error the pump moves a net charge that the loop nulls with a
static offset, -4.9 to -11.8 ps at typical and slow and about zero at fast
(spur bench). The start-up model locks in the same number of controller
clocks at every corner, because the loop settles inside the 2 us vmon
blanking. Its cases with fb 0.2 and 0.8 period from the reference at the
close (`make startup-cases`, `runs/startup_cases.csv`, model, slow, 240 MHz,
run before the divider and pump mends) all locked in 18.32 us without a
retry, with vctrl driven outside vmon's window after the close.

The random jitter is an estimate, not a noise transient, since ngspice's
devices are silent in transient. The noise bench fits the loop as the model
bench does, takes the pump's .noise weighted by its measured on-time each
reference cycle (75 to 160 ps each way), the filter's and the varactor
filter's noise at the varactor node, and the edge jitter of ref_in, pfd,
div2, div8, qdiv and obuf from each switching node's noise at its switching
point over its slope. The oscillator's phase noise comes from its impulse
sensitivity, measured with 32 small charge kicks in one transient, and the
device noise from .noise at 16 bias points of the cycle. The reference
source is taken as noiseless. At typical the oscillator and the dividers
are the largest shares (188 and 174 fs at 240 MHz), the free-running
oscillator is at -100.8 dBc/Hz at 1 MHz, and the dividers' CML latches are
taken at their clock crossing, which leans high. `make noise-check` runs the
free-running oscillator with seeded noise sources sized from .noise (100
times their power, to clear the integration's own edge error) and found
0.95 of the jitter that the impulse sensitivity predicts for the same
window (`runs/noise_check.csv`, typ, before the divider and pump mends,
which do not touch the oscillator).

The spur bench runs ref_in, pfd and cp into lpf with vctrl's own load at
the lock vctrl, with the feedback at the static offset, and takes the
varactor node's ripple over whole reference cycles at the reference
frequency and its harmonics through Kvco at the lock point. The fundamental
is the largest spur everywhere. Its tail-off oscillator leaves the varactor
channels at their DC bias, so the figure is an estimate of the same kind as
the plan's. At typical and 245 MHz it gave 1.97 mV at fref on vctrl against
2.05 to 2.08 mV in the whole loop's run.

dq_ctrl goes through the PDK's stock OpenROAD flow (`flow/run.sh`, flow
bench) to a routed and filled layout of 39,739 um2 of standard cells on a
117,265 um2 die, 2,774 cells without its 15,024 fill cells (the platform has
no tap cells). The flow's power report with clk at 125 MHz and fb at
275 MHz, at OpenSTA's default activity, gives 6.39 mW at its fast corner
(1.32 V, -40 C) and 4.17 mW at its slow corner (1.08 V, 125 C). The flow
loads no typical corner. The flow's DRC and a KLayout DRC and LVS of its GDS
were not run, and the flow's own `make lvs` fails as installed.

The crossings of supply, temperature and passives were run outside CI
(`make crossings`, `runs/crossings.csv`, `doc/crossings.rst`) after the
swing reference, div2's mirrored converter and the comparator's input holds
went in. The divider passes 9.2 GHz at ss, -40 C and 1.14 V, every quad
sample kept err_trim low, and the swing holds 600 mVppd at three of the
four crossings. The whole loop's ten-cycle bench meets its rows at ss,
-40 C and 1.14 V and at ss, 125 C and 1.14 V with bcs passives, at both
reference ends. At the second of these the swing is 453.1 mVppd, which
stays open in `signoff/pending` (case_crossings). There div2's tails keep
67 mV above Vdsat after a fourfold widening, while qdiv's, the XOR cells'
and obuf's miss the plan's 50 mV and need their tail nodes raised, which
for qdiv means drawing it again. The quarter-rate benches and the divider
with the quarter path on ran at the four crossings too
(`runs/crossings_quarter.csv`). They meet every row except the quarter-rate
swing at the same crossing, 596.7 mVppd, and the divider passes 8.8 GHz at
ss, -40 C and 1.14 V.

The tuning curves, the lock transient and the phase noise come from the
`.ci/run` of b0976e2 (`python3 -m dawnquad.plots`, as `make plots` calls it,
on `spec/vco/typ/vco_tuning.csv`, `spec/loop/typ_fref_mhz_245/loop.txt`
and `spec/noise/typ_fref_mhz_240/noise_spectra.txt` of its
`build/signoff/dawnquad`). At lock vctrl dips by about 50 mV at every
reference edge and recovers within about 150 ps, which the zoom shows. The
phase noise is the noise bench's estimate at I and Q, by source, at typical
and 240 MHz.

![Tuning curves at typical](doc/vco_tuning.png)

![Lock transient at typical](doc/lock_transient.png)

![Phase noise by source at typical](doc/phase_noise.png)

## Blocks

| Block | What it is | MOS | Current at typ |
|---|---|---|---|
| ref_in | input buffer for a 50 ohm source and a TSPC divide-by-2 for clk | 15 | 20 uA |
| pfd | two TSPC flip-flops with D high, reset by a NOR of their hold nodes, tapered output drivers | 28 | 54 uA |
| cp | 200 uA current-steering pump, dump node buffered to vctrl, hold switch to vsearch, sink cascode biased from a replica | 33 | 0.60 mA |
| lpf | 11 kOhm rppd, 24 pF and 0.24 pF cap_cmim | 0 | 0 |
| vmon | two clocked comparators on vctrl at 0.29 and 0.71 of vdd, moved 0.0375 of vdd inwards by narrow | 36 | 0.11 mA |
| vco | NMOS cross-coupled pair, 4-bit cap_cmim bank, three varactor slices fed from vctrl through a 2 kOhm and 75 fF filter | 22 | 4.0 mA |
| coil | 1.0 nH centre-tapped pi model, Q = 10 at 8 GHz | 0 | 0 |
| qdiv | CML master-slave divide-by-2 with clock-device tails, a CML pre-driver per phase, 5-bit trim banks on the pre-driver outputs selected by transmission gates | 71 | 8.35 mA |
| div2 | CML divide-by-2 clocked by I, matched dummy input on Q, CML-to-CMOS stage on the slave with a matched dummy of it on the master, both on a mirror of its bias, and a small CML buffer on each latch for the quarter-rate phases, off at half rate | 53 | 1.82 mA |
| qpre | quarter-rate CML pre-drivers for I and Q, driven by div2's buffers, with 330 ohm loads, tails mirrored from div2's bias line and off at half rate, and 5-bit trim banks (qtrim) on their outputs as in qdiv | 63 | 0, 3.5 mA at quarter rate |
| div8 | three TSPC divide-by-2 stages | 29 | 0.08 mA |
| qed | symmetric Gilbert XOR pair with an input swap at the quads' gates and a 5-bit offset DAC into its loads, two-pole RC, preamplifier, chopper with 500 fF on the comparator's inputs, StrongARM with 5-bit offset trim | 96 | 1.42 mA |
| obuf | one-stage CML buffer with 132 ohm loads and two input pairs, a 27u pair from qdiv's pre-driver and a 40u pair that takes qpre's outputs through 0.3 pF coupling capacitors, each with its own tail and a cascode that rate turns off with it, one buffer each for I and Q | 21 | 5.33 mA |
| bias | mirrors from iref for the pump, the oscillator's tail and qdiv; a swing reference that holds vdd/2 across a 10 kOhm rppd resistor and mirrors its current to div2 and qed (60 uA at typ) and obuf (70 uA); rppd dividers for vsearch and the varactor biases | 21 | 0.61 mA |

The currents of div2, qed, obuf and bias come from an operating point of
the analog top at typical with the swing reference (vctrl held at 0.55 V,
no clock), and the others from each block's own testbench at typical. None
is from the whole loop, whose supply figure is in the power row above. The
bias block's own figure includes every current it sources into the other
blocks' mirrors. div2's and obuf's figures were taken before the
quarter-rate parts went in. By design the converter's dummy adds 0.18 mA to
div2 at both rates, and at quarter rate div2's buffers add 0.48 mA and
qpre's two tails, each 29 times div2's bias diode, draw 3.5 mA. obuf draws
one tail at either rate.

qdiv is the one drawn block (`layout/qdiv.py`, 63.2 by 94.9 um, 5993 um2).
Its master latch, I pre-driver and I bank are the mirror image of the slave
latch, Q pre-driver and Q bank about the block's vertical axis, and the two
clock lines swap tracks at that axis, so both extract at 11.2 fF. signoff
finds it DRC-clean and LVS-matched in `signoff/qdiv.toml`. The benches take
Magic's extraction (capacitance only) with each device's fingers merged back
into one multi-finger instance (`layout/fingers.py`), which keeps every
wiring capacitor and halves the transistor count that the benches simulate.

![qdiv layout](doc/qdiv_layout.png) A positive trim
code (trim[5] high) loads Q and moves the skew positive.

## Ports of the analog top

| Port | Direction | What it is |
|---|---|---|
| ref | in | reference clock, CMOS, 240 to 250 MHz |
| iref | in | 50 uA bias current, sunk by the IP |
| i_p, i_n, q_p, q_n | out | CML I and Q to the lane loads, 3.84 to 4.00 GHz, or 1.92 to 2.00 GHz at quarter rate with I from div2's master latch and Q from its slave |
| clk | out | ref/2, the controller clock |
| fb | out | feedback clock, to the controller's counter |
| dec | out | quadrature detector decision, made on the falling edge of clk |
| low, high | out | vctrl below 0.29 or above 0.71 of vdd, or inside the narrow thresholds while narrow is high |
| band[3:0] | in | oscillator band, a higher code is a lower frequency |
| trim[5:0] | in | qdiv's trim, trim[5] picks the Q bank (1) or the I bank (0), trim[4:0] its size |
| qtrim[5:0] | in | qpre's trim at quarter rate, qtrim[5] picks the Q bank (1) or the I bank (0), qtrim[4:0] its size |
| hold | in | steers the pump currents away from vctrl and ties vctrl to vsearch |
| chop, short | in | swap or short the comparator inputs (short also ties the preamplifier's inputs) |
| swap | in | exchanges the inputs of both XOR cells' switching quads, which inverts the XOR's signal and keeps its offset |
| ofs[4:0] | in | comparator offset, code 16 adds none, a higher code raises the threshold by about 0.23 mV a code at the XOR output |
| xofs[4:0] | in | XOR-side offset, a current DAC into the XOR loads, code 16 adds none, a higher code lowers the average by about 0.82 mV a step at typ |
| qed_en | in | enables the quadrature detector |
| pd | in | turns every bias current off |
| narrow | in | moves both vmon thresholds 45 mV inwards at 1.2 V, for the acceptance window |
| rate | in | high for quarter rate: turns on div2's quarter-rate buffers, qpre and obuf's quarter-rate pairs, and turns off obuf's half-rate pairs with their cascodes |
| vdd, vss | | 1.2 V +/- 5 % |

With chop, swap and short low, dec is high when Q lags I by more than 90
degrees. Either of chop and swap alone inverts that.

## Controller

dq_ctrl runs on clk, except for the fb counter and the reference watchdog,
which run on fb and cross into clk as a Gray code and a handshake. After
reset it starts on its own in tracking mode at half rate, because CTRL.start
resets to 1 and CTRL.rate to 0. While rst_n is low, pd and hold are high and
every other output is at its reset value.

| Port | Direction | What it is |
|---|---|---|
| clk, rst_n | in | ref/2, and the asynchronous reset, low active, released through a synchroniser in each domain |
| fb | in | div8 output, 240 to 275 MHz, counted in its own domain |
| dec, low, high | in | qed decision (read on the rising edge after it is made), vmon flags |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register interface, sampled on the rising edge of clk |
| band[3:0], trim[5:0], qtrim[5:0], ofs[4:0], xofs[4:0] | out | codes, reset values 8, 0, 0, 16 and 16; trim always carries the half-rate code, qtrim the quarter-rate one and xofs the running rate's |
| rate | out | 1 for quarter rate, 0 in reset |
| hold, pd, chop, swap, short, narrow, qed_en | out | analog controls |
| lock, err | out | lock (dropped by the watchdog), err_band or err_trim |
| reg_rdata[7:0] | out | read data |

| Address | Register | Fields (reset value) |
|---|---|---|
| 0 | CTRL | [1:0] mode: 0 tracking, 1 frozen, 2 or 3 power-down; [2] start, reads 1 until taken; [3] auto_relock; [4] trim_track; [5] rate, 1 for quarter rate, read back as written; [6] page, the rate whose codes TRIM and XOFS read and override (0x1C) |
| 1 | STATUS | [0] locked, [1] lol (write 1 to clear), [2] err_band, [3] err_trim of the running rate, [7:4] state (0x00) |
| 2 | BAND | [3:0] running band, written as the override value; [7] override, used at the next start in place of the search (0x08) |
| 3 | TRIM | [5:0] the paged rate's code, written as its override value; [6] the paged rate's err_trim, read only; [7] the paged rate's override, which stops the tracker while that rate runs and is loaded at the next start or change to that rate (0x00) |
| 4, 5 | COUNT | last band-search count, [7:0] and [9:8], 512 expected |
| 6 | LOLCOUNT | loss-of-lock events, saturating at 255, cleared by a write |
| 7 | XOFS | [4:0] the paged rate's XOR-side offset trim, written as its override value; [7] the paged rate's override, loaded at the next start or change to that rate in place of the XOR-side search (0x10) |

The state codes are 0 power-down, 1 bias, 2 band search, 3 close, 4 accept,
5 retry, 6 trim, 7 tracking, 8 frozen and 9 failed.

| Start-up step | Length at 122.5 MHz |
|---|---|
| bias, with hold while C1 settles | 200 clk, 1.63 us |
| band search, with the comparator's offset trim | 5 x (16 + 256) clk, 11.10 us |
| close, 2 us of vmon blanking, acceptance window with narrow | about 285 clk, 2.33 us |
| retry, when vmon flags two windows in a row | about 485 clk, 3.96 us |
| quadrature trim, four interleaved searches | 24 x 12 clk, 2.35 us |
| XOR-side offset trim | 5 x 12 clk, 0.49 us |
| total | 17.6 to 18.3 us, 22.0 us with one retry (logic bench) |

The detector has two swaps, and the trim search uses both. swap exchanges
the quads' inputs ahead of everything that can hold an offset, so the XOR's
signal changes sign while its own offset, the preamplifier's and the
comparator's kick keep theirs. chop exchanges the comparator's inputs behind
them. The trim search runs four successive-approximation searches of the
signed code, one decision each in turn, in the four states (chop, swap) =
(0, 0), (1, 0), (0, 1), (1, 1), and inverts its vote where exactly one of
the two is high. With e the offsets between the swaps and c the comparator's,
the four thresholds lie at -e - c, e - c, e + c and c - e about the null, so
their mean, which is the code applied, is the null to within a step. A
search that ends at -31 or +31 raises err_trim. The comparator's own offset
(ofs) is searched with its inputs shorted during the band search, and the
XOR-side offset (xofs) after the trim search, at the chosen code with swap
toggling. The tracker then steps the code on the summed vote of the four
states over 16 decisions and holds on a tie.

Close and lock time out after 16 windows past the blanking and take the
retry. Tracking to frozen stops the trim tracker and auto_relock, and lock is
still reported. Power-down raises pd and hold and keeps every code, and it
does not count as a loss of lock. Waking up runs bias and then close and lock,
with a retry if vmon flags, and no band search. A request made during start-up
takes effect when start-up ends, and a start request wins over a power-down
request.

Each rate keeps its own trim code, XOR-side offset and err_trim, and the
searches and the tracker work on the running rate's. When CTRL.rate differs
from the running rate in tracking or frozen, the controller flips rate,
holds the old rate's codes and runs the four-state trim search and the
XOR-side search afresh for the new rate in state 6, with lock low. That
fall of lock sets no lol and is not counted. The band, the loop and ofs are
left alone, and when the searches end the controller goes back to the mode
it was in and lock rises again. We search on every change, even to a rate
whose codes are held, because a held code may have drifted and frozen mode
has no tracker. Held codes serve only a wake-up from power-down at the same
rate. A rate requested during start-up or power-down is taken once start-up
or the wake-up has ended, and lock then stays low from the accept step
until the new rate's searches end. An override of the new rate's TRIM or XOFS is loaded in place
of its search. page only selects what addresses 3 and 7
show, so we can read or set the held rate's codes while the other runs
(0x78 in CTRL asks for quarter rate and pages it, with the other fields at
their reset values).

For d_cosim, `rtl/dq_ctrl_cosim.sv` gathers the ports into one input vector,
{reg_wdata, reg_addr, reg_we, high, low, dec, fb, rst_n, clk}, and one output
word of 44 bits in two ports, outputs_high[43:32] = {rate, qtrim, xofs} and
outputs[31:0] = {swap, reg_rdata, err, lock, pd, qed_en, narrow, ofs, short,
chop, hold, trim, band}. ngspice's Icarus shim carries at most 32 bits a
port, and outputs_high is declared first, so in Icarus and in Verilator an
instance lists its output nodes from rate down to band0.

## Behavioural model

The model benches fit the blocks afresh at their corner, through the same
netlists that the transistor benches use, and measure only the points their
rows need. The `model` bench takes the lock band and vctrl for 32 times the
reference, Kvco from five control voltages, the pump's up and down currents
and its net charge a cycle at zero phase error, R, C1 and C2 from an .ac at
vctrl, the varactor filter's pole and the loop delay, and evaluates the linear
loop in `dawnquad/linear.py`. The `settle` bench runs transistor ref_in, pfd,
cp, lpf and bias around a Verilog-A oscillator that carries its divider chain
(`model/oscillator_divider.va`, compiled by OpenVAF in each run), from a
110 ps phase error for 0.8 us, and again at half the time step. Its fb is a
smooth wave of the oscillator's phase over 32, delayed by the fitted divider
delay and with div8's fitted edge time, so no fb edge waits for a time point
and the steps can be 10 ps between the detector's edges. The `loop` bench runs the whole
transistor loop and then the settle deck from the same band, vctrl and phase
error, aligned to the first feedback edge, and compares the two. The
`startup` bench runs the whole behavioural loop with a behavioural pump,
vmon and quadrature detector around dq_ctrl through d_cosim (Icarus), from
reset release to lock with the trim done. There the oscillator
(`model/oscillator.va`) runs at an eighth of its frequency into XSPICE
dividers, since the controller counts fb and lock time is read in
microseconds.

Several benches make the same block fits at a corner: the band search and
the hold run (`loop`, `lock_short`, `model`, `noise`, `settle`, `spur`), the
tuning points about the lock vctrl, and the pump, detector, filter and
divider-chain runs. These decks run once in a check. `dawnquad/deck.py`
keys each by its text, less comment lines, with the header, the blocks and
the two files that it includes; the first bench to reach a deck runs it
while later ones wait, and these copy in its tables and a log that names
the run that made it. A failed run leaves nothing behind, so the next
bench runs it again. The quad and quarter benches likewise build dq_ctrl's
harness once for the check. `make signoff` empties `build/shared_runs`
first. At typ and 240 MHz, `signoff sim` of model, noise, settle, spur and
lock_short side by side gave the same figures as before and took 868 CPU-s
against 1308 with each bench making its own fits.

## Building and testing

The project needs ngspice 45 with the PDK's OSDI models, OpenVAF, Verilator
and Icarus Verilog, the PDK under `$PDK_ROOT` (ihp-sg13g2), OpenROAD, Yosys
and the stock OpenROAD flow under `$FLOW_HOME` for the controller's layout,
Python 3 with the packages in `requirements.txt`, a Python with KLayout's
module in `$PYTHON_EXE` for the PDK's PCells, and `signoff`, the sign-off
command installed on the machine. `signoff` compares every figure with the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list,
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the loop bench at the typical corner (the whole transistor loop, then the model's comparison) and prints its figures |
| `make layout`, `make extract` | draw qdiv into `build/gds/qdiv.gds`, then extract it and merge its fingers for the benches (every signoff target does both first) |
| `make layout-picture` | redraws `doc/qdiv_layout.png` from the GDS |
| `make logic` | builds and runs the controller's Verilator bench and its Icarus reset test |
| `make check` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | redraws the tuning curves, the lock transient and the phase noise from the whole `signoff run`'s tables where they exist, else from fresh runs, and prints what it read |
| `make startup-cases` | start-up model cases at slow and 240 MHz with fb 0.2 and 0.8 period from the reference at the close, into `runs/startup_cases.csv` (outside CI) |
| `make quad-cosim` | dq_ctrl through d_cosim around the extracted qdiv and the transistor div2, qpre, obuf, qed and bias at typ, one mismatch sample, then a skew sweep around its final code, into `runs/quad_cosim.csv` (outside CI, about 65 minutes of one core) |
| `make quad-cosim RATE=quarter` | the same at quarter rate: CTRL.rate is written during start-up, the run follows the search that the rate change starts on div2's quarter-rate buffers, qpre and obuf's quarter-rate pairs, and the sweep moves qtrim, into `runs/quad_cosim_quarter.csv` (outside CI; not yet run to its end, which at the pace seen needs several hours of one core) |
| `make noise-check` | the noise budget's one check: the free-running oscillator with seeded noise sources sized from .noise, its edge jitter against the impulse sensitivity's prediction, into `runs/noise_check.csv` (outside CI, about 15 minutes of one core) |
| `make crossings` | each block's shortest bench once at the four crossings of supply, temperature and passives in `crossings/crossings.toml`, into `runs/crossings.csv` (outside CI, about 17,700 CPU-s for every bench and crossing with the quarter-rate benches, two runs side by side unless `-j` says more) |

`.ci/run` installs the Python packages and calls `make check`, then prints
`signoff/pending`.

## Estimated wiring

Until a block is drawn, every net inside it carries a capacitor to vss of
0.5 fF for each device terminal on the net, and at least 1 fF (the `cw_*`
capacitors in each block). Nets between blocks carry 0.15 fF per um of the
route length estimated from the floor plan, in `spice/dawnquad.sp`. A drawn
block loses these and is simulated from its extraction. qdiv, the one
drawn so far, shows how far the rule falls short on fast nets: its latch
nodes extract at about 22 fF against 3 fF estimated, and its outputs at
12.9 fF against 4 fF (`doc/failures.rst`).

## CI budget

The table is from the `.ci/run` of commit b0976e2 on a clean clone (8-core
machine, empty HOME, nothing else simulating), which took 5479 s in all:
the Python tests, layout and extraction about 40 s, the spec rows of
`signoff/dawnquad.toml` 5010 s and its faults 430 s after them, then
`signoff/qdiv.toml` (spec 138 s, faults 5 s). Times are wall-clock seconds
of one run (one corner, one sample), read from each run folder's files.
Every ngspice run is one thread with eight runs on eight cores, so a run's
wall time is its CPU time; the flow runs on two cores.

| Bench | Runs | Seconds a run | CPU-s, all runs | What sets it |
|---|---|---|---|---|
| quarter | 24 (8 samples a corner) | 340 to 400 | about 9,000 | a 7-cycle run for qpre's DC differences, then the quad bench's runs at quarter rate, whose cycles are twice as long |
| quad | 24 (8 samples a corner) | 243 to 297 | 6625 | XOR averages at three codes in both swap states and at two xofs codes, the shorted-input decisions, the comparator's thresholds at the picked ofs, dq_ctrl's searches and tracker in Verilator, a final run in both swap states |
| settle | 6 | 817 to 856 | 5050 | block fits, then two 0.8 us model runs at 10 and 5 ps steps |
| noise | 6 | 689 to 853 | 4660 | the model bench's fits, 32 charge kicks and .noise at 16 bias points of the oscillator, the pump and filter .noise, about 42 edge stages |
| loop | 1 (typ, 245 MHz) | 4078 | 4078 | 0.5 us of the whole loop at 2.5 ps steps after a band search and three start runs, then the block fits and two model runs |
| lock_short | 6 | 547 to 604 | 3430 | an oscillator fit with qdiv and bias, one start run, ten cycles of the whole loop |
| startup | 6 | 439 to 513 | 2876 | fits of the oscillator, pump, filter, vmon and two trim codes, then 18.3 us of model |
| model | 7 | 269 to 352 | 2262 | the band search, a 12 ns whole-IP run for the divider delay, detector runs |
| spur | 6 | 294 to 346 | 1894 | the oscillator fit, an alignment run, four phase errors, 12 reference cycles at 5 ps steps |
| divider | 3 | 572 to 629 | 1800 | up to 8 input frequencies at trim 31, then trim 63 |
| flow | 1, on 2 cores | 873 | about 1750 | the stock OpenROAD flow from synthesis to a filled, routed layout and its report |
| vco | 3 | 522 to 594 | 1667 | 16 bands by 5 control voltages, 3 ns each |
| qdiv_trim | 3 | 374 to 423 | 1193 | 11 codes of 28 output cycles at 200 steps a cycle |
| quarter_trim | 3 | 127 to 140 | about 400 | 11 codes of 25 input cycles at 25 steps a cycle |
| band_temperature | 3 | 299 to 319 | 928 | 16 bands, then 20 points at -40 and 125 C |
| quarter_duty | 24 (8 samples a corner) | 85 to 95 | about 2,200 | 49 quarter-rate cycles at 100 steps a cycle, 40 of them for obuf's coupling capacitors to settle |
| duty | 24 (8 samples a corner) | 21 to 31 | 620 | 41 input cycles at 25 steps a cycle |
| dead_zone | 3 | 175 to 185 | 540 | nine phase errors of 6.5 reference cycles |
| logic | 1 | 15 | 15 | Verilator build and bench, Icarus reset test |
| swing_reference | 3 | 4 to 5 | 14 | the bias block alone: an operating point, 3.2 us from pd falling at 1 ns steps, a loop-break .ac |

The rows add up to about 39,400 CPU-s, 4925 s over eight cores, against
the 5010 s that the rows took, so the check is set by the total CPU.

The quarter-rate rows came after that run. Their figures are from
`signoff sim` runs on this machine at a load of 8 to 10 (quarter, quarter_duty
and quarter_trim above), and they add about 13,200 CPU-s with the rest:
lock_short's quarter-rate power run at typ and 250 MHz (about 460), the
startup model's rate change (about 50 a run, 300), and the flow of the
larger controller (about 450). The whole check then comes to about
52,600 CPU-s, 6600 s over eight cores, and with the faults and qdiv's
configuration about 7100 s, 118 minutes, on this machine. At the 1.75 times
above that is about 4060 s, 68 minutes, on the machine of 829d65c, within
the 75-minute aim there.

This machine ran slower than the one that took 3740 s for the `.ci/run` of
829d65c. The benches whose blocks did not change take about 1.75 times
their CPU-s there (vco 1667 against 950, dead_zone 540 against 304), so
this check would take about 3130 s, 52 minutes, on that machine. On this
one it took 91 minutes, within CI's 120.

The quad bench took 9579 CPU-s in the run of 829d65c, before the work on
the crossings changed it. Its comparator searches now run on a deck of qed
and bias alone, and the two threshold searches at ofs 16, which gave only
the comparator's offset before its trim, are no longer run. At typ on this
machine 8 samples took 2038 CPU-s in a `signoff sim` at a load of about 7,
against 4656 for the old bench measured earlier on the same machine, and in
this run the bench took 6625 CPU-s, about 3790 on the
machine of 829d65c, 0.40 of its old cost. The bias block that duty, quad,
divider and qdiv_trim now carry in place of ideal current sources makes
each of their decks about 1.5 times dearer. The swing_reference bench adds
about 15 CPU-s.

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file, and the top `dawnquad.sp`, which decks include |
| `benches/` | ngspice decks and the lane load model |
| `layout/` | the script that draws qdiv, the finger merge of its extraction, and the layout picture |
| `model/` | the Verilog-A oscillator and the settle and start-up deck templates |
| `rtl/` | the controller dq_ctrl and its d_cosim wrapper |
| `tb/` | the controller's Verilator bench with its plant model, and the Icarus reset test |
| `dawnquad/` | measurements, deck running, block fits, the linear loop, the model decks and the bench entry points |
| `signoff/` | the configuration, the specification's limits and the pending list |
| `flow/` | dq_ctrl's configuration, SDC and track and route settings for the PDK's stock OpenROAD flow; `run.sh` runs it from RTL to a filled, routed layout, and `corners.tcl` reports each corner's slack |
| `crossings/` | the configuration of the crossings run, the whole IP's with four more corners |
| `runs/` | records of the make targets outside CI |
| `tests/` | pytest cases, with the project's own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design failures and plots |

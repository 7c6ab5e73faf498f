# dawnquad

dawnquad is a 4 GHz I/Q clock IP on IHP SG13G2 at 1.2 V for a four-lane
half-rate receiver at 7.68 to 8.00 Gb/s. An integer-N charge-pump PLL locks an
LC oscillator at 7.68 to 8.00 GHz to a 240 to 250 MHz reference with a
feedback ratio of 32. A CML master-slave divide-by-2 makes I and Q at 3.84 to
4.00 GHz, a CML pre-driver per phase carries the skew trim, CML buffers drive
I and Q to the lanes, and a quadrature-error detector reads them at the buffer
outputs through a symmetric XOR. The controller dq_ctrl, in SystemVerilog,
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
          │      div8 ◄── div2 ◄───────┘  dummy ◄──┘                          │
          ▼                                                                  qed ─► dec
      dq_ctrl (rtl/): band, trim, hold, narrow, chop, swap, short, ofs, xofs, qed_en, pd, registers, lock, err
```

The analog top (`spice/dawnquad.sp`) brings every code out as a port, and
dq_ctrl drives them in the chip. The transistor benches tie the codes, and the
behavioural start-up bench runs dq_ctrl itself through ngspice's d_cosim.

## Results

Every figure below comes from one `signoff run` of `.ci/run` on a clean
clone of commit bbd368b (8-core machine, empty HOME), with the bench and
corner named. qdiv is simulated from its extraction in every bench that
holds it ("extracted": qdiv from its layout, the other blocks as schematic),
"schematic" figures are transistor blocks with estimated wiring, "model"
figures come from the behavioural loop fitted to block runs at the same
corner, and "RTL" figures from the controller's benches. Where two figures
share a cell they are at 240 and 250 MHz. The duty and quadrature rows take
the worst of 8 mismatch samples at each corner. The run ended SIGNOFF OPEN
for `signoff/dawnquad.toml` (29 of 36 spec items passed, the seven open
items being the noise, spur and flow rows that are not built yet, and all
three faults caught) and SIGNOFF PASS for `signoff/qdiv.toml`.

| Row | Limit | typ | slow | fast | Bench, source |
|---|---|---|---|---|---|
| lowest VCO frequency (GHz) | at most 7.68 | 7.217 | 6.967 | 7.468 | vco, extracted |
| highest VCO frequency (GHz) | at least 8.00 | 8.428 | 8.185 | 8.681 | vco, extracted |
| smallest band overlap (% of step) | at least 30 | 99.3 | 69.9 | 131.7 | vco, extracted |
| smallest varactor coverage (band steps) | | 1.97 | 1.68 | 2.30 | vco, extracted |
| qdiv alone, highest input divided by 2 at trim 31 (GHz) | at least 8.8 | | 10.4 (worst corner) | | qdiv_range, extracted |
| divider, highest input passed (GHz) | at least 8.8 | 9.6 | 9.2 | 9.6 | divider, extracted |
| divider, lowest input passed (GHz) | at most 7.0 | 6.2 | 6.2 | 6.2 | divider, extracted |
| swing at the lane load with the I / Q bank full (mVppd) | | 778 / 779 | 618 / 619 | 801 / 802 | divider, extracted |
| trim range up / down (deg) | at least 6 | 7.56 / 7.48 | 8.10 / 8.03 | 6.64 / 6.56 | qdiv_trim, extracted |
| largest trim step (deg) | at most 0.35 | 0.291 | 0.321 | 0.265 | qdiv_trim, extracted |
| trim reversals | at most 0 | 0 | 0 | 0 | qdiv_trim, extracted |
| quadrature error after trim (deg) | at most 2.0 (stretch 1.0) | 0.294 | 0.825 | 0.218 | quad, extracted |
| quadrature error before trim (deg) | reported | 1.239 | 1.155 | 1.367 | quad, extracted |
| trim closed on transistors: final code against the sweep's quadrature code | within one step | -11 against -11.31 (0.076 deg) | | | quad-cosim (`make quad-cosim`, outside CI, sample 1), extracted |
| lowest duty cycle of I and Q (%) | at least 48 | 49.41 | 49.35 | 49.46 | duty, extracted |
| highest duty cycle of I and Q (%) | at most 52 | 50.58 | 50.77 | 50.53 | duty, extracted |
| smallest swing at the lane loads, trim at zero (mVppd) | at least 600 | 771.9 | 637.4 | 781.0 | duty, extracted |
| phase margin (deg) | at least 55 | 67.6 / 67.8 | 68.1 / 67.8 | 65.7 / 66.4 | model, model |
| loop bandwidth at 245 MHz (MHz) | 2.7 to 3.3 | 3.00 | | | model, model |
| start to lock with trim done (us) | at most 25 | 18.32 / 17.59 | 18.32 / 17.59 | 18.32 / 17.59 | startup, model |
| settling error, last 40 cycles (ps) | at most 3 | 0.876 / 0.507 | 0.713 / 0.594 | 0.605 / 0.560 | settle, model |
| lock error, last 40 cycles, 245 MHz (ps) | at most 3 | 1.855 | | | loop, extracted |
| oscillator cycles per reference cycle, 245 MHz | 31.99 to 32.01 | 31.99938 | | | loop, extracted |
| model against transistors, 245 MHz (% of step) | at most 20 | 7.85 | | | loop, model against extracted |
| ten cycles from lock, ratio | 31.95 to 32.05 | 32.020 / 32.026 | 32.032 / 32.034 | 32.017 / 32.017 | lock_short, extracted |
| ten cycles from lock, vctrl correction (mV) | at least 1.0 | 13.1 / 13.6 | 15.3 / 16.1 | 12.0 / 12.6 | lock_short, extracted |
| vctrl ripple at twice the oscillator frequency (mV) | at most 5 | 1.46 / 1.21 | 0.99 / 0.96 | 1.60 / 1.50 | lock_short, extracted |
| power (mW) | at most 40 at typ | 29.7 / 29.9 | 24.8 / 24.9 | 35.0 / 35.2 | lock_short, extracted |
| dead zone, smallest incremental gain (share of pump current) | at least 0.5 | 1.24 | 1.25 | 1.32 | dead_zone, schematic |
| band held from -40 to 125 C, margin inside vmon (mV) | at least 10 | 40.8 | 16.9 | 34.8 | band_temperature, extracted |
| logic bench failures / cases / unknowns after reset | 0 / at least 6 / 0 | 0 / 21 / 0 | | | logic, RTL |

The quad bench measures each sample's detector in its four swap states on
transistors, lets dq_ctrl's own searches pick the codes in Verilator on a
plant fitted to those runs, and confirms the skew at the lane loads at the
picked code in both input-swap states (the worse one is the figure). Every
one of its 24 runs ended, and err_trim stayed low in all of them. The
four-state mean cancels the XOR cells' own offset (-6.0 to +7.9 mV, up to
2.7 degrees at slow sample 6) and the comparator's. What is left is where the detector's
zero sits against quadrature at the lane loads, set mostly by the mismatch
of the input swap's switches, up to 0.82 degree at slow. Each state's search
ended at most 16.9 codes from zero, inside the bank's 31. The comparator's
offset search ran off its range in 4 of the 24 samples, which moves no row
(`doc/failures.rst`).

The divider figures are the last passing points of a 0.4 GHz grid that ends
at 9.6 and 6.2 GHz. The settle runs are 0.8 us long, and each agrees with
its rerun at half the step. The loop runs 0.5 us after its 108.8 ps step.
The model there starts about 190 ppm above 32 times the reference and settles
faster over the first cycles than the transistors, by 7.85 % of the step at
most. The lock_short ratio sits above 32 because the loop is catching up
the 50 ps step within the ten cycles. The correction takes vctrl as its mean
over the last oscillator cycle before each reference edge.

At zero phase error the pump moves a net charge that the loop nulls with a
static offset of about -15 ps at typical (loop bench). The start-up model
locks in the same number of controller clocks at every corner, because the
loop settles inside the 2 us vmon blanking. Its cases with fb 0.2 and 0.8
period from the reference at the close (`make startup-cases`,
`runs/startup_cases.csv`, model, slow, 240 MHz) all locked in 18.32 us
without a retry, with vctrl driven outside vmon's window after the close.
Jitter, the reference spur and the controller's flow are not built yet and
stand in `signoff/pending`.

The tuning curves and the lock transient come from the same run (`make
plots`, which read `spec/vco/typ/vco_tuning.csv` and
`spec/loop/typ_fref_mhz_245/loop.txt` of its `build/signoff/dawnquad`).
At lock vctrl dips by about 50 mV at every reference edge and recovers
within about 150 ps, 63 mV peak to peak, which the zoom shows.

![Tuning curves at typical](doc/vco_tuning.png)

![Lock transient at typical](doc/lock_transient.png)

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
| div2 | CML divide-by-2 clocked by I, matched dummy input on Q, CML-to-CMOS | 28 | 1.64 mA |
| div8 | three TSPC divide-by-2 stages | 29 | 0.08 mA |
| qed | symmetric Gilbert XOR pair with an input swap at the quads' gates and a 5-bit offset DAC into its loads, two-pole RC, preamplifier, chopper, StrongARM with 5-bit offset trim | 95 | 1.32 mA |
| obuf | one-stage 4 mA CML buffer driven by qdiv's pre-driver, one each for I and Q | 4 | 4.05 mA |
| bias | mirrors from iref, rppd dividers for vsearch and the varactor biases | 14 | 0.47 mA |

The currents come from each block's own testbench at typical, not from the
whole loop, whose supply figure is in the power row above.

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
| i_p, i_n, q_p, q_n | out | CML I and Q to the lane loads |
| clk | out | ref/2, the controller clock |
| fb | out | feedback clock, to the controller's counter |
| dec | out | quadrature detector decision, made on the falling edge of clk |
| low, high | out | vctrl below 0.29 or above 0.71 of vdd, or inside the narrow thresholds while narrow is high |
| band[3:0] | in | oscillator band, a higher code is a lower frequency |
| trim[5:0] | in | trim[5] picks the Q bank (1) or the I bank (0), trim[4:0] its size |
| hold | in | steers the pump currents away from vctrl and ties vctrl to vsearch |
| chop, short | in | swap or short the comparator inputs (short also ties the preamplifier's inputs) |
| swap | in | exchanges the inputs of both XOR cells' switching quads, which inverts the XOR's signal and keeps its offset |
| ofs[4:0] | in | comparator offset, code 16 adds none, a higher code raises the threshold |
| xofs[4:0] | in | XOR-side offset, a current DAC into the XOR loads, code 16 adds none, a higher code lowers the average by about 0.75 mV a step |
| qed_en | in | enables the quadrature detector |
| pd | in | turns every bias current off |
| narrow | in | moves both vmon thresholds 45 mV inwards at 1.2 V, for the acceptance window |
| vdd, vss | | 1.2 V +/- 5 % |

With chop, swap and short low, dec is high when Q lags I by more than 90
degrees. Either of chop and swap alone inverts that.

## Controller

dq_ctrl runs on clk, except for the fb counter and the reference watchdog,
which run on fb and cross into clk as a Gray code and a handshake. After
reset it starts on its own in tracking mode, because CTRL.start resets to 1.
While rst_n is low, pd and hold are high and every other output is at its
reset value.

| Port | Direction | What it is |
|---|---|---|
| clk, rst_n | in | ref/2, and the asynchronous reset, low active, released through a synchroniser in each domain |
| fb | in | div8 output, 240 to 275 MHz, counted in its own domain |
| dec, low, high | in | qed decision (read on the rising edge after it is made), vmon flags |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register interface, sampled on the rising edge of clk |
| band[3:0], trim[5:0], ofs[4:0], xofs[4:0] | out | codes, reset values 8, 0, 16 and 16 |
| hold, pd, chop, swap, short, narrow, qed_en | out | analog controls |
| lock, err | out | lock (dropped by the watchdog), err_band or err_trim |
| reg_rdata[7:0] | out | read data |

| Address | Register | Fields (reset value) |
|---|---|---|
| 0 | CTRL | [1:0] mode: 0 tracking, 1 frozen, 2 or 3 power-down; [2] start, reads 1 until taken; [3] auto_relock; [4] trim_track (0x1C) |
| 1 | STATUS | [0] locked, [1] lol (write 1 to clear), [2] err_band, [3] err_trim, [7:4] state (0x00) |
| 2 | BAND | [3:0] running band, written as the override value; [7] override, used at the next start in place of the search (0x08) |
| 3 | TRIM | [5:0] running code, written as the override value; [7] override, stops the tracker and is loaded at the next start (0x00) |
| 4, 5 | COUNT | last band-search count, [7:0] and [9:8], 512 expected |
| 6 | LOLCOUNT | loss-of-lock events, saturating at 255, cleared by a write |
| 7 | XOFS | [4:0] running XOR-side offset trim, written as the override value; [7] override, loaded at the next start in place of the XOR-side search (0x10) |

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

For d_cosim, `rtl/dq_ctrl_cosim.sv` gathers the ports into one input vector,
{reg_wdata, reg_addr, reg_we, high, low, dec, fb, rst_n, clk}, and one output
word of 37 bits in two ports, outputs_high[36:32] = {xofs} and
outputs[31:0] = {swap, reg_rdata, err, lock, pd, qed_en, narrow, ofs, short,
chop, hold, trim, band}. ngspice's Icarus shim carries at most 32 bits a
port, and outputs_high is declared first, so in Icarus and in Verilator an
instance lists its output nodes from xofs4 down to band0.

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
| `make plots` | redraws the tuning curves and the lock transient from the whole `signoff run`'s tables where they exist, else from fresh runs, and prints what it read |
| `make startup-cases` | start-up model cases at slow and 240 MHz with fb 0.2 and 0.8 period from the reference at the close, into `runs/startup_cases.csv` (outside CI) |
| `make quad-cosim` | dq_ctrl through d_cosim around the extracted qdiv, div2, obuf and the transistor qed at typ, one mismatch sample, then a skew sweep around its final code, into `runs/quad_cosim.csv` (outside CI, about 65 minutes of one core) |
| `make noise-check` | the noise budget's one check: the free-running oscillator with seeded noise sources sized from .noise, its edge jitter against the impulse sensitivity's prediction, into `runs/noise_check.csv` (outside CI, about 15 minutes of one core) |
| `make crossings` | each block's shortest bench once at the four crossings of supply, temperature and passives in `crossings/crossings.toml`, into `runs/crossings.csv` (outside CI, about 4,800 CPU-s at two runs side by side) |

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

The `.ci/run` of commit bbd368b on a clean clone (8-core machine, empty
HOME, nothing else simulating) took 2881 s in all: the Python tests, layout
and extraction about 20 s, the spec rows of `signoff/dawnquad.toml` 2672 s
and its faults 190 s after them, then `signoff/qdiv.toml` (spec 72 s, faults 4 s). signoff
starts the benches in the order of the locked rows, which list the longest
first, so the whole loop started at once and ended 2524 s in, while the
other benches filled the remaining seven cores; the last rows (qdiv_trim)
started only as the loop ended. Times are wall-clock seconds of one run
(one corner, one sample), read from the times of each run folder's first
and last files. Every run is one ngspice at a time on one thread with eight
runs on eight cores, so a run's wall time is its CPU time, and the CPU
column adds up the runs of each bench.

| Bench | Runs | Seconds a run | CPU-s, all runs | What sets it |
|---|---|---|---|---|
| quad | 24 (8 samples a corner) | 233 to 381 | 7386 | XOR averages at three codes in both swap states and at two xofs codes (25 steps a drive cycle), the shorted-input decisions, the comparator's thresholds at ofs 16 and at the picked ofs (12 decisions each, about two thirds of a run), dq_ctrl's searches and tracker in Verilator, a final run in both swap states |
| settle | 6 | 500 to 552 | 3175 | block fits, then two 0.8 us model runs at 10 and 5 ps steps |
| loop | 1 (typ, 245 MHz) | 2524 | 2524 | 0.5 us of the whole loop at 2.5 ps steps, about 365 MOS, after a band search and three start runs, then the block fits and two 0.25 us model runs at 20 and 10 ps steps |
| lock_short | 6 | 304 to 329 | 1908 | an oscillator fit with qdiv and bias, one start run, ten cycles of the whole loop |
| startup | 6 | 239 to 273 | 1530 | fits of the oscillator, pump, filter, vmon and two trim codes, then 18.3 us of model at 20 ps steps |
| model | 7 (240 and 250 MHz at each corner, 245 MHz at typ) | 166 to 198 | 1292 | the band search, a 12 ns whole-IP run for the divider delay, detector runs |
| vco | 3 | 293 to 342 | 962 | 16 bands by 5 control voltages, 3 ns each, with qdiv and bias |
| divider | 3 | 305 to 318 | 933 | up to 8 input frequencies at trim 31, then trim 63, 208 input cycles each |
| qdiv_trim | 3 | 147 | 441 | 11 codes of 28 output cycles at 200 steps a cycle |
| band_temperature | 3 | 108 to 116 | 339 | 16 bands at 2.5 ns, then 20 points of 4 ns at -40 and 125 C |
| duty | 24 (8 samples a corner) | 7 to 10 | 209 | 41 input cycles at 25 steps a cycle |
| dead_zone | 3 | 61 to 64 | 187 | nine phase errors, 6.5 reference cycles each at 10 ps steps |
| logic | 1 | 7 | 7 | Verilator build and bench, Icarus reset test |
| qdiv_range (qdiv.toml) | 3 | 65 to 70, side by side | 205 | five input frequencies, 46 cycles each, qdiv alone with its loads |

The rows add up to about 20,840 CPU-s, 2605 s over eight cores, against the
2672 s that the rows took, and the loop's one run is 2524 s of that. The
three [[fault]] entries then ran side by side in 190 s: the logic bench, the
model bench at typical and 245 MHz for the loop_bandwidth row, and
band_temperature at every corner for vmon's step resistor. The quad bench's
clock runs at 25 steps a drive cycle and its 12-decision threshold searches
took its CPU from 9187 to 7386 s against the `.ci/run` of 75d224e
(doc/failures.rst), and the whole check from 3025 to 2881 s. The check
cannot end before the loop's run, so its time is now that run plus about
six minutes. That run took 58 minutes on the slower machine before the
detector grew, and 42 minutes here, so this machine is about 1.4 to 1.6
times as fast, and the whole check would take about 66 to 77 minutes
there: at the 75-minute aim, with no margin. A machine half as fast as this
one would take about 96 minutes.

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

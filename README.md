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
dc98ba6 on a clean clone (8-core machine, empty HOME). It ended SIGNOFF
PASS for `signoff/qdiv.toml` and SIGNOFF OPEN for `signoff/dawnquad.toml`,
open only on the three rows in `signoff/pending`: the two device-limit rows,
which the oscillator misses, and quarter_jitter, which is not built yet. qdiv is
simulated from its extraction in every bench that holds it ("extracted":
qdiv from its layout, the other blocks as schematic), "schematic" figures
are transistor blocks with estimated wiring, "model" figures come from the
behavioural loop fitted to block runs at the same corner, "estimate" figures
from the noise budget, "layout" figures from the controller's run through
the stock OpenROAD flow, and "RTL" figures from the controller's benches.
Where two figures share a cell they are at 240 and 250 MHz. The duty and
quadrature rows take the worst of 8 mismatch samples at each corner. The
swing reference's own rows (swing_reference bench, schematic) give a largest
line error of 1.24 %, settling from pd within 0.27 to 0.32 us and a loop
margin of 73.2 to 79.5 degrees over the three corners. A rate change took
2.93 us at 240 MHz and 2.82 us at 250 MHz from the request to lock with the
new trim done at every corner (startup bench, model).

| Row | Limit | typ | slow | fast | Bench, source |
|---|---|---|---|---|---|
| lowest VCO frequency (GHz) | at most 7.68 | 7.217 | 6.967 | 7.468 | vco, extracted |
| highest VCO frequency (GHz) | at least 8.00 | 8.428 | 8.185 | 8.681 | vco, extracted |
| smallest band overlap (% of step) | at least 30 | 99.3 | 69.9 | 131.6 | vco, extracted |
| qdiv alone, highest input divided by 2 at trim 31 (GHz) | at least 8.8 | | 10.4 (worst corner) | | qdiv_range, extracted |
| supply pushing at the band and vctrl nearest 7.84 GHz (MHz/V) | aim -20 to 20 | -191.5 | -164.8 | -222.2 | vco, extracted |
| terminal pairs over the kit's limits, oscillator with coil, qdiv's input and bias | at most 0 | 22 | 4 | 22 | soa, schematic with qdiv extracted |
| smallest margin to the kit's limits, same runs (mV) | reported | -194.6 | -67.1 | -341.9 | soa, schematic with qdiv extracted |
| terminal pairs over the kit's limits, ten cycles in lock | at most 0 | 14 / 14 | 4 / 4 | 10 / 18 | lock_short, extracted |
| smallest margin to the kit's limits in lock (mV) | reported | -124.2 / -140.5 | -0.5 / -37.2 | -212.9 / -239.1 | lock_short, extracted |
| divider, highest input passed (GHz; the grid ends at 9.2) | at least 8.8 | 9.2 | 9.2 | 9.2 | divider, extracted |
| divider, lowest input passed (GHz; the grid ends at 6.6) | at most 7.0 | 6.6 | 6.6 | 6.6 | divider, extracted |
| swing at the lane load with the I / Q bank full (mVppd) | | 1007 / 1007 | 690 / 690 | 1152 / 1151 | divider, extracted |
| trim range up / down (deg) | at least 6 | 7.21 / 7.15 | 7.80 / 7.73 | 6.33 / 6.27 | qdiv_trim, extracted |
| largest trim step (deg) | at most 0.35 | 0.273 | 0.311 | 0.250 | qdiv_trim, extracted |
| trim reversals | at most 0 | 0 | 0 | 0 | qdiv_trim, extracted |
| quadrature error after trim (deg) | at most 2.0 (stretch 1.0) | 0.552 | 0.453 | 0.428 | quad, extracted |
| quadrature error before trim (deg) | reported | 1.089 | 0.754 | 1.224 | quad, extracted |
| trim closed on transistors: final code against the sweep's quadrature code | within one step | -11 against -11.31 (0.076 deg) | | | quad-cosim (`make quad-cosim`, outside CI, sample 1, run before the divider and pump mends), extracted |
| quarter rate: trim closed on transistors, final qtrim against the sweep's quadrature code | within one step | 4 against 3.505 (0.156 deg) | | | quad-cosim (`make quad-cosim RATE=quarter`, outside CI, sample 1), extracted |
| lowest duty cycle of I and Q (%) | at least 48 | 49.33 | 49.01 | 49.45 | duty, extracted |
| highest duty cycle of I and Q (%) | at most 52 | 51.12 | 51.68 | 51.00 | duty, extracted |
| smallest swing at the lane loads, trim at zero (mVppd) | at least 600 | 957.3 | 673.2 | 1086.6 | duty, extracted |
| quarter rate: quadrature error after trim (deg) | at most 2.0 (stretch 1.0) | 0.418 | 0.349 | 0.349 | quarter, extracted |
| quarter rate: quadrature error before trim (deg) | reported | 1.957 | 2.156 | 1.877 | quarter, extracted |
| quarter rate: lowest and highest duty cycle of I and Q (%) | 48 to 52 | 49.53 to 50.66 | 49.37 to 50.71 | 49.53 to 50.75 | quarter_duty, extracted |
| quarter rate: smallest swing at the lane loads (mVppd) | at least 600 | 1120.0 | 691.5 | 1353.6 | quarter_duty, extracted |
| quarter trim range up / down (deg) | at least 6 | 7.71 / 7.70 | 8.97 / 8.95 | 6.42 / 6.41 | quarter_trim, extracted |
| largest quarter trim step (deg) | at most 0.35 | 0.281 | 0.332 | 0.233 | quarter_trim, extracted |
| quarter trim reversals | at most 0 | 0 | 0 | 0 | quarter_trim, extracted |
| phase margin (deg) | at least 55 | 67.6 / 67.7 | 68.3 / 68.0 | 65.7 / 66.4 | model, model |
| loop bandwidth at 245 MHz (MHz) | 2.7 to 3.3 | 3.03 | | | model, model |
| random jitter, 100 kHz to 100 MHz (ps rms) | at most 1.5 (stretch 1.2) | 0.301 / 0.315 | 0.346 / 0.358 | 0.280 / 0.293 | noise, estimate (signoff sim of 5d4edca) |
| reference spur at the oscillator (dBc) | at most -42 | -63.96 / -60.76 | -56.27 / -55.48 | -67.90 / -67.12 | spur, schematic (Kvco with the extracted qdiv) |
| reference spur at I and Q (dBc) | reported | -69.98 / -66.78 | -62.29 / -61.50 | -73.92 / -73.14 | spur, schematic |
| static offset that nulls the pump's net charge (ps) | reported | -8.41 / -4.86 | -11.82 / -11.80 | 0.01 / -0.01 | spur, schematic |
| start to lock with trim done (us) | at most 25 | 18.32 / 17.59 | 18.32 / 17.59 | 18.32 / 17.59 | startup, model |
| settling error, last 40 cycles (ps) | at most 3 | 0.867 / 0.501 | 0.707 / 0.589 | 0.600 / 0.556 | settle, model |
| lock error, last 40 cycles, 245 MHz (ps) | at most 3 | 0.594 | | | loop, extracted |
| oscillator cycles per reference cycle, 245 MHz | 31.99 to 32.01 | 32.00011 | | | loop, extracted |
| model against transistors, 245 MHz (% of step) | at most 20 | 6.85 | | | loop, model against extracted |
| ten cycles from lock, ratio | 31.95 to 32.05 | 32.020 / 32.023 | 32.030 / 32.030 | 32.017 / 32.015 | lock_short, extracted |
| ten cycles from lock, vctrl correction (mV) | at least 1.0 | 14.8 / 14.0 | 16.9 / 17.4 | 12.8 / 13.1 | lock_short, extracted |
| vctrl ripple at twice the oscillator frequency (mV) | at most 5 | 1.46 / 1.21 | 0.99 / 0.96 | 1.60 / 1.49 | lock_short, extracted |
| power (mW) | at most 40 at typ | 33.9 / 34.1 | 26.5 / 26.6 | 42.0 / 42.1 | lock_short, extracted |
| power at quarter rate, 250 MHz (mW) | at most 40 at typ | 35.97 | | | lock_short, extracted (signoff sim at typ with qdiv's Q pre-driver and div2's dummy off at quarter rate) |
| IP power with dq_ctrl, half / quarter rate, 250 MHz (mW) | at most 40 at typ | 37.48 / 39.35 | | | lock_short, extracted with dq_ctrl at gate level (the same signoff sim) |
| dead zone, smallest incremental gain (share of pump current) | at least 0.5 | 1.24 | 1.25 | 1.33 | dead_zone, schematic |
| band held from -40 to 125 C, margin inside vmon (mV) | at least 10 | 40.8 | 16.9 | 34.8 | band_temperature, extracted |
| controller routing violations | at most 0 | 0 | | | flow, layout |
| controller setup / hold slack with 5 % derate (ns) | at least 0 | | 0.283 / 0.316 | 1.388 / 0.118 | flow, layout (the flow's own slow and fast corners) |
| logic bench failures / cases / unknowns after reset | 0 / at least 6 / 0 | 0 / 27 / 0 | | | logic, RTL |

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

The quad bench starts the lanes at obuf's common mode at both rates, so
that qed's input coupling holds no difference at the start. Its XOR
averages then lie within 0.7 mV of a run settled for 48 cycles, against up
to 2.3 mV from the latches' static state (typ and slow, samples 1 and 2, a
study script around the bench's own functions, extracted qdiv). With the
plant closer to the settled detector, typ sample 2 picks code 6 and trims
to 0.552 degree in the check of d2717d8, where the earlier start picked 4
and 0.007 degree (signoff sim of the quad bench at typ, extracted): the detector's own null
at that sample lies about two codes from quadrature, which the unsettled
averages had hidden (`doc/failures.rst`).

The divider figures are the last passing points of a 0.4 GHz grid that ends
one step past each row, at 9.2 and 6.6 GHz. The settle runs are 0.8 us long, and each agrees with
its rerun at half the step. The loop bench makes two whole-loop runs side
by side from the same start. The step run goes on for 0.25 us after its
109.0 ps step and gives the model comparison, in which the model settles
faster over the first cycles than the transistors, by 6.85 % of the step at
most. The lock run starts with its late edge at the static offset of pfd,
cp and lpf (-4.45 ps, the spur bench's search), runs 20 settling cycles
and takes the lock error and the ratio over the 40 after them. Its mean
offset there is -9.00 ps, so the whole loop settles about 4.5 ps from the
offset that the three blocks alone null. The lock error row therefore
measures the settled lock and no longer the tail of a 100 ps step, which
gave 1.810 ps in the single 0.5 us run before (`doc/failures.rst`).

The device limits come from the kit's own model card (every terminal pair
of the lv MOS at 1.6 V). The soa bench runs the oscillator with the coil,
qdiv's input and the bias block at bands 0 and 15, each at vctrl 0.3 V and
vdd - 0.3 V, until the tank has settled, and counts the pairs whose largest
magnitude exceeds the limit. Every pair over the limit is in the
oscillator: the cross-coupled pair's gate-bulk and drain-bulk (1.795 V at
typical, 1.942 V at fast, band 0 and vdd - 0.3 V), the off band switches
(1.64 to 1.83 V) and the top varactor slice's gate (1.68 to 1.79 V), because
the coil's centre tap at vdd makes the tank swing about vdd. The nearest
pair outside the oscillator is a qdiv clock device's drain-bulk at 1.272 V
at fast. lock_short counts the same from its own ten cycles in lock. The
pfd's reset stack (drain-source 1.458 V) and a qed swap switch (gate-drain
1.418 V) see nodes above vdd at typical, within the limit. The supply
pushing is the frequency change over 60 mV of supply about the corner's
vdd, at the band whose tuning curve crosses 7.84 GHz nearest vsearch. The lock_short ratio sits above 32 because the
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
device noise from .noise at 16 bias points of the cycle. The varactor
bias network (the slice biases and the gate resistors) reaches the phase
by frequency modulation instead, so the bench takes each slice's gain to
frequency from four short runs with the slice biases stepped, and the
noise at every varactor gate from one .noise at a held point. The two
gates of a slice share their bias's noise, which adds in amplitude, while
their gate resistors add in power. The reference source is taken as
noiseless. The bench prints the free-running oscillator at 1 and 10 MHz in
all and by device group. At typical and 240 MHz (signoff sim of the noise
bench at 5d4edca) the oscillator and the dividers are the largest shares
of the jitter (194 and 166 fs), the free-running oscillator is at -100.6
dBc/Hz at 1 MHz, with the tail at -102.9, the bias block at -105.3, the
varactor bias network at -113.6, the pair at -118.9 and the coil at
-119.2, and the dividers' CML latches are taken at their clock crossing,
which leans high. Before the frequency-modulation path was counted, the
varactor bias network showed -135.3 dBc/Hz (`doc/failures.rst`). `make noise-check` runs the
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
bench) to a routed and filled layout of 42,468 um2 of standard cells,
3,079 cells without its 16,874 fill cells (the platform has no tap cells),
in a run of `flow/run.sh` outside CI after the second trim search went in.
CTS may use only buf_2 and buf_4, since the trees it built of buf_16 drew
2.1 mW of the controller's 4.8 mW at typical. The flow's power report with
clk at 125 MHz and fb at 275 MHz, at OpenSTA's default activity, gives
5.54 mW at its fast corner (1.32 V, -40 C) and 3.63 mW at its slow corner
(1.08 V, 125 C). The flow loads no typical corner, so lock_short takes
dq_ctrl's power at typical from a gate-level netlist of its own (the
datasheet's Power section), 3.38 mW against 3.52 mW from that routed layout
with the same activity (`python3 -m dawnquad.controller_power routed`). The flow's DRC and a KLayout DRC and LVS of its GDS
were not run, and the flow's own `make lvs` fails as installed.

The crossings of supply, temperature and passives were run outside CI
(`make crossings`, `runs/crossings.csv`, `doc/crossings.rst`) after the
swing reference, div2's mirrored converter and the comparator's input holds
went in. The divider passes 9.2 GHz at ss, -40 C and 1.14 V, and the swing
holds 600 mVppd at three of the four crossings. The quad and quarter
benches ran there again after the second trim search went in
(`runs/crossings_trim.csv`, two samples a crossing and eight at ss, 125 C
and 1.14 V with bcs passives), and every sample kept err_trim low. At that
crossing the XOR moves by only about 6 mV across the trim bank, and before
the second search two of 32 samples whose XOR-side offset exceeded it
raised err_trim (signoff sim of quad there, extracted). The whole loop's ten-cycle bench meets its rows at ss,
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
`.ci/run` of dc98ba6 (`python3 -m dawnquad.plots`, as `make plots` calls it,
on `spec/vco/typ/vco_tuning.csv`, `spec/loop/typ_fref_mhz_245/step/loop.txt`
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
| qdiv | CML master-slave divide-by-2 with clock-device tails, a CML pre-driver per phase whose tail gate comes from the bias block, 5-bit trim banks on the pre-driver outputs selected by transmission gates | 71 | 8.35 mA, 6.6 mA at quarter rate |
| div2 | CML divide-by-2 clocked by I, matched dummy input on Q, off at quarter rate, CML-to-CMOS stage on the slave with a matched dummy of it on the master, both on a mirror of its bias, and a small CML buffer on each latch for the quarter-rate phases, off at half rate | 53 | 1.82 mA |
| qpre | quarter-rate CML pre-drivers for I and Q, driven by div2's buffers, with 330 ohm loads, tails mirrored from div2's bias line and off at half rate, and 5-bit trim banks (qtrim) on their outputs as in qdiv | 63 | 0, 3.5 mA at quarter rate |
| div8 | three TSPC divide-by-2 stages | 29 | 0.08 mA |
| qed | symmetric Gilbert XOR pair with an input swap at the quads' gates and a 5-bit offset DAC into its loads, two-pole RC, preamplifier, chopper with 500 fF on the comparator's inputs, StrongARM with 5-bit offset trim | 96 | 1.42 mA |
| obuf | one-stage CML buffer with 132 ohm loads and two input pairs, a 27u pair from qdiv's pre-driver and a 40u pair that takes qpre's outputs through 0.3 pF coupling capacitors, each with its own tail and a cascode that rate turns off with it, one buffer each for I and Q | 21 | 5.33 mA |
| bias | mirrors from iref for the pump, the oscillator's tail and qdiv; a swing reference that holds vdd/2 across a 10 kOhm rppd resistor and mirrors its current to div2 and qed (60 uA at typ) and obuf (70 uA); rppd dividers for vsearch and the varactor biases; switches that pass qdiv's pre-driver tail gates and div2's dummy tail gate and turn qdiv's Q pre-driver and the dummy off at quarter rate | 32 | 0.61 mA |

The currents of div2, qed, obuf and bias come from an operating point of
the analog top at typical with the swing reference (vctrl held at 0.55 V,
no clock), and the others from each block's own testbench at typical. None
is from the whole loop, whose supply figure is in the power row above. The
bias block's own figure includes every current it sources into the other
blocks' mirrors. div2's and obuf's figures were taken before the
quarter-rate parts went in. By design the converter's dummy adds 0.18 mA to
div2 at both rates, and at quarter rate div2's buffers add 0.48 mA and
qpre's two tails, each 29 times div2's bias diode, draw 3.5 mA, while
qdiv's Q pre-driver (1.75 mA) and div2's dummy on Q (0.6 mA), which drive
nothing that reaches the lanes there, are off. obuf draws one tail at
either rate.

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
| second trim search, where a state's search ended at -31 or +31: the XOR-side search at the mean code, then the four searches again | (5 + 24) x 12 clk, 2.84 us |
| XOR-side offset trim | 5 x 12 clk, 0.49 us |
| total | 17.6 to 18.3 us, 22.0 us with one retry, 21.0 us with a second trim search (logic bench) |

The detector has two swaps, and the trim search uses both. swap exchanges
the quads' inputs ahead of everything that can hold an offset, so the XOR's
signal changes sign while its own offset, the preamplifier's and the
comparator's kick keep theirs. chop exchanges the comparator's inputs behind
them. The trim search runs four successive-approximation searches of the
signed code, one decision each in turn, in the four states (chop, swap) =
(0, 0), (1, 0), (0, 1), (1, 1), and inverts its vote where exactly one of
the two is high. With e the offsets between the swaps and c the comparator's,
the four thresholds lie at -e - c, e - c, e + c and c - e about the null, so
their mean, which is the code applied, is the null to within a step. The
comparator's own offset (ofs) is searched with its inputs shorted during
the band search, and the XOR-side offset (xofs) after the trim search, at
the chosen code with swap toggling. The first search runs with xofs where
it was, 16 after reset, so an XOR-side offset larger than the XOR's travel
across the bank (about 6 mV at ss, 125 C, 1.14 V with bcs passives) puts
the thresholds of one swap state beyond the bank, and its searches end at
-31 or +31. The mean still lands near the null, so xofs is searched there
and the four searches run once more with the thresholds back near the
null. A second search that ends at -31 or +31 raises err_trim. The tracker then steps the code on the summed vote of the four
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

Every bench makes its own block fits, even where another bench runs the
same deck at the same corner, so a bench run alone, a fault's rerun of one
row and the check take the same path, and each bench's CPU time is its own.
dq_ctrl's Verilator harness for the quad and quarter benches is a build
step: `make harness` compiles it into `build/harness/`, and `make signoff`
builds it with the extraction. A quad or quarter bench run without it stops
with an error that names the target.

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
| `make harness` | compiles dq_ctrl's Verilator harness for the quad and quarter benches into `build/harness/` (every signoff target builds it first) |
| `make layout-picture` | redraws `doc/qdiv_layout.png` from the GDS |
| `make logic` | builds and runs the controller's Verilator bench and its Icarus reset test |
| `make check` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | redraws the tuning curves, the lock transient and the phase noise from the whole `signoff run`'s tables where they exist, else from fresh runs, and prints what it read |
| `make startup-cases` | start-up model cases at slow and 240 MHz with fb 0.2 and 0.8 period from the reference at the close, into `runs/startup_cases.csv` (outside CI) |
| `make quad-cosim` | dq_ctrl through d_cosim around the extracted qdiv and the transistor div2, qpre, obuf, qed and bias at typ, one mismatch sample, then a skew sweep around its final code, into `runs/quad_cosim.csv` (outside CI, about 65 minutes of one core) |
| `make quad-cosim RATE=quarter` | the same at quarter rate: CTRL.rate is written during start-up, the run follows the search that the rate change starts on div2's quarter-rate buffers, qpre and obuf's quarter-rate pairs, and the sweep moves qtrim, into `runs/quad_cosim_quarter.csv` (outside CI, about 2 hours of one core) |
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

The machine is measured by the dead_zone bench at typical run alone
(`signoff sim signoff/dawnquad.toml dead_zone --corner typ` with nothing
else running). The aims are a longest single ngspice run of at most 22
times that yardstick and a whole `.ci/run` of at most 40 times it, since
CI's machines differ by up to 2.6 times and its hard limit is 120 minutes.

The `.ci/run` of commit dc98ba6 on a clean clone (8-core machine, empty
HOME, nothing else running) took 3856 s of wall and 28,380 CPU-s (time(1)
of the whole script). The yardstick on that machine is 80 s (84.1 s on a
first run, 80.1 s on a second), so the check took 48.2 times it. Of the
whole, the Python tests, layout, extraction and the harness build took
about 30 s, the spec rows of `signoff/dawnquad.toml` 3556 s and its three
faults 272 s after them, with `signoff/qdiv.toml` beside them (spec 136 s,
faults 3 s). The longest single ngspice run is the loop bench's lock run,
1291 CPU-s in 1483 s of wall, 16.1 times the yardstick by CPU and 18.5
times by wall, with its step run (1276 CPU-s in 1456 s) beside it.

| Bench | Runs | Seconds a run | CPU-s, all runs | Before (d2717d8) | What sets it |
|---|---|---|---|---|---|
| quad | 24 (8 samples a corner) | 153 to 193 | 4068 | 3810 | XOR averages at three codes in both swap states and at two xofs codes, the shorted-input decisions, the comparator's thresholds at the picked ofs, dq_ctrl's searches and tracker in the Verilator harness that `make harness` builds, a final run in both swap states |
| quarter | 24 (8 samples a corner) | 154 to 176 | 3912 | 3756 | a 7.25-cycle run for obuf's coupling and qpre's DC differences, then the quad bench's runs at quarter rate, whose cycles are twice as long |
| loop | 1 (typ, 245 MHz) | 1917 | about 3670 | 2782 | a band search and start runs, then two whole-loop runs side by side at 2.5 ps steps (step run 0.25 us after the step, lock run 61 cycles from the static offset), the block fits and two model runs |
| settle | 6 | 477 to 528 | 3050 | 2693 | its own block fits, with the lock shift read from the divider chain run, then two 0.8 us model runs at 10 and 5 ps steps |
| lock_short | 6 | 434 to 741 | 3045 | 2446 | an oscillator fit with qdiv and bias, one start run, ten cycles of the whole loop with each terminal pair's largest voltage kept in ngspice; at typ and 250 MHz the same at quarter rate |
| noise | 6 | 365 to 418 | 2376 | 1603 | its own loop fits, 32 charge kicks and .noise at 16 bias points of the oscillator, the pump and filter .noise, 20 detector and 24 divider edge cases |
| startup | 6 | 282 to 352 | 1864 | 1392 | fits of the oscillator, pump, filter, vmon and two trim codes, then 18.3 us of model and the rate change |
| model | 7 | 173 to 198 | 1283 | 305 | its own band search, tuning points, pump, detector, filter and divider chain (shared with other benches before) |
| divider | 3 | 364 to 370 | 1103 | 890 | five input frequencies at trim 31 with the quarter path on, then the swing with either bank full |
| spur | 6 | 147 to 173 | 964 | 358 | its own oscillator fit, an alignment run, four phase errors, 12 reference cycles at 5 ps steps |
| quarter_duty | 24 (8 samples a corner) | 33 to 43 | 899 | 851 | 49 quarter-rate cycles, 40 of them for obuf's coupling capacitors to settle |
| flow | 1, on 2 cores | 737 | about 1470 | about 1360 | the stock OpenROAD flow from synthesis to a filled, routed layout and its report |
| vco | 3 | 159 to 188 | 535 | 463 | 16 bands by 3 control voltages, 3 ns each, then the pushing's two supply points |
| qdiv_trim | 3 | 171 to 175 | 520 | 443 | 11 codes of 28 output cycles at 100 steps a cycle |
| duty | 24 (8 samples a corner) | 17 to 28 | 504 | 403 | 41 output cycles at 25 steps an input cycle |
| band_temperature | 3 | 126 to 134 | 392 | 329 | 16 bands, then 20 points at -40 and 125 C |
| dead_zone | 3 | 76 to 79 | 231 | 186 | nine phase errors of 6.5 reference cycles |
| soa | 3 | 68 to 75 | 213 | new | bands 0 and 15 at vctrl 0.3 V and vdd - 0.3 V, 16 ns each, each terminal pair's largest voltage after the tank settles |
| quarter_trim | 3 | 56 to 60 | 174 | 154 | 11 codes of 25 input cycles at 25 steps a cycle |
| logic | 1 | 8 | 8 | 8 | Verilator build and bench, Icarus reset test |
| swing_reference | 3 | 2 | 6 | 5 | the bias block alone: an operating point, 3.2 us from pd falling at 1 ns steps, a loop-break .ac |

A run's seconds are the wall time from its folder's command file to its
log. Every ngspice run is one thread, and the check keeps eight benches
going on eight cores, so a bench's wall time is its CPU time except where
the loop bench's two runs and the flow's second core put nine or ten
processes on the eight cores. That is why the column adds up to about
29,600 s against the 28,380 CPU-s of the whole check. The loop bench's
figure is the sum of its ngspice runs, which run in threads. The column
"Before" is the check of d2717d8, in which benches shared block fits, on a
machine where dead_zone took 186 CPU-s against 231 here, so its figures are
about 1.24 times smaller than they would be here. Scaled that way the
quad bench is about 14 % cheaper, quarter 16 %, settle 9 %, and the loop
bench's longest run 1291 CPU-s against 2468. model, spur and noise cost
more, by about 900, 500 and 400 CPU-s here, because each makes its own
fits.

What was cut for this check: benches make their own fits and only the
points their rows need, the quad and quarter runs end half a lane cycle
past their window and the quarter coupling run after 7.25 cycles, settle
and the loop fits read the lock shift from the divider chain run in place
of a separate hold run, the detector run ends a period after its early
edge, the noise decks take both admittance points from one .ac and go
straight to gmin stepping, and the loop bench's 0.5 us run became two
runs side by side. The whole check misses its 40-times aim by 656 s, about
a fifth, and meets it only if the machine is about 1.2 times faster than
this one. Not yet taken: the band fit sweeps the vsearch point again, and
duty and quarter_duty run one cycle more than their rows read (about 1 %
each). The longest single run meets its 22-times aim.

Since that check, `make harness` also builds dq_ctrl's gate-level harness
for lock_short's power (about 70 CPU-s, before the check starts),
lock_short at typical and 250 MHz adds two controller power runs of about
4 s each, and the quad and quarter benches run the harness about 24 times a
sample for the offset reach, about 2 s (signoff sim runs of each at typ).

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

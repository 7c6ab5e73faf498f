# dawnquad

dawnquad is a 4 GHz I/Q clock IP on IHP SG13G2 at 1.2 V for a four-lane
half-rate receiver at 7.68 to 8.00 Gb/s. An integer-N charge-pump PLL locks an
LC oscillator at 7.68 to 8.00 GHz to a 240 to 250 MHz reference with a
feedback ratio of 32. A CML master-slave divide-by-2 makes I and Q at 3.84 to
4.00 GHz, CML buffers drive them to the lanes, and a quadrature-error detector
reads them at the buffer outputs through a symmetric XOR so that a controller
can trim their skew. Every analog block is a hand-written SPICE subcircuit on
the PDK's sg13_lv devices, rppd and rsil resistors and cap_cmim capacitors.

```
 ref ─► ref_in ─► pfd ─► cp ─► lpf ─► vctrl ─► vco ◄─ coil
          │ clk    ▲ fb   ▲ hold       │          │ band[3:0]
          │        │      │         vmon ─► low, high
          │        │      │                     ▼
          │        │      │           qdiv (÷2, I/Q, trim[5:0]) ─► obuf I ─► i_p, i_n ─► lane load
          │        │      │            │ I          │ Q          ─► obuf Q ─► q_p, q_n ─► lane load
          │      div8 ◄── div2 ◄───────┘  dummy ◄──┘                    │
          ▼                                                            qed ─► dec
      controller (not built yet): band, trim, hold, chop, short, ofs, pd
```

## Results

Every figure below comes from the schematic (transistor blocks with
estimated wiring), from the `signoff run` of `.ci/run` on this revision,
with the bench and corner named. Nothing is extracted or modelled yet.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| lowest VCO frequency (GHz) | at most 7.68 | 7.236 | 6.987 | 7.502 | vco |
| highest VCO frequency (GHz) | at least 8.00 | 8.437 | 8.193 | 8.694 | vco |
| smallest band overlap (% of step) | at least 30 | 66.8 | 41.3 | 95.8 | vco |
| divider, highest input (GHz) | at least 8.8 | 9.8 | 9.0 | 9.8 | divider |
| divider, lowest input (GHz) | at most 7.0 | 6.2 | 6.2 | 6.2 | divider |
| lock error, last 40 cycles (ps) | at most 3 | 1.20 | | | loop, 245 MHz |
| oscillator cycles per reference cycle | 31.99 to 32.01 | 31.9996 | | | loop, 245 MHz |
| ten cycles from lock, ratio, 240 / 250 MHz | 31.95 to 32.05 | 32.027 / 32.026 | 32.029 / 32.026 | 32.029 / 32.032 | lock_short |
| ten cycles from lock, vctrl correction (mV), 240 / 250 MHz | at least 1.0 | 19.8 / 18.3 | 16.7 / 19.9 | 15.4 / 14.9 | lock_short |
| power (mW), 250 MHz | at most 40 | 27.5 | 22.9 | 32.6 | lock_short |

The divider grid runs from 6.2 to 9.8 GHz in 0.2 GHz steps, so 6.2 and 9.8
are the ends of the grid, not limits found. The lock_short ratio sits above
32 because the loop is catching up the 50 ps step within the ten cycles.
The correction takes vctrl as its mean over the last oscillator cycle before
each reference edge, because vctrl carries 20 to 35 mV of ripple at twice
the oscillator frequency from the varactor channels.
Phase margin, bandwidth, jitter, spur, quadrature error, duty cycle, lock
time and the logic are not built yet and stand in `signoff/pending`.

The whole loop starts from the band and vctrl that a search on the
oscillator finds for 32 times the reference, with the feedback about 110 ps
late (108.6 ps measured at the detector), and runs 0.6 us. It settles to a
static offset of about 16 ps with the feedback early. The lock transient of
that run is in `doc/lock_transient.png`, and the typical tuning curves in
`doc/vco_tuning.png`.

## Blocks

| Block | What it is | MOS | Current at typ |
|---|---|---|---|
| ref_in | input buffer for a 50 ohm source and a TSPC divide-by-2 for clk | 15 | 20 uA |
| pfd | two TSPC flip-flops with D high, reset by a NOR of their hold nodes, tapered output drivers | 28 | 54 uA |
| cp | 200 uA current-steering pump, dump node buffered to vctrl, hold switch to vsearch | 30 | 0.53 mA |
| lpf | 14 kOhm rppd, 24 pF and 0.34 pF cap_cmim | 0 | 0 |
| vmon | two clocked comparators on vctrl at 0.35 V and vdd - 0.35 V | 30 | 0.11 mA |
| vco | NMOS cross-coupled pair, 4-bit cap_cmim bank, three varactor slices | 22 | 4.0 mA |
| coil | 1.0 nH centre-tapped pi model, Q = 10 at 8 GHz | 0 | 0 |
| qdiv | CML master-slave divide-by-2 with clock-device tails, trim banks on I and Q | 37 | 4.7 mA |
| div2 | CML divide-by-2 clocked by I, matched dummy input on Q, CML-to-CMOS | 28 | 1.7 mA |
| div8 | three TSPC divide-by-2 stages | 29 | 0.06 mA |
| qed | symmetric Gilbert XOR pair, two-pole RC, chopper, StrongARM with 5-bit offset trim | 50 | 1.2 mA |
| obuf | two-stage CML buffer, 1 mA and 4 mA, one each for I and Q | 7 | 4.9 mA |
| bias | mirrors from iref, rppd dividers for vsearch and the varactor biases | 14 | 0.47 mA |

The currents come from each block's own testbench at typical, not from the
whole loop, whose supply figure is in the power row above.

## Ports

| Port | Direction | What it is |
|---|---|---|
| ref | in | reference clock, CMOS, 240 to 250 MHz |
| iref | in | 50 uA bias current, sunk by the IP |
| i_p, i_n, q_p, q_n | out | CML I and Q to the lane loads |
| clk | out | ref/2, the controller clock |
| fb | out | feedback clock, to the controller's counter |
| dec | out | quadrature detector decision, made on the falling edge of clk |
| low, high | out | vctrl below 0.35 V or above vdd - 0.35 V |
| band[3:0] | in | oscillator band, a higher code is a lower frequency |
| trim[5:0] | in | trim[5] picks the Q bank (1) or the I bank (0), trim[4:0] its size |
| hold | in | steers the pump currents away from vctrl and ties vctrl to vsearch |
| chop, short | in | swap or short the comparator inputs |
| ofs[4:0] | in | comparator offset, code 16 adds none, a higher code raises the threshold |
| qed_en | in | enables the quadrature detector |
| pd | in | turns every bias current off |
| vdd, vss | | 1.2 V +/- 5 % |

With chop and short low, dec is high when Q lags I by more than 90 degrees.
The codes are ports until the controller exists, and the benches tie them.

## Building and testing

The project needs ngspice 45 with the PDK's OSDI models, the PDK under
`$PDK_ROOT` (ihp-sg13g2), Python 3 with the packages in `requirements.txt`,
and `signoff`, the sign-off command installed on the machine. `signoff`
compares every figure with the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the whole transistor loop at the typical corner and prints its lock figures; it exits non-zero while model_agreement, a row of the same bench, is not built |
| `make check` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages and calls `make check`, then prints
`signoff/pending`.

## Estimated wiring

Until a block is drawn, every net inside it carries a capacitor to vss of
0.5 fF for each device terminal on the net, and at least 1 fF (the `cw_*`
capacitors in each block). Nets between blocks carry 0.15 fF per um of the
route length estimated from the floor plan, in `spice/dawnquad.sp`. A drawn
block loses these and is simulated from its extraction.

## CI budget

Times are wall-clock seconds of one run (one corner, one sample) in the
`signoff run` of `.ci/run` on an 8-core machine, where signoff ran eight
simulations at once, read from the times of each run folder's first and
last files. The whole spec check took 1481 s.

| Bench | Runs | Seconds a run | What sets it |
|---|---|---|---|
| loop | 1 (typ, 245 MHz) | 1481 | 0.6 us of the whole loop at 2.5 ps steps, about 300 MOS |
| lock_short | 6 (3 corners, 240 and 250 MHz) | 280 to 352 | oscillator sweep, three to four start-up runs, ten cycles |
| vco | 3 | 269 to 300 | 16 bands by 9 control voltages, 4 ns each |
| divider | 3 | 284 to 331 | up to 19 input frequencies, 208 input cycles each |

The loop is listed first in the configuration so that it starts first, and
its time-out is 45 minutes.

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file, and the top `dawnquad.sp`, which decks include |
| `benches/` | ngspice decks and the lane load model |
| `dawnquad/` | measurements, the closed-loop bench driver and the plots |
| `signoff/` | the configuration, the specification's limits and the pending list |
| `tests/` | pytest cases, with the project's own inputs in `tests/cases/` |
| `doc/` | design review, design failures and plots |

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

RESULTS_TABLE

## Building and testing

The project needs ngspice 45 with the PDK's OSDI models, the PDK under
`$PDK_ROOT` (ihp-sg13g2), Python 3 with the packages in `requirements.txt`,
and `signoff`, the sign-off command installed on the machine. `signoff`
compares every figure with the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the whole transistor loop at the typical corner and prints its lock figures |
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

BUDGET_TABLE

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file, and the top `dawnquad.sp`, which decks include |
| `benches/` | ngspice decks and the lane load model |
| `dawnquad/` | measurements, the closed-loop bench driver and the plots |
| `signoff/` | the configuration, the specification's limits and the pending list |
| `tests/` | pytest cases, with the project's own inputs in `tests/cases/` |
| `doc/` | design review, design failures and plots |

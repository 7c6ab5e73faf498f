Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
runs named are block benches at the corner given, on the schematic.

div8
----

Stage 2 stopped dividing above 2.6 GHz at slow.
  The first stage's output floats while d2 is low, and its 0.6 um pull-up
  could not swing about 8 fF within d2's high half. The first stage got wide
  output devices (1.2 um and 1 um) and the later stages small clocked devices,
  which raised the limit to 3.2 GHz at slow.

Trimming the d2 load cost speed.
  Narrowing the first stage's clocked PMOS dropped the slow limit below
  3.0 GHz. The NMOS were trimmed instead, which kept the speed at about 5 fF
  of load.

div8 stopped dividing by 32 at ss, -40 C and 1.14 V.
  The crossings run found that no point of the divider bench divided there.
  div2's self-biased CML-to-CMOS amplifier runs on 38 uA at that crossing
  (203 uA at typ), so its 1u/1.5u output inverter gave d2 only 0.28 to
  1.08 V at 58.7 % duty, and the first TSPC stage could not precharge or
  discharge its n2 node within half a 4 GHz period even from an ideal clock
  (good to 3.0 GHz there). Widening div8 alone loaded d2 more and failed at
  7.8 GHz. div8_first now has 5.0 um of clocked width in place of 1.9, div2's
  output inverter is 4u/6u, and the later stages' precharge and evaluate
  devices are wider because q1 is high for only about 40 % of its period.
  The divider bench then divides at slow_cold from 6.2 to 7.8 GHz (a deck of
  the same chain divides to 8.4 GHz, above the oscillator's 8.19 GHz there,
  but 8.8 GHz still slips, so divider_max stays missed at that crossing),
  and reaches 9.6 GHz at typ, slow and fast. div2 and div8 draw 67 uA more at
  typ, and the model's divider delay fell from 0.713 to 0.666 ns with the
  loop's bandwidth and margin unchanged (signoff sim of divider and model).

ref_in
------

The controller clock came out at 51.4 % duty.
  The toggle node of the TSPC stage falls at the clock edge but rises only
  after an internal node discharges, a skew of about 110 ps. Resizing the
  stage (small n4 and n5, wide p4, n2 and n3) brought the duty to 49.97 %.

The input loaded the 50 ohm source with 4.6 fF.
  The first inverter was cut from 1.2u/0.6u to 0.8u/0.4u, giving 3.4 fF for
  16 ps more delay.

div2
----

The first sizing never divided.
  The lv NMOS passes only about 50 uA/um at 0.6 V of gate drive with body
  effect, so the tails sat in triode and the clock pair had under 0.15 V
  across it. Wider tails and 12 um data and hold pairs, whose lower gate
  voltage keeps the clock pair saturated, fixed it.

At slow the divider lost its state at 3.5 GHz with 0.4 mA tails.
  The clock pair did not steer fully at that current density, so the track
  pair fought the hold pair. 0.3 mA tails with 1.15 kOhm loads keep the swing
  at a lower density.

The first CML-to-CMOS converter had about unity gain at 2.2 GHz at slow.
  It was an AC-coupled inverter whose bias drifted. It became a
  pseudo-differential pair with a PMOS mirror and a 30 kOhm self-bias.

The dummy input on Q did not match I.
  A narrow MOS load made Q's input capacitance up to 15 % high and an rppd
  load 10 % low. A 40 um NMOS diode load matches the drain swing of the real
  latches, and I and Q now match within 2.3 %.

At ss, -40 C and 1.14 V with wcs passives the chain passed only 7.8 GHz.
  The self-biased converter ran on 51 uA a branch there against 222 at
  typical, because Vtn + Vtp is about vdd cold, and d2's edges took 190 and
  179 ps at 8.8 GHz (divider deck at the slow_cold crossing, extracted
  qdiv). The converter now takes its tail from a copy of div2's own mirror
  diode: 142 uA at slow_cold against 180 at typical, d2's edges 58 and
  54 ps, and the chain divides to 9.2 GHz there.

The first mirrored converter stayed in triode cold.
  A DC-coupled pair into 4 um PMOS diodes at about 20 uA/um needed 0.75 to
  0.81 V of Vsg at slow_cold, which left the pair 0.1 V above its tail, and
  amp_out only integrated the slave's sine into a slow triangle. The chain
  stopped dividing at 8.8 GHz with d2 stuck low or at 75 % duty. Wider pair
  and diodes at a lower current density and a two-inverter driver fixed it.

A five-transistor converter put d2 at 57 to 62 % duty when fast.
  Its output cannot fall below the tail, 0.44 to 0.46 V at fast. Mirrors on
  both sides with an NMOS mirror swing amp_out nearly rail to rail.

Without feedback around the first inverter d2's duty was 64.5 % at slow_cold.
  amp_out's triangle sat off the inverter's trip point. 20 kOhm around the
  first inverter centres it. 5 kOhm loaded amp_out enough to stop the chain
  cold, and 7 kOhm slowed d2's edges to 92 and 85 ps.

A 2u/3u first inverter into a 3u/4.5u driver reached only 0.83 V cold.
  A smaller first inverter (1u/2.5u) and a 2u/3.5u driver drive d2 into
  div8's 9 fF with edges under 70 ps at slow.

pfd
---

The reset pulse was 490 ps.
  A NAND and three inverters on small flip-flops were far too slow, and
  scaling every device barely helped because the self-loading scaled with
  it. The reset is now a NOR of the two hold nodes with larger reset-path
  devices and 1u/1u output inverters, 148 ps at typical and 109 ps at fast,
  with no separate delay chain.

pfd and cp together
-------------------

In the whole loop the pump moved -6 to -8 fC a cycle at zero phase error, a static offset of about 40 ps.
  The pfd's 1u/1u output inverters could not charge the pump's inputs (about
  29 fF on up and 21 fF on dn) before the reset ended the pulse. The pulses
  were runts (up peaked at 0.84 V), and the pump's upb inverter, whose
  pull-down is deliberately weak, never switched. Each pfd output now has a
  chain of three inverters (1u/0.5u, 2u/1u, 4u/2u), and the weak pull-down
  went from 1.4 um to 0.975 um. At typical the charge at zero phase error is
  now -0.93 to +0.65 fC from vctrl 0.35 to 0.85 V. At slow and 0.85 V it is
  still -4.65 fC, because the up source runs out of headroom.

A run from the operating point started with the pump driving vctrl to the rail.
  The detector's reset loop has a balanced operating point with both hold
  nodes near vdd/2, where the three-inverter drivers put both up and dn
  high, and a transient from that point never leaves it. A chip leaves it
  on noise within picoseconds. The loop benches start the hold nodes high,
  as after a reset.

The dead_zone bench stopped at ss, -40 C and 1.14 V.
  The sink's cascode took its gate from bp, which left the sink's drain at
  vdd less a PMOS and an NMOS gate voltage, 49 mV there. In triode the sink
  gave 120 uA against 168 uA up, +11.35 fC a cycle at zero phase error, and
  the zero crossing lay near -57 ps, outside the sweep. The lv NMOS sink
  moves about 9 % per 100 mV of drain voltage, so no fixed drain voltage
  matches the currents over every corner. The cascode's gate now comes from
  a replica of the sink and cascode fed from bp like the up source, so the
  sink runs at the replica's current density. dead_zone at that crossing
  then gave a gain share of 1.23, 2.20 fC and -9.7 ps, and the typ, slow
  and fast figures moved by under 0.01 (signoff sim, schematic).

Moving the cascode's gate off bp raised the net charge at zero error by about 1 fC.
  An up pulse lifts bp by 12 mV, and the old cascode gate rode that kick. The
  new gate's 0.5 pF decoupling goes to bp instead of vss, which brought the
  charge back within 0.15 fC of the old figure.

The first replica, two source fingers, doubled the down current's random spread.
  Its small sink became the down current's reference. Four times the area at
  the same density took the spread of up less down from 3.3 % to 1.9 %
  (1.7 % before the change), over 40 DC mismatch samples at typ.

vmon
----

The high comparator never tripped.
  Its PMOS mirror was too small and pushed the vctrl device into triode. A
  2u/1u mirror fixed it.

The low threshold sat 27 mV high.
  The preamp gain is only about 10 and its output rested far from the
  latch's trip point. The mirrors were resized so that the resting output
  sits at the trip point, and both thresholds are within 1.5 mV of the
  divider taps at typical.

The low flag carried 60 mV of clock ripple.
  Moving the clock transistors to the rail side of the latch cut it to
  17 mV.

A band held from 125 to -40 C at slow left vctrl 0.65 mV inside vmon's low threshold.
  With the plan's 30 mV acceptance window, the band_temperature bench at
  slow took vctrl from the window's edge at 0.361 V to 0.333 V. At slow the
  filtered and enlarged varactor moves the oscillator by about 8 MHz from
  125 to -40 C at a fixed vctrl, against about 2 MHz before the filter,
  because the ripple on the varactor channels (81 to 113 mV peak to peak)
  follows the tank's swing. The narrow step of vmon's divider is now 45 mV,
  which gives 16.5 mV of margin at slow, 41.0 mV at typical and 38.6 mV at
  fast. A larger filter capacitor would cut the ripple too, but it would
  either lower the filter's pole below 250 MHz or take from C2.

cp
--

Up and down currents differed by 20 % over the control range.
  The lv NMOS current rises about 20 % from 0.3 to 0.9 V of drain voltage
  even at L = 2 um. A cascode on the sink, biased from the PMOS diode, holds
  its drain near 0.2 V.

The pump moved 3.2 fC a cycle at zero phase error (about 16 ps of static offset).
  The up path switched later than the down path. A weak 1.4 um pull-down in
  the upb inverter balances them, leaving +0.8 fC at typical and -1.2 fC at
  slow at 0.6 V.

Neither half of the dump buffer covers 0.3 to 0.9 V.
  The buffer is an NMOS-input and a PMOS-input five-transistor half with
  their outputs tied.

The dead_zone bench first read both pump currents as negative.
  ngspice's branch current is positive into a source's plus node. Up is now
  taken as the meter's current and down as its negative.

The dead_zone charge alternated by 0.15 fC from one reference cycle to the next.
  clk toggles at half the reference rate and moves every other ref_buf edge
  by 0.3 ps. The bench averages over an even number of cycles.

lpf
---

vctrl carried 0.26 pF outside the filter, not the 0.12 pF the plan counted in C2.
  An .ac of cp, vmon, the vco with coil and qdiv, and the top's vctrl wire at
  typical and 0.6 V (the filter left out) gave 0.257 pF: 0.115 pF from the
  pump's output and hold devices, 0.124 pF from the varactor slices, 15 fF of
  wire and 4 fF from vmon (0.185 to 0.272 pF from 0.9 to 0.3 V). With the
  0.48 pF drawn, C2 was 0.74 pF and C1/C2 fell from 40 to 33. The drawn C2 is
  now 0.34 pF (15 um by 15 um), for 0.6 pF in all. The .ac is at the
  operating point with the oscillator not swinging, so the varactor's share
  is an estimate until the model bench fits the filter from an .ac of lpf
  with the pump and the vco's vctrl port.

With the varactor filter, vctrl carried 0.36 pF outside the filter.
  The varactor channels now reach vctrl through the filter's 2 kOhm and
  75 fF, which adds to the load at the loop's frequencies. An .ac of cp,
  vmon, the vco with coil, qdiv and bias, and the 15 fF wire at typical
  and 0.6 V gave 0.358 pF (0.224 pF from the vco). C2 is now drawn at
  0.24 pF. An .ac of the whole top read 0.44 pF instead, because at the
  operating point the pfd holds up high and the pump sources into the probe,
  so the load is taken with up and dn tied low.

The loop bandwidth came out at 3.73 MHz at typical and 245 MHz.
  R had been set for 220 MHz/V, but the enlarged varactor gives 282 MHz/V at
  that lock point (232 to 301 MHz/V over the corners and reference ends).
  R is now 84.8 um of rppd (10.9 kOhm fitted), which gives 3.01 MHz and
  67.7 degrees in the model bench. At typical and 240 MHz the same R gives
  2.51 MHz, because the lock point there sits where Kvco is 232 MHz/V.

lock_short bench
----------------

With C2 at 0.34 pF, lock_short's correction read -2.93 mV at slow and 240 MHz.
  The phase error fell from 48 to 11 ps over the ten cycles, so the loop
  corrected. The figure took vctrl at one instant 10 ps before a reference
  edge, and vctrl carries 20 to 35 mV peak to peak of ripple at twice the
  oscillator frequency, from the varactor channels that sit on it. One
  instant read anywhere in that ripple: the six runs of the .ci/run before
  the fix gave -2.9 to 36 mV, and 3.2 mV at slow and 240 MHz with the old
  C2 had been luck. Each sample is now the mean of vctrl over the last whole
  oscillator cycle that ends 10 ps before the edge, and the six runs of the
  next .ci/run gave 14.9 to 19.9 mV. The ripple itself stays: an RC
  between the filter and the varactor channels would keep it off the pump
  and vmon, and is left for the vco's next revision.

qed
---

The comparator's offset trim did nothing.
  With each MOS capacitor's gate on its ofs line, the whole code range moved
  the threshold by 0.1 mV. The gates now sit on the comparator's inner node.

The comparator had 15 to 25 mV of built-in offset.
  An off MOS capacitor still has much of its capacitance. Matched on and off
  dummies on the other inner node balance code 16 at every corner.

The comparator showed 7 mV of hysteresis.
  Its inner nodes were recharged only partly and unevenly. Reset PMOS on both
  inner nodes fixed it.

dec floated up to 1.33 V.
  A keeper was added on dec.

A 0.4 degree error at exactly 90 degrees.
  A bench artifact: the clock sources started at their low level, so the
  coupling capacitors started charged. The bench clocks now start at their
  common mode.

The XOR-side offset DAC's step moved from 0.71 to 0.91 mV over the corners.
  Its reference was vdd less a Vgs over an rppd, so vdd itself set the
  current. A half-and-half mix with a mirror copy still spread 0.64 to
  0.76 mV. The bank now copies ib_qed through a PMOS mirror, whose
  channel-length modulation offsets the rppd loads' spread: 0.739, 0.745
  and 0.749 mV a step at typ, slow and fast (schematic, DC, nominal).

The DAC's step at code 15 to 16 was 0.53 mV against 0.74 elsewhere.
  With 2 um long units and one 1 um steering switch a bit, the units sat at
  different drain voltages. The units are now 4 um long, the switches are
  0.5 um a unit, and the fixed unit has its own cascode.

The preamplifier's outputs fell 0.38 V at every clk edge.
  The comparator's gates take about 100 fC at each edge, which the old
  detector drew from the average's 500 fF capacitors. Without capacitors of
  its own the preamplifier could not supply it and +0.7 mV was decided as
  negative. 500 fF cap_cmim now hold each output and settle in about 2.6 ns.

The input swap's switches left up to 0.31 degree at slow.
  With 8 um switches the mean of the two swap states' zeros lay up to
  0.31 degree from the lane skew's at slow (5 mismatch samples), against
  0.09 degree with the swap made by wiring. The kit draws a length error for
  each switch, about 1.5 % of its on-resistance on a 5 to 10 degree lag. At
  12 um the worst is 0.25 degree for about 25 fF on each lane line (19 fF at
  8 um). 16 um gained only 0.03 degree more.

The comparator's offset search aimed at an offset that the comparator does not show.
  A deck of qed alone with the kit's mismatch (typ, three samples and the
  nominal case) traced it. cmp_p and cmp_n carried only the comparator's
  gates and about 2 fF of wire behind the chopper's 2 um PMOS switches, and
  each clk edge kicks those gates hard in common mode. The switches'
  mismatch turned the kick into 3 to 7 mV of offset at the comparator's
  inputs, different in each chop state because another pair of switches
  conducts in each, and the comparator's own kick imbalance added about
  0.7 mV. With its inputs shorted the comparator saw neither, so the search
  picked codes 30, 9 and 11 where the offset read through the chopper was
  zero at 42.7, 8.9 and -3.8. 500 fF cap_cmim on each comparator input now
  take the kick, and the two agree within about a code.

The ofs range was too small for the offset read through the chopper.
  Its zero fell beyond codes 0 and 31 in two of three samples. The trim
  bank's units were doubled (0.9 to 14.4 um) to about 0.23 mV a code at the
  XOR output and a range of about +/-3.7 mV. In 12 runs of the light deck at
  typ, slow and fast the search ended at codes 7 to 23, none at an end, and
  the offset left behind it was 0.43 mV at most, under half a step of the
  XOR average. No change to dq_ctrl's search was needed.

The XOR-side DAC's step spread 0.75 to 1.05 mV on the referenced current.
  Its NMOS copy had been set to offset rppd's spread through its
  channel-length modulation, and the swing reference already removes that
  spread. The copy's drain sits at the PMOS diode, which moves with vdd and
  both thresholds, so its ratio to the diode ran from 0.914 to 1.048. A
  stacked cascode needs about 1.27 V at ss, -40 C and 1.14 V, so a 48u/0.3u
  self-cascode on the diode's gate holds the copy's drain, and the bank's
  diode has 13 fingers in place of 15: 0.77 to 0.90 mV a step over the
  corners and crossings without mismatch, and at least 11.1 mV of range on
  the short side (light deck with a V-over-R stand-in for ib_qed, DC). The
  step still follows vdd by about 5 %, as the reference does.

vco
---

Band 15 barely oscillated at slow with a 12 um pair.
  The tail went into triode. The pair is now 32 um.

High band codes lost swing.
  The bank switches at 1.5 to 12 um had about 1 kOhm of resistance and
  lowered the tank's Q. They are now 7 to 56 um.

An 80:1 tail mirror drew 4.6 mA once oscillating.
  The mirror is 64:1, which settles near 3.95 mA.

Kvco ran from 124 to 288 MHz/V with slice biases at 0.75, 0.85 and 0.95 of vdd.
  The tank swing on the varactor gates smears each slice's curve. The biases
  were spread to 0.48, 0.78 and 1.00 of vdd and the outer slices made larger,
  which keeps Kvco within 207 to 238 MHz/V near vsearch.

vctrl carried 34 mV peak to peak at twice the oscillator frequency from the varactor channels.
  The channels now sit on a node of their own, fed from vctrl through
  2 kOhm of rppd and shunted by 75 fF of cap_cmim. Its pole, with the
  channels' own capacitance, is 282 to 465 MHz at slow over the control
  range. lock_short reads 0.9 to 1.6 mV of ripple at every corner.

The varactor covered only 1.41 band steps at slow (42.1 % overlap).
  Lock over temperature needs 1.6. The three slices are 1.2 times larger,
  which gives 1.68 steps and 70.1 % overlap at slow. Kvco rose to about
  275 MHz/V at the typical lock point, and R was redrawn for it.

The top-fed oscillator met the device limits but stopped the noise bench, so it was not taken in.
  The redesign fed the coil's centre tap from a PMOS source (608u/0.5u,
  76 fingers, 3.8 mA at typ, at least 0.49 V across it at ss, -40 C,
  1.14 V) with a 2 pF cap_cmim on the centre tap, the pair's sources at
  vss, the bank inverters' PMOS sources on the centre tap so that the off
  switch nodes follow it, and the source's mirror cascoded (16u/2u NMOS
  diode, 20u/2u copy under a 64u/2u cascode, 8u/0.5u PMOS diode draining
  through a 32u/0.5u grounded-gate cascode, 10 kOhm and 0.6 pF to vdd on
  the gate). The slice biases came from a loop in bias that holds the foot
  of an rppd string at a cascoded copy of iref times a like resistor, each
  tap through 20 kOhm into 4.9 pF (0.46, 0.69 and 0.88 V at typ). On the
  schematic with qdiv extracted the soa bench found no pair over 1.6 V at
  any corner (margin 173.4, 164.6 and 156.0 mV, worst the top slice's
  gate-bulk), lock_short none in lock, the range rows held (7.192 to 8.457
  GHz at typ, overlap 79.7 % at slow), band_temperature kept 22.7 to 27.1 mV,
  the oscillator drew 4.59 mW at typ, and the pushing fell to -21.2, -39.2
  and -13.7 MHz/V. Kvco fell from about 370 to 135 MHz/V over the control
  range, so the lock point at typ and 245 MHz moved to band 7 at 0.744 V
  (186 MHz/V), and the zero resistor had to go from 11 to 16.5 kOhm for a
  2.99 MHz crossover (phase margin 60.7 to 69.4 degrees). Its clean-clone
  check met every row except the noise bench's: the bench's slice gains
  assumed that a bench current moves only its own slice bias, while the
  string loop couples them (one slice bias fell when current went in).
  Solving the currents from the measured 3 by 3 transfer mended that, and
  the bench then stopped because 64 % of the gates' noise is common to the
  slices (the string and its amplifier feed all three), which its sum of
  slices in power cannot take, and at fast because the kicks' phase did not
  settle between kicks. The model comparison also grew to 18.26 % of the
  step against 6.85. The oscillator keeps its centre tap on vdd until the
  noise bench takes correlated slice noise (the full cross-spectrum of the
  gates) and the kick settling on the new oscillator. The slice bias
  attempts for the pushing are the next three entries.

The slice biases from a PMOS copy of iref into an rppd string gave -117 MHz/V of pushing at slow.
  The string's source and its NMOS sink both had a drain that moved with
  vdd, and the kit's L = 2 um devices change their current by about 1 %
  for 60 mV of drain. The top tap moved 0.21 V a volt of supply at typ and
  0.35 at slow, where the source had only 0.21 V across it (vco bench:
  -23.5, -117 and -37.7 MHz/V at typ, slow and fast). A loop then held the
  string's foot at a copy of iref times a like resistor, with the copy and
  the sink cascoded, and the pass device allowed near triode.

The slice bias loop left -92 MHz/V at slow.
  Its tail was four times the reference diode (84 uA) and sat the input
  pair near triode, and the sink under a cascode on iref's gate was in
  triode at slow. A 6 uA tail and a wider cascode and PMOS diode brought
  the vco bench to -13, -28.5 and -6.5 MHz/V at typ, slow and fast.

The cascode on iref's gate moved the lock point 55 mV over temperature.
  The sink's drain sat 0.2 V above vss at -40 C and 0.31 V at 125 C, and
  the sink lost 11 % of its current when cold, so the biases rose 7 % from
  cold to hot and band_temperature failed. The cascode's gate from a pgate
  copy into rppd near 0.7 V kept the sink saturated (biases 4.6 % over
  temperature, margin 22.7 to 27.1 mV), and its own supply dependence left
  -21.2 and -39.2 MHz/V at typ and slow, outside the 20 MHz/V aim after
  three attempts.

qdiv
----

The dividers never started in simulation.
  Both CML dividers are symmetric, so a balanced operating point never
  toggles. The divider bench starts each latch tipped to one side by .ic.

Two series cmims for trim bit 0 left a node with no DC path.
  The operating point went singular. Bit 0 is now a minimum cmim with a
  second one from its lower plate to vss.

A weak cross pair let division die below 7 GHz, a strong one made the loop free-run.
  The cross pair is 20 um against a 28 um tracking pair and a 14 um clock
  pair, which divides from 6.2 to 9.8 GHz at typical.

The divider reached only 8.4 GHz at slow in the divider bench.
  Each output carries about 44 fF of obuf and div2 input plus 7.5 fF of
  wire, not the 20 fF first assumed, and the three-high stack (mirror tail,
  clock pair, latch pair) had no headroom at 1.14 V and 125 C. One and a half
  times the tail current made it worse (8.8 GHz failed with 0.05 Vppd of
  swing), because the tails were already in triode. The clock devices now
  serve as the latch tails, biased from the ib_qdiv diode through the clock
  coupling, so the stack is two high. 20 um clock devices reached 8.8 GHz
  but loaded each tank node with 29 fF; 14 um devices with a 0.7 um diode
  divide from 6.2 to 9.0 GHz at slow with 25.6 fF on each tank node. The
  clock common-mode line vb_cm that the plan gave qdiv has been taken out of
  qdiv and bias.

The skew trim reached only about +/-0.4 degree with the real loads, against +/-7.75 degrees planned.
  Capacitors on the outputs delay I, but the slave latch follows the late I
  edge, so Q moves with it and the skew saturates (ideal capacitors on I
  peak near 5 degrees at 80 fF and then fall back). A bank large enough for
  +/-1.8 degrees stopped the divider at slow. qdiv now has a CML pre-driver
  per phase, and the banks load the pre-driver outputs, whose delay nothing
  follows. The qdiv_trim bench moves the skew by 6.5 to 8.3 degrees each way
  at every corner.

An 8 um pre-driver pair left only 508 mVppd at the lane load's far end at slow.
  Its tail fell into triode at 0.12 V and the node swung 0.6 Vppd. The pairs
  are now 16 um.

A one-stage 20 um obuf gave 575 mVppd at slow.
  That pair needs about +/-0.8 V to steer its 4 mA. It is now a 24 um pair
  driven by a 0.9 Vppd pre-driver (250 ohm, 1.75 mA).

The trimmed node carried about 105 fF a side, not the 50 fF planned.
  obuf's input with its Miller capacitance is about 35 fF and div2's clock
  gates 17 fF, so a 400 ohm pre-driver put the node's pole at 3.8 GHz with
  the whole bank on. The load is now 250 ohm and the bank 35 fF in all,
  which keeps the pole at 4.47 GHz at typical and still gives +/-6.5 degrees
  at fast.

A single-ended .ac understated the bank's steps by about 1.5 times.
  The p and n bank currents cancel on the return line only when they are
  driven differentially. The bits are sized from a differential .ac (about
  1.15, 2.41, 4.66, 9.10 and 18.2 fF at typical), which removed a 3-step jump
  between codes 15 and 16.

Every change of trim5 moved the skew by 0.1 degree.
  The unused bank's return line was raised to hold its switches off, and
  their drains floated up with it. The step from code 0 to 1 read 0.367
  degree at slow. The banks are now selected by transmission gates with
  pull-downs and switches to vss, and the largest step at slow is 0.320
  degree.

Whole loop
----------

The operating point of the whole loop, and of the oscillator with qdiv at -40 C, did not converge.
  The plates of the trim and band capacitors behind off switches reach DC
  only through junction leakage, which is tiny when cold. Every deck now sets
  ``.option rshunt=1e9``, a 1 GOhm shunt on every node, which is far below
  any current that sets a figure.

A start from the operating point with the reference running gave long up or down pulses.
  The dividers start from their operating point while the oscillator builds
  up, so the first feedback periods are irregular, and the first feedback
  edge came 5.8 ns before the second. The loop bench now places each early
  reference edge from a short run that finds the next feedback edge, until
  the feedback period is regular, and then runs the reference at its period.

A kick on the varactor gates disturbed the bias for 150 ns.
  The first kick held the gates of one varactor slice apart at the operating
  point, which pulled vb_var1 through the 21 kOhm gate resistors, and the
  4.9 pF on vb_var1 then took about 150 ns to recover, moving the frequency
  and vctrl. The kick is now a 40 mV difference across the tank.

The loop bench did not finish within its 60-minute time-out in CI.
  signoff starts the benches in the order of the specification's rows, so
  the loop started about 26 minutes into the check, while the settle bench
  ran its full-step and half-step decks side by side in each of its six
  runs and the machine carried up to eighteen ngspice processes on eight
  cores. The model benches now run their two decks one after the other, so
  no bench holds more than one core, and the loop has 90 minutes.

Half the whole-loop benches placed their reference twice.
  The preset's vctrl took the loop's frequency shift at vsearch, and at the
  lock vctrl it was often more than 2e-4 off, so four of six lock_short runs
  found it only after their start runs and ran them all again, about three
  minutes each. Until the first feedback edge the pump is idle, so the
  first start run now measures the loop's own frequency at vctrl, corrects
  it, and is run once more before any reference edge is placed.

The 16-band sweep was half of every model bench's time.
  The band search now sweeps four bands, puts the target on the straight
  line that 1/f^2 makes in the code, and sweeps the bands around that
  estimate until two neighbours bracket the target (seven points in the
  usual case).

bias
----

The mirror outputs gave 46.9 uA at slow and 51.7 uA at fast.
  A PMOS Vsg of 0.79 V at slow left the NMOS copy at 0.35 V of drain voltage
  against 0.57 V on its diode. 32 um PMOS with 2 um channels brought slow to
  48 uA. Longer channels at the old widths made it worse (37 uA), because the
  higher Vsg pushed the NMOS copy into triode.

Four 8 um PMOS fingers against one 32 um diode moved every output by 2 %.
  Finger counts now match between a diode and its copies.

A PMOS-input amplifier for the swing reference, at a quarter of vdd, was off by up to 4.5 %.
  At fast its output-side input device had 0.19 V across it against the
  0.17 V it needs, since the gate line sits at 0.64 V. An NMOS pair with a
  PMOS mirror load, at 0.6 of vdd, then left the pair at the edge of
  saturation at ss, 125 C and 1.14 V with bcs passives, and the loop gain fell
  to 54. The target is now half of vdd (operating points at every corner and
  crossing, schematic).

The first amplifier gave 49.7 to 67 degrees of loop margin.
  A 3 um long mirror load and a 32u/2u pair put poles near 20 and 28 MHz.
  A 5u/1u load, a 16u/2u pair and a 12.5 uA tail give 72 to 83 degrees
  (loop-break runs at every corner and crossing).

A 32u/4u copy fell into triode on qdiv's line.
  qdiv's small mirror diode sits at 0.85 V at ss and 1.14 V, which leaves its
  copy 0.29 V, and the line gave 55.3 uA against 61 on the others. 144u/2u
  copies with a low Vdsat fixed it.

60 uA on every CML line left the slow corner short of 660 mVppd.
  It gave 663 mVppd at slow without mismatch, too little for the worst of 8
  samples. 70 uA on every line took qdiv to 72 uA at ss, 125 C and 1.14 V
  with bcs passives, where it stopped dividing. The buffers alone get 7/6 of
  the reference (70 uA at typical): 681.5 mVppd at slow, worst of 8 samples
  (duty bench, extracted qdiv). With qdiv back on iref (below) it was
  660.4 mVppd, and after div2's tails were widened the ``.ci/run`` of
  b0976e2 gave 659.7 (sample 1), 0.3 mVppd short of the 660 target and
  59.7 above the row's 600. qdiv's own swing on iref sets it, as at the
  crossings, and the qdiv pre-driver change below would lift it.

The swing at ss, 125 C and 1.14 V with bcs passives still misses 600 mVppd.
  With the reference on every CML line it rose from 421.3 to 525.9 mVppd
  (duty bench at the slow_fast_passives crossing, worst of 8 samples,
  extracted qdiv), and with qdiv back on iref (below) it is 453.1 mVppd
  (crossings run). qdiv's
  latch swing saturates there near 742 mVppd, because the bcs coupling
  capacitors give only 0.38 Vpp of clock against 0.43 at slow and its tails
  are in triode. Three further attempts: qdiv at 8/9 of the reference
  (slow 644 and fast_hot_low 684 mVppd, worst of the same draws), qdiv on
  the fixed iref copy (slow 657, fast_hot_low 622, slow_fast_passives 448),
  and more buffer current (536 to 549 mVppd going from 72 to 83 uA). Each
  lost more elsewhere than it gained. qdiv's line later went back to iref
  for its divide range (below), which leaves the buffers' 7/6 share to
  carry the swing, and the case is listed. The largest lever left is qdiv's
  pre-driver pair (below), which needs qdiv drawn again.

The swing at ff, 125 C and 1.14 V with bcs passives meets 600 mVppd but not the 660 target.
  It is 630.4 mVppd (crossings run, worst of 8 samples), 29.6 mVppd short.
  qdiv stays on its fixed iref copy while its rppd loads sit about 10 %
  low at bcs, so its latch and pre-driver swings fall there and obuf is
  driven less fully at the hot, low-supply end. qdiv at 8/9 of the
  reference gave 684 mVppd there, but it cost the slow corner 16 mVppd and
  stopped qdiv dividing at ss, 125 C and 1.14 V with bcs passives (above).
  The same pre-driver change that the slow_fast_passives case needs would
  lift this crossing too.

Most CML tails sit below their Vdsat at ss, 125 C and 1.14 V with bcs passives.
  At the worst instant of a transient (nominal models, 48 cycles, the kit's
  vdss) the margins were: qdiv's clock devices, which are its latch tails,
  -134 mV (track) and -176 mV (hold), its pre-driver tails -107 mV, div2's
  latch tails -2 mV, the XOR tails -81 mV and obuf's tail -87 mV. Most of
  them already sat there with the fixed 50 uA, so the bias cannot fix them.
  div2's tails and their diode are now four times wider at the same current
  (+67 mV there, +57 at the operating point, +81 at slow), and no duty or
  divider figure moved (duty and divider benches at slow and at the
  crossing). Three attempts on the other blocks fell short:

  - obuf's diode and tail at twice and four times the width gave -67 and
    -53 mV, and 10 mVppd more at the crossing. The tail's drain sits at
    0.11 V, the input common mode less the pair's Vgs, below the 0.15 to
    0.16 V that the kit's Vdsat reaches at 125 C. A 4.2 mm tail for that gain
    was not kept. The tail node needs about 100 mV more, from qdiv's
    pre-driver common mode or a wider input pair, which loads qdiv's trimmed
    node.
  - qed's diode, XOR tails, pre-amplifier tail and DAC copy at 2, 4 and 8
    times gave -43, -16 and +1 mV, but the DAC's unit current fell 6, 14 and
    24 %, because xdac_cascode pushed xdac_copy into triode at the lower
    diode Vgs. Not kept. The XOR tails need a diode of their own and their
    node about 60 mV higher.
  - qdiv's pre-driver pair at 32u instead of 16u (a copy of the deck, not of
    the drawn block) raised its tail's Vds from 0.196 to 0.264 V, the margin
    from -108 to -40 mV and the lanes by about 90 mVppd. 50 mV would also
    need the pre-driver tails at about 3.3 times on a diode of their own, and
    the clock devices can only reach it with a tail of their own, a
    three-high stack. Both mean drawing qdiv again.

On the swing reference qdiv stopped dividing at ss, 125 C and 1.14 V with bcs passives.
  The reference gave ib_qdiv 62 uA there. With ideal sources qdiv divides at
  7.0 GHz on 50 and 53 uA and stops on 56 and 62 uA, and on the reference
  the chain's lowest passing input rose from 7.0 to 7.4 GHz (divider deck at
  that crossing, extracted qdiv, the same with the old div2). In lock_short
  at that crossing fb never left its first level, because qdiv never
  toggled from the start run's kick (crossings run, both reference ends).
  qdiv's clock devices are its latch tails, so its range follows their
  current and not the swing. qdiv's line went back to the fixed iref copy,
  which the drawn block was designed and verified on, and the reference
  feeds div2, qed and the buffers only. The worst of 8 samples at slow then
  gave 660.4 mVppd (duty bench, extracted qdiv).

The loop bench's one whole-loop run took 2,468 CPU-s, 42 times the dead_zone yardstick.
  The phase step and the 40 cycles of lock error after it ran as one
  0.5 us transient at the 2.5 ps step bound. The bench now makes two runs
  side by side: the step, which ends 0.25 us after the step where the
  model comparison ends, and the lock error from its own preset. Each took
  about 975 CPU-s at typ and 245 MHz (signoff sim of the loop bench,
  extracted), about 17 times the yardstick.

The lock run started from lock_short's predicted start drifted by about 0.1 ps a cycle.
  Its vctrl came from the oscillator fit alone and landed 6.5 mV below the
  start runs' value, so C1 was still charging through the whole window and
  the lock error read 2.422 ps. The lock run now takes the same start runs
  as the step run and places its late edge at the static offset of pfd, cp
  and lpf, found by the spur bench's search at that band and vctrl. With 20
  settling cycles the loop starts 3.5 ps from its own mean offset and the
  lock error reads 0.594 ps. The old 1.810 ps was mostly the slow tail of
  the 110 ps step, which at cycle 61 still sits 9 ps from the mean.

Controller
----------

Lock glitched high for 2 to 3 clk after the reference returned.
  It was gated by the watchdog's missing flag, which clears before the clk
  domain sees the loss. It is now gated by a sticky ref_lost that clears only
  after the clk domain acknowledges it.

Lock was set again at once when the reference returned.
  Lock detect's judgement was one clk stale after a restart. The sequencer
  ignores lock detect while a restart is in flight.

The trim tracker toggled between the two codes around the null.
  At 250 MHz it moved 52 times in 10 us. It now steps after four agreeing
  pairs of decisions in a row, which cut that to 12.

A 37-bit d_cosim output word hung the start-up model.
  Once xofs and swap joined dq_ctrl's outputs, the startup bench's model run
  (about 60 s before) was stopped after 21 minutes. ngspice's Icarus shim
  takes only the first 32-bit word of a port's value and builds its bit mask
  from the port's width, so a wider port loses its upper bits and the shim's
  change loop never ends. The wrapper now has two output ports,
  outputs_high[36:32] with xofs and outputs[31:0], the first declared first,
  so Icarus and Verilator both list the nodes from xofs4 down to band0.

The start-up cases never reached a phase error of one period at the close.
  The earlier cases placed fb 0.95 and 0.05 period after the reference and
  inferred about +/-0.96 period of detector error from the band's frequency
  error. Read from the run, the error at the close was under 0.08 period.
  The pfd loses a reference edge that comes within its flop and reset
  delays of its reset (about 0.15 period at slow), so its error grows to
  about 0.85 period and then slips to a small error of the other sign. The
  cases (``make startup-cases``) now place fb 0.8 and 0.2 period after the
  reference and reach +0.79 and -0.79 period, the most the detector holds.

The flow's first run missed setup by 1.411 ns at the slow corner.
  dec settles 1.5 ns after clk falls, and in dq_trim it went through the
  sum of the four searches' results, the rounding and the tracker's tally
  before the code's register, about 4.2 ns of logic at slow against 2.5 ns.
  Giving ABC a clock period changed nothing, since the flow's speed script
  has no delay target. dq_trim now computes the mean, the saturation test
  and the tracker's steps for both votes and lets dec pick at the end
  (+0.129 ns), and the flow repairs setup to a 0.3 ns margin (+0.254 ns).
  yosys proved the new module equal to the old one (147 equivalence points),
  and the logic bench still gives 0 failures in 21 cases.

Behavioural model
-----------------

The model's phase jumped by a quarter period at the first step.
  OpenVAF applies idt's initial value at the operating point, but the
  transient restarts the integral at zero, which moved the first feedback
  edge by 31 ps. The phase is now its start value plus idt of the frequency
  from zero.

The model settled 13 ps late where the transistors settled 12 to 20 ps early.
  The model's fb had a 40 ps edge against div8's real 110 ps edge, which
  changes when the pump switches. The model's edge now takes div8's measured
  edge time at the corner, and the agreement with the transistor loop went
  from about 26 % to 4.8 % of the step.

The filter fit missed by 5.9 % up to 60 MHz.
  The varactor filter's branch adds conductance at vctrl above about
  20 MHz. The fit now stops at 30 MHz, ten times the crossover.

The settle run missed at fast and 240 MHz with 4.24 ps.
  Two causes. The offset still drifted over the last 40 cycles, the slow
  tail that the filter's zero leaves, so 0.5 us did not settle there. And
  the XSPICE dividers counted tank edges that adc_bridge places on the first
  time point past each crossing, which put about 1 ps of jitter on every fb
  edge at 2.5 ps steps. Each settle run also took about 27 minutes. The
  oscillator's model now carries the divider chain: fb is a smooth wave of
  the phase over 32, delayed by the fitted divider delay, so the time step
  is free of the 8 GHz cycle. The run is 0.8 us long.

The settle run's mean offset at fast moved 1.7 ps between 20 and 10 ps steps.
  The lock error agreed within 0.03 ps, and typical and slow agreed within
  0.4 ps on both, but the half-step check now covers the mean too, and it
  stopped both fast runs in CI. The model runs at 10 ps steps, with 5 ps for
  the rerun.

Drawn qdiv and the quad bench
-----------------------------

The bank's smallest shunt capacitor failed DRC once drawn.
  A 1.14 um square cap_cmim is 1.2996 um2, under the kit's least MIM area of
  1.3 um2 (MIM.f). The twelve shunts are now 1.14 by 1.15 um, and the
  schematic follows.

The drawn qdiv carries several times the wiring that its schematic estimated.
  Extraction gives about 22 fF on each latch node (3 fF estimated), 12.9 fF
  on each pre-driver output (4 fF), 11.2 fF on each clock line (2 fF) and
  2.9 to 5 fF on the bank nodes. On the extracted block the divider still
  passes 9.2 GHz at slow, but the swing at the lane load with the I bank
  full falls from 613 to 546 mVppd there, and the trim range at typical from
  7.63 / 7.55 to 7.56 / 7.48 degrees. qdiv alone with its loads divides up
  to 10.4 GHz at slow.

Magic's extraction more than doubled qdiv's transistor count.
  Each gate finger of a PCell comes out as a device of its own, 157 in place
  of the schematic's 71, which took the qdiv_trim run at typical from about
  270 to 470 s and would have slowed the whole-loop run by about a quarter.
  The benches now simulate the same extraction with the fingers of each
  device merged back into one instance with ng, its junction areas summed
  (layout/fingers.py, set as qdiv's extracted netlist). Every wiring
  capacitor is kept. qdiv_trim at typical gives 7.56 / 7.48 degrees of range
  on the merged netlist and 7.27 / 7.20 on Magic's own, a difference we have
  not traced.

The quad bench missed and stopped on some samples at every corner.
  With 8 mismatch samples at each corner, 2 slow and 4 fast samples stopped
  in a first signoff sim (2 typ, 2 slow and 4 fast in CI),
  either because the comparator's threshold search saw every decision go one
  way (the threshold lay outside the levels tried) or because ngspice
  stopped the fit run with 'Timestep too small'. The trimmed error reached
  3.51 degrees at slow, 2.31 at fast and 2.26 at typical (CI) against the
  2.0 limit, with 0.01 to 1.96 degrees in the other samples. The threshold
  search now starts at +/-10 mV and widens on the side that the comparator's
  sense points to until it brackets, and fails with the levels it tried if
  it never does (one threshold reached -9.97 mV at slow). The time-step stop
  came from a decision taken with the level within microvolts of the
  threshold. The StrongARM sat near its metastable point for 2.3 ns and
  then regenerated within one 0.2 ns step, and trap could not follow. The
  comparator runs now take a 50 ps step ceiling, and none of the 40 runs
  since has stopped.

The trim search landed on the detector's own offsets, not on quadrature.
  The quad bench, rerun on the extracted qdiv at slow with the comparator's
  swap as the only chop, printed each sample's parts: the XOR average at
  code 0 minus what the lane skew gives through the XOR's slope (2.32 to
  2.64 mV a degree), and the mean of the comparator's straight and swapped
  thresholds. The first was -4.0 to +3.2 mV (-1.5 to +1.3 degrees), the
  XOR cells' own offset, which the switching quads' Vt mismatch makes by
  shifting the mean of their switching function under the tail's DC
  current. The second was -4.2 to +2.8 mV (-1.6 to +1.1 degrees), the
  StrongARM's kick through the chopper onto the filter, which is ahead of
  the swap. The two-state search settles where the XOR average equals the
  threshold mean, so the trimmed skew is their difference over the slope.
  That prediction matched every sample's trimmed skew to within 0.26 degree.
  Samples 1 and 4 missed with 2.61 and 2.34 degrees, where the two offsets
  had opposite signs, and every sample ended worse than untrimmed (1.06
  degrees at most). Sample 5 stopped with 'Timestep too small' in its
  swapped threshold run. The detector now has a second swap at the quads'
  inputs, nested around the comparator's, a buffer that keeps the kick off
  the filter, and an offset trim between the two swaps (see qed below).

The quad bench was the largest aggregate of the check.
  Its 24 runs took 9187 CPU-s in the ``.ci/run`` of 75d224e, 42 % of all the
  rows' CPU. Each sample's ten clock runs ran at 50 fixed steps a drive
  cycle, and its four comparator threshold searches took 14 decisions.
  A typical mismatch run (sample 1, code 0, 25 output cycles) at 25 steps a
  drive cycle put the lane skew 0.0095 degree, the falling-edge skew 0.018
  degree, the duty 0.01 %, the swing 1.1 mV and the XOR average 0.001 mV
  from the run at 50, in 0.55 of the time (20 steps a cycle moved the skew
  0.018 degree and 17 steps 0.026). The clock runs of quad and duty now take
  25, and the searches stop after 12 decisions, which still leaves a
  bracket of 80 uV or less where the first reads bracket the threshold.
  ``signoff sim`` of quad and duty at typ, with 7 cores busy as in CI, then
  gave 214 to 296 s a quad run (371 to 429 s in CI) and 8 to 12 s a duty run
  (15 to 22 s). Sample by sample against that CI run, the trimmed error
  moved 0.003 degree at most (worst 0.294 against 0.292), the untrimmed
  0.003, the duty 0.014 % and the swing -1.2 to -1.7 mV, and every sample
  picked the same code, ofs and xofs. The four threshold searches are now about two thirds
  of a quad run; the two at ofs 16 give only the comparator's offset before
  its trim (finding 2) and stay. In the ``.ci/run`` of bbd368b the bench
  took 7386 CPU-s (233 to 381 s a run), with each corner's worst figures
  within 0.002 degree, and the whole check 2881 s against 3025; the whole loop's
  one run (2524 s) now sets the check's length.

quad-cosim's one run did not close in 2 h.
  Its first run reached 6.17 of the 8.96 us it needs (17 of 29 trim
  decisions) in 2 h. The drive's phase held the step with an isolated
  triangle source, whose every corner is a breakpoint that ngspice follows
  with a short step, so each drive cycle was solved about twice as often as
  at fixed steps (a 6.4 ns run of the same circuit: 13,897 iterations
  against 7,590). Two isolated sines in quadrature, each on an RC, now hold
  the step through the truncation error that they leave, with no
  breakpoints: at 20 GHz the running circuit steps 6.2 ps (median), and a
  25-cycle run of the same sample (extracted qdiv, schematic div2, obuf and
  qed) put the lane skew 0.017 degree and the XOR average 0.002 mV from a
  run at fixed 2.55 ps steps, in 0.55 to 0.65 of its time. The decisions of the
  first 6.17 us came out the same, and the whole run took 3830 s of one core
  beside other runs. It ended at code -11 against the sweep's -11.31, 0.076
  degree (runs/quad_cosim.csv; the review table, finding 26).

The comparator's offset search runs off its range in 4 of 24 samples.
  With the preamplifier ahead of the chopper, the shorted-input search picks
  ofs 19 to 28 in most samples, about 5 codes above the middle, and ends at
  0 or 31 in slow samples 7 and 8, typ sample 8 and fast sample 8 (quad,
  signoff sim of each corner, extracted qdiv). The four-state mean cancels
  what ofs leaves, and those samples trimmed to 0.04 to 0.31 degree, so no
  row moves, but err_trim does not flag it. The quad bench prints
  ofs_saturated. Open: the systematic part has not been traced, and a wider
  ofs range is the likely fix.
  A later ``signoff sim`` of quad at typ (8 samples, extracted qdiv) shows
  that the shorted-input search does not aim at the offset that flips with
  chop: the comparator's offset from its straight and swapped thresholds
  (at the XOR's outputs) went from -0.04 to -2.10 mV in sample 7 (ofs 0)
  and from 0.96 to 2.06 mV in sample 2 (ofs 25), and shrank in the other six
  (ofs 1 to 31, 0.08 to 0.13 mV a code). With its inputs shorted the
  comparator sees an offset that it does not have when it reads the filter
  through the chopper, most likely its kick into the two different source
  impedances. The four-state search cancels what ofs leaves for the code it
  picks. Traced and mended later: the kick through the chopper's switches,
  now taken by 500 fF on the comparator's inputs, with a finer and wider
  ofs bank (qed, above).

lock_short stopped at slow and 240 MHz once qdiv was extracted.
  In its first start run (6.67 ns, no reference) the tank swung 1.79 Vppd
  but fb never moved, so the bench found no feedback edge. The loop decks
  kick the tank but set no initial condition on the CML dividers, and the
  extracted qdiv is balanced enough to sit in its symmetric state. The
  divider bench gives its latches an initial condition for this reason. The
  kick that starts the tank now also sets qdiv's latch_i_p and latch_i_n
  apart, and lock_short at slow and 240 MHz then met its rows in a single
  bench run (ratio 32.029, correction 16.67 mV, ripple 0.99 mV). No whole CI
  has run with it yet.

lock_short spent 60 % of its run on finding where to start.
  A whole-IP band search, a hold run and three to six start runs came before
  the ten cycles. It now starts from its own fit of the oscillator with qdiv
  and bias, one start run with no reference that gives the whole loop's own
  frequency and first feedback edge, and a check on the final run that the
  edges landed where they were placed. A miss falls back to the start runs.
  At slow the CPU time fell from about 316 to 170 s a run (signoff sim of
  the bench before and after, side by side).

Circuit slips aimed at dead_zone stopped the bench instead of failing its row.
  A pfd output stage wired past its tapering and a pump up switch drawn ten
  times long each moved the pump's balance by more than the +/-20 ps sweep
  can show, so the bench found no zero crossing and stopped, which the fault
  check does not count as a catch. The circuit fault is now an extra zero in
  the width of vmon's low step resistor, which band_temperature catches at
  every corner (2.9, -21.1 and -12.4 mV against at least 10).

The quad bench's threshold searches took two thirds of its time on the clocked circuit.
  The comparator's thresholds and the shorted-input ofs run need no 8 GHz
  clock, but they ran on the whole circuit (extracted qdiv, div2 with its
  dummy and div8's first stage, both obuf and qed) with the dividers
  starved. They now run on a deck of qed alone, its lane inputs held at DC
  through 100 ohm and the test level forced at the XOR outputs as before,
  and qed comes first in both decks so that it draws the same mismatch in
  each. Before the old runs went, both ways ran on the same clocked runs for
  8 samples at slow and 8 at typ (signoff sim of the quad bench with both
  ways in one invocation, extracted qdiv, ideal 50 uA bias). The thresholds
  at ofs 16 agreed within 0.020 mV (0.009 degree), and those at the picked
  ofs within 0.048 mV (0.024 degree, slow sample 1). Every sample picked the
  same ofs and trim code both ways, and the same xofs in 15 of 16 (typ
  sample 7: 15 against 14, whose trimmed errors differ by 0.0001 degree).
  The comparator's part of a sample fell from 357 to 487 CPU-s to 121 to
  171, and the clocked runs that both ways share took 97 to 159, so a
  sample costs about half of what it did.

Chaining the quad bench's clock runs in one transient moved the XOR averages by up to 1.2 mV.
  To cut the check's time, the eight clock runs of a sample were tried as
  one transient, each later run changing its codes at the end of the one
  before and settling 4 cycles in place of 16 from the operating point.
  At typ, samples 1 and 2 (signoff sim of the quad bench, the old way the
  same day), the first run's figures were unchanged, but the other XOR
  averages moved by 0.04 to 1.9 mV, the state codes by up to 0.6, and
  sample 2 picked code 5 in place of 4 with a trimmed error of 0.271
  against 0.007 degree. A trim or swap step moves the lanes' DC, and qed's
  input coupling (a corner of about 3 ns, some 12 output cycles) carries
  it on well past 4 cycles. The bench keeps its separate runs.

A 100 ps step ceiling in the comparator runs moved the threshold searches.
  83 % of the threshold runs' time points sat at the 50 ps ceiling, so a
  100 ps ceiling was tried (signoff sim of the quad bench at typ, slow and
  fast, samples 1 and 2, both ways). Three of the six samples took a
  different bracket in one search (fast sample 1: -0.315 against
  -0.140 mV), and typ sample 2 picked code 5 and xofs 12 in place of 6 and
  13, for a tenth less time. The ceiling stays at 50 ps.

The half-rate quad bench's XOR averages lay up to 2.3 mV off a settled run.
  The same study ran the clock fit at 48 settling cycles as a reference
  (typ and slow, samples 1 and 2, a script around the bench's own
  functions). At the bench's 16 cycles from the latches' static state the
  skews lay within 0.0045 degree of it but the XOR averages 0.78 to 2.35 mV
  off (about 0.2 to 0.6 degree at 3.9 mV a degree), against the 0.1 mV
  that the bench's comment claimed from an earlier circuit. The trimmed
  error row reads the final run's skew, which was within 0.005 degree; the
  averages only feed the plant that the harness searches. qed's input
  coupling starts charged to the lanes' static difference. Started with
  the lanes at obuf's common mode, as at quarter rate, the averages came
  within 0.26 to 0.68 mV and the skews within 0.005 degree at the same
  16 cycles (12 cycles: 0.71 mV and 0.010 degree; 8: 0.78 mV and
  0.029 degree). The quad bench now starts that way at both rates; the
  duty bench keeps its own start and 24 cycles. In the check that followed
  (``.ci/run`` of d2717d8) typ sample 2 picked code 6 and trimmed to
  0.552 degree, where the old start had picked 4 and 0.007 degree: the
  settled detector nulls about two codes from quadrature at that sample.
  The worst trimmed errors became 0.552, 0.453 and 0.428 degree at typ,
  slow and fast, within the 2.0 row and its 1.0 stretch.

Noise budget
------------

The oscillator's noise check first read one window of eight at 264 fs against 87 to 145 fs.
  The seeded noise started at time zero, so it moved the oscillator's own
  start-up, which the noise-free run of the same deck cannot take off. The
  noise now starts at 10 ns, where the windows begin.

The check's second run gave a ratio of 3e-10.
  trrandom with a delay gives no output at all in ngspice 45, so the noisy
  run was identical to the quiet one. The source now runs from time zero
  behind a gate that steps to one at 10 ns, and the check fails when the
  noise moves no edge.

The .noise decks read the wrong plot after two .ac runs.
  ngspice numbers its noise plots across the .ac plots before them, so a
  fixed plot name picked the wrong one or none. Every deck now sets the plot
  right after its noise analysis.

div2's slave latch came out with a 1.8 ns edge window.
  At the clock crossing the latch's cross pair cancels most of its load
  conductance, so a window taken as C/G was far too long. A CML stage's
  window now uses the level that the released output settles to.

div2's converter output came out with a 1 ps edge window.
  With amp_out forced at its trip point and pre left free, the 20 kOhm
  feedback around the first inverter carried that inverter's gain into
  amp_out's admittance. At 1 GHz its imaginary part read 0.25 to 0.94 fF, so
  the window was 1 to 3 ps and the spectrum up to 200 GHz held only 34 % of
  its noise power (noise bench at typ and 240 MHz). pre now holds the level
  that it had before the edge, so the feedback is a plain load. amp_out then
  reads 17 to 19 fF, a 56 ps window and 223 fs an edge, and random jitter at
  typ is 0.299 and 0.314 ps at 240 and 250 MHz (``signoff sim`` noise, typ,
  schematic with extracted qdiv).

The noise bench put the varactor bias network at -135.25 dBc/Hz at 1 MHz, about 20 dB under a hand estimate.
  The bench took the network only as noise currents into the held tank, so
  it saw the gate resistors' white noise at the carrier and nothing of the
  slow gate voltage that moves the varactors' capacitance. The bench now
  measures each slice bias's gain to the frequency in four short runs and
  the noise at every gate from .noise at the first held point, and adds
  K^2 S_v / f^2 to the group. The network then gives -113.6 and
  -112.8 dBc/Hz at 1 MHz (typ, 240 and 250 MHz), and the free-running
  oscillator moves from -100.78 to -100.56 dBc/Hz at 240 MHz.

Adding each device's noise in amplitude over a slice's two gates read 12.8 % high.
  A gate resistor reaches the other gate of its slice through the slice
  bias node, at about -35 dB and in quadrature, so taking its two gates in
  phase overstated it, by more at 10 MHz than at 1 MHz. The gate deck now
  also takes the noise at each slice's sum of gates, and each device's
  correlation between the gates comes from that sum.

Spur bench
----------

The spur bench stopped at once in its oscillator fit.
  The fit's hold run is the whole IP, so it needs div2, div8, qed and obuf
  in the bench's cell list, which first named only the blocks that the spur
  deck holds. The list is now the same as the model bench's.

Crossings
---------

The CML swing falls below 600 mVppd where the resistors are fast and the supply is low.
  The crossings run (make crossings, doc/crossings.rst) gave 549.3 mVppd at
  ff, 125 C and 1.14 V with bcs passives and 421.3 mVppd at ss, 125 C and
  1.14 V with bcs passives. Every CML tail is a fixed current mirrored from
  iref while every load is rppd, about 10 % lower at bcs, and the loss
  compounds through qdiv, its pre-driver and obuf. At the second crossing
  the XOR's gain fell to 0.96 mV a degree and one of two quad samples raised
  err_trim. The swing reference in bias now makes every CML tail follow the
  rppd loads (bias, above): the first crossing reaches 734.6 mVppd, and the
  second rises to 525.9 mVppd and is still listed in signoff/pending.

At ss, -40 C and 1.14 V the divider passed only 7.8 GHz.
  div2's self-biased converter starved cold. It now runs on a mirror of
  div2's bias (div2, above), and the chain passes 9.2 GHz there.


lock_short found no feedback edge at ss, 125 C and 1.14 V with bcs passives and 240 MHz.
  The oscillator ran at 7.68 GHz with 0.85 V peak and qdiv was at full
  swing by 2.25 ns, but div2's latches started exactly balanced and grew
  only from the transient's numerical residue (about 1 uV, 3.3 times a
  cycle). div2 reached full swing at 5.5 ns, and with d2 at mid-rail until
  then div8 gave one false fb edge at 3.35 ns and the next one fell past the
  6.67 ns start run. At 250 MHz the same start passed with 0.26 ns to spare.
  The whole-loop decks now start div2's master latch set apart, as the
  divider benches and qdiv's kick already did, and fb rises at 5.32 and
  3.64 ns at the two reference ends (start run rerun with the dividers
  saved, then the bench at both crossings and both ends). A real latch is
  seeded by noise and mismatch far above 1 uV, so the circuit is unchanged.


obuf's first cascoded input pairs lost a third of the lane swing at slow.
  With cascodes as wide as the 24u pair, the slow swing fell from 679 to
  439 mVppd in obuf's sizing bench. The cascode's gate sits at vdd, and its
  0.81 V of Vgs at ss, 125 C and 1.14 V left the pair's drains at 0.33 V, so
  the pair went into triode, the tail node fell and the off device kept
  conducting. The half-rate cascode is now 96u, the pairs 27u and the loads
  132 ohm, which gave 705 mVppd in the sizing bench (schematic with
  extracted qdiv).

quad-cosim could not build its deck.
  The quadrature circuit took the bias block, but quad-cosim's list of
  schematics never held spice/bias.sp, so ngspice stopped at an unknown
  subcircuit xbias. The list now holds bias and qpre.

The startup bench stopped at its trim fit.
  benches/qdiv_trim.sp instances qpre, which was missing from the startup
  bench's cells. qpre is now in them.

The quarter-rate duty cycle missed 48 % at typical and slow.
  With obuf's quarter-rate pair DC-coupled to qpre, the lowest duty cycle
  over 8 mismatch samples was 47.07 % at typ and 46.04 % at slow (1.4 % and
  2.2 % rms). The chain from div2's latches through their 4u buffers and
  qpre is near sinusoidal at 2 GHz, with 4 to 6 mV/ps at its crossings, so
  every stage's offset becomes duty error. Probing one sample gave about
  -1.5 % from div2's buffer, up to 1 % from qpre and 0.8 % from obuf's
  pair. A buffer of twice the width and current still left 1.15 % rms. obuf
  now takes qpre's outputs through 0.3 pF coupling capacitors, with its
  gates biased from a centre tap of qpre's outputs, which removes the sum
  of the offsets ahead of it. The spread fell to 0.2 to 0.5 % rms.

Behind the coupling capacitors the quarter-rate swing fell under 600 mVppd at slow.
  The capacitors give the gates only part of qpre's swing, and at ss and
  1.14 V every stage of the quarter chain is partly steered, so the lanes
  got 509 mVppd. Lifting the gates' bias 0.1 V above qpre's common mode
  pushed the pair's drains into triode (460 mVppd), and a 2.6k gate bias
  took a tenth of the swing at 2 GHz (10k now). qpre's loads went from 250
  to 330 ohm and obuf's quarter-rate pair from 27u to 40u, which gives
  691 mVppd at slow. The larger loads raised the quarter trim's step at
  slow to 0.361 degree, so every capacitor of qpre's banks was cut to 0.94
  of its size.

The quarter trim bench read the wrong frequency after the coupling went in.
  From the operating point the latches' static state leaves qpre's outputs
  apart, which charged obuf's coupling capacitors, and with a corner of
  about 3.5 ns the lanes still drifted in the cycles that the bench
  measures. The quarter-rate decks now start qpre's outputs at one level,
  as the lanes already were for the detector's coupling.

The quarter bench stopped at slow sample 3 with a lane clock 0.13 % fast.
  Even from a level start, each sample's own DC difference at qpre's
  outputs, up to 26 mV, still moved onto the coupling capacitors during the
  bench's 7 settling cycles, and the lane crossings drifted with it. The
  bench now reads those differences from a run of 7 cycles and starts the
  capacitors holding them. Samples 1 and 2 at slow moved by 0.03 and
  0.002 degree, and sample 3 passes. The duty bench does not use that
  start, since with 12 settling cycles it left Q up to 0.42 % low at slow.
  It settles for 40 cycles, within 0.03 % of a run settled for 80.

A wake-up with a rate change pending gave a one-clk lock pulse.
  The sequencer raised lock at acceptance, entered tracking and at once
  switched the rate with lock low. Lock now rises at acceptance only when
  no rate change is pending, and otherwise when the new rate's searches
  end. The logic bench counts lock's rising edges in the two cases that
  change the rate at start-up and at a wake-up.

The quarter-rate quad-cosim stopped with a timestep too small at its second register write.
  Each write's edges sat 0.75 clk before the clk edge, which is exactly
  the reference's falling edge, so two breakpoints fell a hair apart. The
  half-rate run had passed with one write. The writes now start 0.7 clk
  before the edge.

The start-up trim search raised err_trim at ss, 125 C, 1.14 V with bcs passives on parts that needed no error.
  The four-state search ran with xofs where it was, 16 after reset, and
  xofs was searched only after it. At this crossing the XOR moves by only
  about 6 mV across the whole bank, so an XOR-side offset beyond that put
  both chop states of one swap state out of reach, their searches ended
  at -31 or +31, and saturated_of raised err_trim. Two quad samples run at
  the crossings had not shown it. Over 32 samples (signoff sim of quad at
  slow_fast_passives, extracted) samples 22 and 24, with XOR-side offsets
  of 8.5 and 7.1 mV, raised err_trim although their mean codes trimmed to
  0.24 and 0.40 degree. An XOR-side search ahead of every trim search was
  tried first. At a rate change it ran at the held code, which the logic
  bench's frozen case had left 5.9 degrees off, so its result was off by
  the XOR's output there and one state still saturated. dq_ctrl now
  searches xofs at the mean code of a search that ended at the bank's end
  and runs the four searches once more, and raises err_trim only if that
  one ends there too. Samples 22 and 24 then trimmed to 0.016 and 0.068
  degree with err_trim low (24 samples). The quad bench now also finds the
  smallest XOR-side offset that raises err_trim in its harness: it lay at
  0.46 to 0.61 of what xofs cancels before the change and 1.39 to 1.64
  after (8 and 24 samples at that crossing), which rows quad_offset_reach
  and quarter_offset_reach hold at 1 or more. The logic bench's case with
  thresholds +40 and +16 had stood for a saturating trim, but its null
  (+28.2) lies inside the bank, so it now expects no error
  (offset_beyond_travel), and trim_saturates puts the null at +34.7.

Power
-----

The IP drew more than 40 mW at typical and quarter rate once dq_ctrl was counted.
  lock_short's power rows read the analog top alone, 38.95 mW at quarter
  rate and 250 MHz. dq_ctrl synthesised onto the typical library and
  switched as in tracking drew 2.59 mW without wiring or clock trees, and
  its routed layout 4.83 mW with them (OpenSTA at typical with the quad
  harness's activity and the flow's extraction), 2.11 mW of which in clock
  trees that CTS had built of buf_16. In all that is 43.8 mW. CTS may now
  use only buf_2 and buf_4 (``flow/config.mk``), which brought the routed
  figure to 3.52 mW with slack and routing still clean. At quarter rate
  qdiv's Q pre-driver (1.75 mA) and div2's dummy on Q (0.6 mA) drive
  nothing that reaches the lanes, and the bias block now passes their tail
  gates and turns both off there, which took the analog top to 35.97 mW.
  The switches went into qdiv itself first, where they were LVS-clean, but
  the eight new devices moved the mismatch draws of every later block and of
  qdiv's own extraction, and duty_low then missed at slow in sample 6
  (47.95 %) on what was a new set of draws. In the bias block, which every
  deck instantiates last, no existing draw moves: duty at slow came back to
  49.00 to 51.69 % against 49.01 to 51.68 % before, and quarter_swing at ss,
  125 C, 1.14 V with bcs passives to 596.3 mVppd against 596.7. Rows
  ip_power and ip_power_quarter add dq_ctrl's power, from a gate-level
  netlist with clock trees and wire loads like the routed layout's, to
  lock_short's: 37.48 and 39.35 mW (signoff sim of lock_short at typical).

Device limits
-------------

The oscillator exceeds the kit's 1.6 V on 22 terminal pairs at typical and fast.
  The coil's centre tap sits at vdd, so the tank swings about vdd. At band
  0 and vctrl vdd - 0.3 V the cross-coupled pair's gate-bulk and
  drain-bulk reach 1.795 V at typ, 1.667 V at slow and 1.942 V at fast,
  the off band switches 1.64 to 1.83 V and the top varactor slice's gate
  1.68 to 1.79 V (soa bench, schematic, qdiv extracted). The top of the
  control range swings 6 to 8 % more than 0.3 V, so it sets the worst
  case. The fix is the oscillator redesign, with the current source at the
  top and the amplitude held near 1.0 V peak differential. Until then
  safe_operating_area and safe_operating_area_in_lock stay open with their
  figures.

Sign-off check
--------------

Benches shared block fits through a file cache.
  The first bench to reach a deck ran it and later ones copied its tables,
  which brought the check under CI's limit but made a bench's figures and
  CPU time depend on which bench ran first. The cache is gone and every
  bench runs its own fits. The room came from the loop bench's two runs
  side by side, the settle bench's hold run read from its chain run, and
  the quad and quarter runs ending half a lane cycle past their window.

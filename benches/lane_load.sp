* lane load: clock wire and four sampler inputs
* The wire is three RC sections, 60 fF and 30 ohm in all, with the four
* 10 fF sampler inputs at its far end. Bench model of the chip team's side.
.subckt lane_load near far vss
r1 near w1 10
c1 w1 vss 20f
r2 w1 w2 10
c2 w2 vss 20f
r3 w2 far 10
c3 far vss 20f
csampler1 far vss 10f
csampler2 far vss 10f
csampler3 far vss 10f
csampler4 far vss 10f
.ends

* feedback divide-by-8, three TSPC toggle stages
.subckt div8 d2 fb vdd vss

* toggle stages
xstage1 d2 q1 vdd vss div8_first
xstage2 q1 q2 vdd vss div8_later
xstage3 q2 q3 vdd vss div8_later

* output buffer
* 3u/1.5u: fb edges under 110 ps into 15 fF at slow
xpbuf fb q3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnbuf fb q3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire estimate
cw_d2 d2 vss 2f
cw_q1 q1 vss 4f
cw_q2 q2 vss 4f
cw_q3 q3 vss 3f
cw_fb fb vss 1f
cw_vdd vdd vss 5f
.ends

* TSPC flip-flop with its inverted output fed back, toggles on each rising clock
.subckt div8_first clock out vdd vss

* input latch, transparent while clock is low
* Clocked devices total 5u, so d2 sees about 9 fF with its wire. div2's 4u/6u
* driver is sized for that load.
xp1 a out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp2 n1 clock a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 n1 out vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* precharge and evaluate
* n2 carries the gates of p4 and n5, so p3 and the n2/n3 stack must each move
* it within half a clock period. 1.2u and 2u/1.4u do that at 4.2 GHz at ss, -40 C, 1.14 V.
xp3 n2 clock vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn2 n2 n1 b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 b clock vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* output latch
* q1 floats while d2 is low, so it must settle within the high half.
* p4 and the n4/n5 stack drive the 4 fF of q1 wire and the next stage.
xp4 out n2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xn4 out clock c vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xn5 c n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimate, internal nets
cw_a a vss 1f
cw_n1 n1 vss 1.5f
cw_n2 n2 vss 2f
cw_b b vss 1f
cw_c c vss 1f
.ends

* same toggle stage, sized for the slower clocks
.subckt div8_later clock out vdd vss

* input latch, transparent while clock is low
* small clocked devices to keep q1 light
xp1 a out vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp2 n1 clock a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn1 n1 out vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u

* precharge and evaluate
* q1 and q2 are high for only about 40 % of their period, so n2 must fall
* within that.
xp3 n2 clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 n2 n1 b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn3 b clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
* 0.8u pull devices: q3 edges for the fb buffer
xp4 out n2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn4 out clock c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn5 c n2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* wire estimate, internal nets
cw_a a vss 1f
cw_n1 n1 vss 1.5f
cw_n2 n2 vss 2f
cw_b b vss 1f
cw_c c vss 1f
.ends

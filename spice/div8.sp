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
* clocked devices total 2.1u, so d2 sees about 5 fF with its wire
xp1 a out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 n1 clock a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1 n1 out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* precharge and evaluate
xp3 n2 clock vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn2 n2 n1 b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn3 b clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
* q1 floats while d2 is low, so it must settle within the high half.
* Wide p4 and n5 drive the 4 fF of q1 wire, good to 3.2 GHz at slow.
xp4 out n2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn4 out clock c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn5 c n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
xp3 n2 clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 n2 n1 b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 b clock vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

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

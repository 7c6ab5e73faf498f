* bias currents and reference voltages
.subckt bias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q
+ vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss

* reference diode and its copy to the PMOS side
* 8u/2u: long channel, since the copy sees 0.05 V less to 0.25 V more Vds than
* the diode over the corners. It is 2.5 % narrower to cancel the offset at typical.
xreference iref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsink pgate iref vss vss sg13_lv_nmos w=7.8u l=2u ng=2 as=2.652p ad=1.482p ps=16.96u pd=8.56u

* PMOS mirror, 50 uA each
* 32u/2u: low Vsg leaves the NMOS copy saturated at slow
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_cp ib_cp pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xout_vco ib_vco pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* qdiv stays on iref. Its clock devices are its latch tails, so its divide
* range follows their current and not the swing: on the reference it drew
* 62 uA at ss, 125 C and 1.14 V with fast resistors and stopped dividing.
xout_qdiv ib_qdiv pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* swing reference
* The loop holds vdd/2 across xrreference, which is rppd as wide as qdiv's
* loads, and the lines of div2, qed and the buffers copy its current. Their
* swing is then a ratio of like resistors times vdd, whatever the sheet
* resistance and temperature: 60 uA at typical, 51 uA at slow and 62 uA at
* ss, 125 C with fast resistors.

* target, vdd/2 from four like units, 15 uA
xrdivider_1 vdd divider_1 vss rppd w=0.5u l=38.5u
xrdivider_2 divider_1 swing_target vss rppd w=0.5u l=38.5u
xrdivider_3 swing_target divider_3 vss rppd w=0.5u l=38.5u
xrdivider_4 divider_3 vss vss rppd w=0.5u l=38.5u

* amplifier
* NMOS pair, since its inputs sit at vdd/2 and its output must reach the
* gate line's 0.6 to 0.8 V. The tail is a quarter of the reference diode,
* so the amplifier runs whenever iref flows. A larger tail moves the
* crossover towards the pole at sense.
xamp_tail amp_tail iref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_sense amp_mirror sense amp_tail vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xamp_target swing_gate swing_target amp_tail vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 5u/1u: the mirror's pole stays far above the crossover
xamp_mirror amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xamp_load swing_gate amp_mirror vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reference resistor and its mirror
* 144u/2u: a low Vdsat, so that a copy into a diode near 0.85 V at ss and
* 1.14 V still saturates. The gate line is the loop's dominant pole.
xswing_master sense swing_gate vdd vdd sg13_lv_pmos w=144u l=2u ng=18 as=29.76p ad=27.36p ps=167.44u pd=150.84u
* 10 kOhm at typical
xrreference sense vss vss rppd w=2u l=77.1u
xout_div2 ib_div2 swing_gate vdd vdd sg13_lv_pmos w=144u l=2u ng=18 as=29.76p ad=27.36p ps=167.44u pd=150.84u
xout_qed ib_qed swing_gate vdd vdd sg13_lv_pmos w=144u l=2u ng=18 as=29.76p ad=27.36p ps=167.44u pd=150.84u
* The buffers get 7/6 of the reference, 70 uA at typical, because they set the
* swing at the lanes.
xout_obuf_i ib_obuf_i swing_gate vdd vdd sg13_lv_pmos w=168u l=2u ng=21 as=35.84p ad=30.4p ps=200.96u pd=167.6u
xout_obuf_q ib_obuf_q swing_gate vdd vdd sg13_lv_pmos w=168u l=2u ng=21 as=35.84p ad=30.4p ps=200.96u pd=167.6u

* power-down
* pd grounds the reference gate and lifts the PMOS gates to vdd. The bench
* current at iref then flows to vss through the pull-down, and the
* amplifier's tail is off with it.
xpd_inverter_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd_inverter_p pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_reference iref pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd_pgate pgate pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* When pd falls, sense is at vss and the pair pulls the gate line down with
* its whole tail, so the loop has no resting state without current.
xpd_swing swing_gate pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* search voltage, vdd/2
* 15k a side: 7.5k source for the hold switch into the loop filter
xrsearch_top vdd vsearch vss rppd w=0.5u l=28.7u
xrsearch_bottom vsearch vss vss rppd w=0.5u l=28.7u
xcsearch vsearch vss cap_cmim w=57u l=57u

* varactor slice biases, 120k each, 5 pF against gate-line noise
xrvar1_top vdd vb_var1 vss rppd w=0.5u l=119.9u
xrvar1_bottom vb_var1 vss vss rppd w=0.5u l=110.6u
xcvar1 vb_var1 vss cap_cmim w=57u l=57u
xrvar2_top vdd vb_var2 vss rppd w=0.5u l=50.6u
xrvar2_bottom vb_var2 vss vss rppd w=0.5u l=179.9u
xcvar2 vb_var2 vss cap_cmim w=57u l=57u
* vb_var3 sits at vdd, filtered through 30k
xrvar3 vdd vb_var3 vss rppd w=0.5u l=57.6u
xcvar3 vb_var3 vss cap_cmim w=57u l=57u

* rate-gated tail gates
* qdiv's pre-driver tails and div2's dummy tail take their gates from the
* diodes of ib_qdiv and ib_div2 through these switches. At quarter rate qdiv's
* Q output drives nothing that reaches the lanes, so its pre-driver and the
* dummy that matches its load are turned off. The I pre-driver's switch always
* conducts, so that both pre-drivers see the same gate path at half rate. The
* gates draw no current, so the switches only set how fast they follow rate.
* Listed last, so that no other device's mismatch draw moves.
xrate_n rate_b rate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrate_p rate_b rate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_i_n ib_qdiv vdd vb_pre_i vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_i_p ib_qdiv vss vb_pre_i vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_i_off vb_pre_i vss vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_q_n ib_qdiv rate_b vb_pre_q vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_q_p ib_qdiv rate vb_pre_q vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_q_off vb_pre_q rate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdummy_n ib_div2 rate_b vb_dummy vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_p ib_div2 rate vb_dummy vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdummy_off vb_dummy rate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u


* wire estimate
cw_iref iref vss 2f
cw_pgate pgate vss 5f
cw_swing_gate swing_gate vss 10f
cw_sense sense vss 3f
cw_swing_target swing_target vss 1.5f
cw_divider_1 divider_1 vss 1f
cw_divider_3 divider_3 vss 1f
cw_amp_tail amp_tail vss 1.5f
cw_amp_mirror amp_mirror vss 1.5f
cw_ib_cp ib_cp vss 1f
cw_ib_vco ib_vco vss 1f
cw_ib_qdiv ib_qdiv vss 3f
cw_ib_div2 ib_div2 vss 2f
cw_ib_qed ib_qed vss 1f
cw_ib_obuf_i ib_obuf_i vss 1f
cw_ib_obuf_q ib_obuf_q vss 1f
cw_pd pd vss 1.5f
cw_pd_b pd_b vss 1.5f
cw_vsearch vsearch vss 1.5f
cw_vb_var1 vb_var1 vss 1.5f
cw_vb_var2 vb_var2 vss 1.5f
cw_vb_var3 vb_var3 vss 1f
cw_vdd vdd vss 7.5f
cw_rate rate vss 2.5f
cw_rate_b rate_b vss 2f
cw_vb_pre_i vb_pre_i vss 2f
cw_vb_pre_q vb_pre_q vss 2f
cw_vb_dummy vb_dummy vss 2f
.ends

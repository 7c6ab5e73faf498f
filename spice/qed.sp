* quadrature-error detector
.subckt qed li_p li_n lq_p lq_n clk dec chop swap short ofs4 ofs3 ofs2 ofs1 ofs0
+ xofs4 xofs3 xofs2 xofs1 xofs0 qed_en ib_qed vdd vss
* dec is high when Q lags I by more than 90 degrees (chop and swap low). A higher
* ofs or xofs code makes dec high less likely.

* bias mirror, 60u from the swing reference, 12x into each XOR tail
* The diode and every tail share the enable switch source, so the mirror stays exact
* and nothing conducts with qed_en low.
xbias ib_qed ib_qed sink vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 36u/0.3u: 0.72 mA, 12 fingers of the diode
xtail_a tail_a ib_qed sink vss sg13_lv_nmos w=36u l=0.3u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xtail_b tail_b ib_qed sink vss sg13_lv_nmos w=36u l=0.3u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
* 32u: about 25 mV at 1.45 mA
xenable sink qed_en vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* upper pair inputs, AC coupled and biased at vdd
* The lane clocks sit at vdd - 0.2 V, too high for the lower pairs to leave the tails
* headroom if the upper pairs were driven at the same level, so the upper gates are lifted.
xcouple_i_p li_p upper_i_p cap_cmim w=9.95u l=9.95u
xlift_i_p upper_i_p vdd vss rppd w=0.5u l=38.33u
xcouple_i_n li_n upper_i_n cap_cmim w=9.95u l=9.95u
xlift_i_n upper_i_n vdd vss rppd w=0.5u l=38.33u
xcouple_q_p lq_p upper_q_p cap_cmim w=9.95u l=9.95u
xlift_q_p upper_q_p vdd vss rppd w=0.5u l=38.33u
xcouple_q_n lq_n upper_q_n cap_cmim w=9.95u l=9.95u
xlift_q_n upper_q_n vdd vss rppd w=0.5u l=38.33u

* input swap, I at cell A's quad and Q at cell B's
* The switches sit on the lifted side, where PMOS conducts over the whole swing, and
* the lane lines and lower pairs carry none. I and Q pass through the same structure,
* so both cells see the same lag (5 to 10 degrees at 3.9 GHz) and it cancels between them.
* 12u/0.13u: about 25 fF more on each lane line. A smaller switch lags more, and its
* mismatch then leaves more of a phase error that the swap cannot cancel.
xswap_a_straight_p upper_i_p swap gate_a_p vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xswap_a_straight_n upper_i_n swap gate_a_n vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xswap_a_cross_p upper_i_n swap_b gate_a_p vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xswap_a_cross_n upper_i_p swap_b gate_a_n vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xswap_b_straight_p upper_q_p swap gate_b_p vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xswap_b_straight_n upper_q_n swap gate_b_n vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xswap_b_cross_p upper_q_n swap_b gate_b_p vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xswap_b_cross_n upper_q_p swap_b gate_b_n vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xswap_inv_n swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap_inv_p swap_b swap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* XOR cell A, I on the quad, Q on the lower pair
* 8u/0.13u: switches fully at 250 mV of the 300 mV input amplitude
xa_lower_p a_left lq_p tail_a vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xa_lower_n a_right lq_n tail_a vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xa_quad_1 xor_p gate_a_p a_left vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xa_quad_2 xor_n gate_a_n a_left vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xa_quad_3 xor_n gate_a_p a_right vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xa_quad_4 xor_p gate_a_n a_right vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* XOR cell B, Q on the quad, I on the lower pair
xb_lower_p b_left li_p tail_b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xb_lower_n b_right li_n tail_b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xb_quad_1 xor_p gate_b_p b_left vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xb_quad_2 xor_n gate_b_n b_left vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xb_quad_3 xor_n gate_b_p b_right vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xb_quad_4 xor_p gate_b_n b_right vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* shared loads, 350 ohm: 0.4 V full scale, quad stays out of deep triode
xload_p vdd xor_p vss rppd w=4u l=5.25u
xload_n vdd xor_n vss rppd w=4u l=5.25u

* XOR offset trim
* We use binary-weighted unit sinks, each steered whole to one load. The common mode
* then stays put, a code step is two units at every code, and the trim is monotonic by
* construction. One unit always on xor_n puts the zero at code 16.
* The bank copies ib_qed through a PMOS mirror. ib_qed comes from the swing
* reference, so the copy must follow it exactly: xdac_cascode (at the end of the
* file) holds the copy's drain near the diode's, because the PMOS diode's voltage
* moves with vdd and both thresholds and a plain copy spread the step by 14 %.
* 3u/0.3u: the bias diode itself, about 60 uA
xdac_copy dac_copy ib_qed sink vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* six fingers in, two out: 20 uA into the bank
xdac_mirror dac_mirror dac_mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xdac_source dac_gate dac_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 13 fingers of 1u/4u: 1.5 uA a unit, 0.82 mV a step at the average at typical.
* The long unit keeps its current flat against its drain voltage.
xdac_bank dac_gate dac_gate sink vss sg13_lv_nmos w=13u l=4u ng=13 as=2.96p ad=2.28p ps=21.92u pd=16.56u
xdac_unit_0 dac_0 dac_gate sink vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdac_unit_1 dac_1 dac_gate sink vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xdac_unit_2 dac_2 dac_gate sink vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xdac_unit_3 dac_3 dac_gate sink vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xdac_unit_4 dac_4 dac_gate sink vss sg13_lv_nmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xdac_fixed dac_fixed dac_gate sink vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The steering switches also cascode the units. They carry 0.5u a unit, so every
* unit sits at the same drain voltage.
xsteer_p_0 xor_p xofs0 dac_0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_n_0 xor_n xofs_b_0 dac_0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_p_1 xor_p xofs1 dac_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_n_1 xor_n xofs_b_1 dac_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_p_2 xor_p xofs2 dac_2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_n_2 xor_n xofs_b_2 dac_2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_p_3 xor_p xofs3 dac_3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsteer_n_3 xor_n xofs_b_3 dac_3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsteer_p_4 xor_p xofs4 dac_4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xsteer_n_4 xor_n xofs_b_4 dac_4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xsteer_fixed xor_n vdd dac_fixed vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* xofs inverters
xofs_inv_n_0 xofs_b_0 xofs0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xofs_inv_p_0 xofs_b_0 xofs0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xofs_inv_n_1 xofs_b_1 xofs1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xofs_inv_p_1 xofs_b_1 xofs1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xofs_inv_n_2 xofs_b_2 xofs2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xofs_inv_p_2 xofs_b_2 xofs2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xofs_inv_n_3 xofs_b_3 xofs3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xofs_inv_p_3 xofs_b_3 xofs3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xofs_inv_n_4 xofs_b_4 xofs4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xofs_inv_p_4 xofs_b_4 xofs4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* two-pole average, 10k and 500 fF a pole
xfilter_1p xor_p mid_p vss rppd w=0.5u l=19.1u
xfilter_1n xor_n mid_n vss rppd w=0.5u l=19.1u
xaverage_1p mid_p vss cap_cmim w=18.2u l=18.2u
xaverage_1n mid_n vss cap_cmim w=18.2u l=18.2u
xfilter_2p mid_p avg_p vss rppd w=0.5u l=19.1u
xfilter_2n mid_n avg_n vss rppd w=0.5u l=19.1u
xaverage_2p avg_p vss cap_cmim w=18.2u l=18.2u
xaverage_2n avg_n vss cap_cmim w=18.2u l=18.2u

* preamplifier, keeps the comparator's kick off the average
* Its loads put amp_p and amp_n at the average's common mode, so the chopper and
* comparator behind it keep their operating point. Its offset lies between the two
* swaps, where the input swap cancels it and xofs trims it.
* 6u/0.3u: 120 uA, two fingers of the diode
xpre_tail tail_pre ib_qed sink vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* 16u/1u: 1 mV sigma, the comparator's own pair, about 2.2 of gain
xpre_p amp_n avg_p tail_pre vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xpre_n amp_p avg_n tail_pre vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* 4 kOhm: 0.24 V at 60 uA
xpre_load_p vdd amp_p vss rppd w=1u l=15.3u
xpre_load_n vdd amp_n vss rppd w=1u l=15.3u
* The comparator's gates draw about 100 fC at each clk edge. These 500 fF caps hold
* the outputs through it, as the average's last caps did before, and with the loads
* they settle in about 2.6 ns, well inside a clk phase.
xpre_hold_p amp_p vss cap_cmim w=18.2u l=18.2u
xpre_hold_n amp_n vss cap_cmim w=18.2u l=18.2u
* The short also ties the preamplifier's inputs. Otherwise its gain would carry the
* XOR signal past the comparator-side short into the ofs search.
xshort_average avg_p short_b avg_n vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* chopper
* PMOS only, because at the 1 V common mode an NMOS half would not conduct.
xstraight_p amp_p chop cmp_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstraight_n amp_n chop cmp_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswap_p amp_p chop_b cmp_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswap_n amp_n chop_b cmp_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 16u: about 150 ohm against the preamplifier's loads
xshort cmp_p short_b cmp_n vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xchop_inv_n chop_b chop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchop_inv_p chop_b chop vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshort_inv_n short_b short vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshort_inv_p short_b short vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator clock, evaluates while clk is low
xclock_inv_n eval clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclock_inv_p eval clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* StrongARM comparator
xcomp_tail comp_tail eval vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 16u/1u: 3.9 mV.um / 4 um = 1 mV sigma
xcomp_in_p inner_p cmp_p comp_tail vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xcomp_in_n inner_n cmp_n comp_tail vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* 4u/0.26u: keeps the latch share of offset small
xcross_np out_n out_p inner_p vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcross_nn out_p out_n inner_n vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcross_pp out_n out_p vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcross_pn out_p out_n vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 4u: recharges the inner nodes and tail through the cross pair
xreset_p out_p eval vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreset_n out_n eval vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* The cross pair alone leaves the inner nodes short of vdd - Vt by an amount that
* depends on the last decision, so they are reset to vdd as well.
xreset_inner_p inner_p eval vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset_inner_n inner_n eval vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* offset trim, MOS caps from inner_n to the ofs lines
* A unit is on while its bit is low, so a higher code leaves inner_n lighter and
* raises the threshold. inner_p carries 15 units on and 16 off, as inner_n at code 16.
* 0.9u units: about 0.23 mV a code at the XOR output, a third of an xofs step, and
* +-3.7 mV of range, which the comparator's spread of offsets needs.
xtrim_4 ofs4 inner_n ofs4 vss sg13_lv_nmos w=14.4u l=0.13u as=4.896p ad=4.896p ps=29.48u pd=29.48u
xtrim_3 ofs3 inner_n ofs3 vss sg13_lv_nmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
xtrim_2 ofs2 inner_n ofs2 vss sg13_lv_nmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xtrim_1 ofs1 inner_n ofs1 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xtrim_0 ofs0 inner_n ofs0 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* match_on carries 0.75u more for the wire of the three extra gates on inner_n
xmatch_on vss inner_p vss vss sg13_lv_nmos w=14.25u l=0.13u as=4.845p ad=4.845p ps=29.18u pd=29.18u
xmatch_off vdd inner_p vdd vss sg13_lv_nmos w=14.4u l=0.13u as=4.896p ad=4.896p ps=29.48u pd=29.48u
* inner node load, sets the trim step
xinner_load_p inner_p vss cap_cmim w=11.49u l=11.49u
xinner_load_n inner_n vss cap_cmim w=11.49u l=11.49u
* output load, swamps the latch input that changes with dec
xoutput_load_p out_p vss cap_cmim w=5.11u l=5.11u
xoutput_load_n out_n vss cap_cmim w=5.11u l=5.11u

* decision latch, set and reset by the falling comparator output
* dec_b is held only by its charge while clk is high, which is plenty for 4 ns, and
* dec itself is kept static by a pull-up on the high side.
xset dec out_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset dec_b out_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_n dec dec_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_b dec_b dec vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep dec dec_b vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* comparator input holds
* Behind the chopper's 2u switches alone, the comparator's kick and the switches'
* mismatch gave it up to 4.3 mV more offset than the shorted-input search saw, and up
* to 7 mV more in one chop state than in the other. 500 fF on each input take the
* kick, so the offset read through the chopper stays within about a code of the
* shorted one. They sit last so that the kit's mismatch draws of every other device
* stay in place.
xcmp_hold_p cmp_p vss cap_cmim w=18.2u l=18.2u
xcmp_hold_n cmp_n vss cap_cmim w=18.2u l=18.2u

* DAC copy cascode
* 48u/0.3u self-cascode on the diode's gate: a stacked cascode needs about
* 1.27 V at ss, -40 C, more than vdd. Listed last so that every other device
* keeps its mismatch draw.
xdac_cascode dac_mirror ib_qed dac_copy vss sg13_lv_nmos w=48u l=0.3u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* wire load estimate, 0.5 fF a pin
cw_a_left a_left vss 1.5f
cw_a_right a_right vss 1.5f
cw_amp_n amp_n vss 2.5f
cw_amp_p amp_p vss 2.5f
cw_avg_n avg_n vss 2.5f
cw_avg_p avg_p vss 2.5f
cw_b_left b_left vss 1.5f
cw_b_right b_right vss 1.5f
cw_chop chop vss 2f
cw_chop_b chop_b vss 2f
cw_clk clk vss 1f
cw_cmp_n cmp_n vss 2f
cw_cmp_p cmp_p vss 2f
cw_comp_tail comp_tail vss 1.5f
cw_dac_0 dac_0 vss 1.5f
cw_dac_1 dac_1 vss 1.5f
cw_dac_2 dac_2 vss 1.5f
cw_dac_3 dac_3 vss 1.5f
cw_dac_4 dac_4 vss 1.5f
cw_dac_fixed dac_fixed vss 1f
cw_dac_gate dac_gate vss 4f
cw_dac_mirror dac_mirror vss 1.5f
cw_dec dec vss 2f
cw_dec_b dec_b vss 2f
cw_eval eval vss 3.5f
cw_gate_a_n gate_a_n vss 2f
cw_gate_a_p gate_a_p vss 2f
cw_gate_b_n gate_b_n vss 2f
cw_gate_b_p gate_b_p vss 2f
cw_ib_qed ib_qed vss 2.5f
cw_inner_n inner_n vss 4.5f
cw_inner_p inner_p vss 3f
cw_li_n li_n vss 1f
cw_li_p li_p vss 1f
cw_lq_n lq_n vss 1f
cw_lq_p lq_p vss 1f
cw_mid_n mid_n vss 1.5f
cw_mid_p mid_p vss 1.5f
cw_ofs0 ofs0 vss 1f
cw_ofs1 ofs1 vss 1f
cw_ofs2 ofs2 vss 1f
cw_ofs3 ofs3 vss 1f
cw_ofs4 ofs4 vss 1f
cw_out_n out_n vss 3.5f
cw_out_p out_p vss 3.5f
cw_qed_en qed_en vss 1f
cw_short short vss 1f
cw_short_b short_b vss 2f
cw_sink sink vss 3f
cw_swap swap vss 3f
cw_swap_b swap_b vss 3f
cw_tail_a tail_a vss 1.5f
cw_tail_b tail_b vss 1.5f
cw_tail_pre tail_pre vss 1.5f
cw_upper_i_n upper_i_n vss 2f
cw_upper_i_p upper_i_p vss 2f
cw_upper_q_n upper_q_n vss 2f
cw_upper_q_p upper_q_p vss 2f
cw_vdd vdd vss 12f
cw_xofs0 xofs0 vss 1.5f
cw_xofs1 xofs1 vss 1.5f
cw_xofs2 xofs2 vss 1.5f
cw_xofs3 xofs3 vss 1.5f
cw_xofs4 xofs4 vss 1.5f
cw_xofs_b_0 xofs_b_0 vss 1.5f
cw_xofs_b_1 xofs_b_1 vss 1.5f
cw_xofs_b_2 xofs_b_2 vss 1.5f
cw_xofs_b_3 xofs_b_3 vss 1.5f
cw_xofs_b_4 xofs_b_4 vss 1.5f
cw_xor_n xor_n vss 5f
cw_xor_p xor_p vss 5f
cw_dac_copy dac_copy vss 1f
.ends

* vctrl window monitor
.subckt vmon vctrl clk low high narrow vdd vss

* threshold divider
* 3.5k, 0.45k, 4.05k, 0.45k, 3.5k: 0.29 and 0.71 of vdd at 100 uA, and
* 0.0375 of vdd (45 mV at 1.2 V) further in at the inner taps. The step is
* the hysteresis that temperature drift may use after lock, and the slow
* corner's drift from 125 to -40 C needs more than 30 mV of it.
xr_top vdd ref_high_wide vss rppd w=1u l=13.33u
xr_high_step ref_high_wide ref_high_narrow vss rppd w=1u l=1.6u
xr_mid ref_high_narrow ref_low_narrow vss rppd w=1u l=15.4u
xr_low_step ref_low_narrow ref_low_wide vss rppd w=1u l=1.6u
xr_bottom ref_low_wide vss vss rppd w=1u l=13.33u

* threshold select
* narrow picks the inner taps. The switches only feed the preamp gates, so
* PMOS alone passes the high reference (about 0.85 V) and NMOS alone the low.
* 1u/0.5u: drives only the two switch gates
xp_narrow_b narrow_b narrow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_narrow_b narrow_b narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: a few kohm beside the divider's 2.6k, no DC current through them
xp_high_wide ref_high narrow ref_high_wide vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_high_narrow ref_high narrow_b ref_high_narrow vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_low_wide ref_low narrow_b ref_low_wide vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_low_narrow ref_low narrow ref_low_narrow vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* high comparator, preamp
* vctrl drives the diode side of each pair, away from the node the latch
* loads, to keep clock kickback off vctrl.
* 31k tail: about 10 uA with vctrl at the threshold
xr_high_tail high_tail vss vss rppd w=0.5u l=60u
* 0.5u/0.5u: about 1.4 fF on vctrl each
xn_high_vctrl high_mirror vctrl high_tail vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_high_ref high_amp ref_high high_tail vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2u/1u: balanced output near the latch trip point (about 0.6 V), no systematic offset
xp_high_mirror high_mirror high_mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_high_amp high_amp high_mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* high comparator, latch
* Transparent while clk is high and regenerating while clk is low, so the
* decision taken at the falling edge is held up to the next rising edge.
xp_high_in high_in_p high_amp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp_high_in_clock high_b clock_b high_in_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn_high_in_clock high_b clk high_in_n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn_high_in high_in_n high_amp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp_high_inv high high_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn_high_inv high high_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp_high_keep high_keep_p high vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp_high_keep_clock high_b clk high_keep_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn_high_keep_clock high_b clock_b high_keep_n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn_high_keep high_keep_n high vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* low comparator, preamp
* 31k tail: about 6 uA with vctrl at the threshold
xr_low_tail vdd low_tail vss rppd w=0.5u l=60u
xp_low_vctrl low_mirror vctrl low_tail vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_low_ref low_amp ref_low low_tail vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.3u/3u: lifts the balanced output to the latch trip point (about 0.65 V)
xn_low_mirror low_mirror low_mirror vss vss sg13_lv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_low_amp low_amp low_mirror vss vss sg13_lv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* low comparator, latch
* The preamp output falls when vctrl is low, so low is taken from the
* clocked node, one inversion ahead of the high side. The clock devices sit at
* the rails here to keep clock feedthrough on low under 20 mV.
xp_low_in low low_amp low_in_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp_low_in_clock low_in_p clock_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn_low_in_clock low_in_n clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn_low_in low low_amp low_in_n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp_low_inv low_b low vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn_low_inv low_b low vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp_low_keep low low_b low_keep_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp_low_keep_clock low_keep_p clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn_low_keep_clock low_keep_n clock_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn_low_keep low low_b low_keep_n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* clock inverter
xp_clock clock_b clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn_clock clock_b clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* wire estimate
cw_vctrl vctrl vss 1f
cw_clk clk vss 3f
cw_low low vss 3f
cw_high high vss 2f
cw_ref_high ref_high vss 1.5f
cw_ref_low ref_low vss 1.5f
cw_ref_high_wide ref_high_wide vss 1.5f
cw_ref_high_narrow ref_high_narrow vss 1.5f
cw_ref_low_wide ref_low_wide vss 1.5f
cw_ref_low_narrow ref_low_narrow vss 1.5f
cw_narrow narrow vss 2f
cw_narrow_b narrow_b vss 2f
cw_clock_b clock_b vss 3f
cw_high_tail high_tail vss 1.5f
cw_high_mirror high_mirror vss 2f
cw_high_amp high_amp vss 2f
cw_high_b high_b vss 3f
cw_high_in_p high_in_p vss 1f
cw_high_in_n high_in_n vss 1f
cw_high_keep_p high_keep_p vss 1f
cw_high_keep_n high_keep_n vss 1f
cw_low_tail low_tail vss 1.5f
cw_low_mirror low_mirror vss 2f
cw_low_amp low_amp vss 2f
cw_low_b low_b vss 2f
cw_low_in_p low_in_p vss 1f
cw_low_in_n low_in_n vss 1f
cw_low_keep_p low_keep_p vss 1f
cw_low_keep_n low_keep_n vss 1f
.ends

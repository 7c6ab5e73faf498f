* CML divide-by-2 clocked by I, dummy clock load on Q, CMOS output
.subckt div2 i_p i_n q_p q_n d2 ib_div2 vdd vss

* bias mirror
xbias ib_div2 ib_div2 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* tails of 6 units, 0.3 mA each, long L for output resistance
xtail_master tail_master ib_div2 vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xtail_slave tail_slave ib_div2 vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xtail_dummy tail_dummy ib_div2 vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* master latch, tracks while i_p is high
* 6u clock pair: steers 0.3 mA from 300 mVppd at slow
xclock_master_p track_master i_p tail_master vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xclock_master_n hold_master i_n tail_master vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* 12u data and hold pairs: low Vgs keeps the clock pair out of triode
xdata_master_p master_n slave_n track_master vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xdata_master_n master_p slave_p track_master vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xhold_master_p master_n master_p hold_master vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xhold_master_n master_p master_n hold_master vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* 1.15k loads: 350 mV single-ended swing
xload_master_p vdd master_p vss rppd w=1u l=4.3u
xload_master_n vdd master_n vss rppd w=1u l=4.3u

* slave latch, tracks while i_n is high
xclock_slave_p track_slave i_n tail_slave vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xclock_slave_n hold_slave i_p tail_slave vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdata_slave_p slave_n master_p track_slave vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xdata_slave_n slave_p master_n track_slave vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xhold_slave_p slave_n slave_p hold_slave vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xhold_slave_n slave_p slave_n hold_slave vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload_slave_p vdd slave_p vss rppd w=1u l=4.3u
xload_slave_n vdd slave_n vss rppd w=1u l=4.3u

* dummy clock pairs on Q
* Copies of the four clock devices, so that q_p and q_n load qdiv exactly as
* i_p and i_n do. The two pairs are identical, so they share one tail of twice
* the width, and drains that switch together share one load.
xclock_dummy_a_p dummy_p q_p tail_dummy vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xclock_dummy_a_n dummy_n q_n tail_dummy vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xclock_dummy_b_p dummy_p q_p tail_dummy vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xclock_dummy_b_n dummy_n q_n tail_dummy vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* 40u: drain swing equal to the latches' track and hold nodes
xload_dummy_p vdd vdd dummy_p vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xload_dummy_n vdd vdd dummy_n vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* CML to CMOS
* pseudo-differential amplifier, PMOS mirror
* The gates are AC-coupled and biased through 30k from the mirror node and from
* the output, so both branches sit at the self-biased point of an inverter.
xcouple_p slave_p amp_gate_p cap_cmim w=6u l=6u
xcouple_n slave_n amp_gate_n cap_cmim w=6u l=6u
xbias_amp_n amp_gate_n amp_mirror vss rppd w=0.5u l=57u
xbias_amp_p amp_gate_p amp_out vss rppd w=0.5u l=57u
xamp_n amp_mirror amp_gate_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xamp_p amp_out amp_gate_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmirror_n amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmirror_p amp_out amp_mirror vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 2:3 ratio: trips at the amplifier's mean output, for 50 % duty
* 4u/6u: at ss, -40 C and 1.14 V the amplifier runs on a fifth of its typical
* current and amp_out swings only 0.6 V, so the driver's own width has to keep
* d2's edges short into div8's 9 fF.
xdrive_n d2 amp_out vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_p d2 amp_out vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* wire estimate
cw_i_p i_p vss 1f
cw_i_n i_n vss 1f
cw_q_p q_p vss 1f
cw_q_n q_n vss 1f
cw_d2 d2 vss 1f
cw_ib_div2 ib_div2 vss 2.5f
cw_vdd vdd vss 5.5f
cw_amp_gate_n amp_gate_n vss 1.5f
cw_amp_gate_p amp_gate_p vss 1.5f
cw_amp_mirror amp_mirror vss 2.5f
cw_amp_out amp_out vss 2.5f
cw_dummy_n dummy_n vss 1.5f
cw_dummy_p dummy_p vss 1.5f
cw_hold_master hold_master vss 1.5f
cw_hold_slave hold_slave vss 1.5f
cw_master_n master_n vss 2.5f
cw_master_p master_p vss 2.5f
cw_slave_n slave_n vss 3f
cw_slave_p slave_p vss 3f
cw_tail_dummy tail_dummy vss 2.5f
cw_tail_master tail_master vss 1.5f
cw_tail_slave tail_slave vss 1.5f
cw_track_master track_master vss 1.5f
cw_track_slave track_slave vss 1.5f
.ends

* CML divide-by-2 clocked by I, dummy clock load on Q, CMOS output, quarter-rate buffers
.subckt div2 i_p i_n q_p q_n d2 quarter_i_p quarter_i_n quarter_q_p quarter_q_n rate ib_div2 vb_dummy vdd vss

* bias mirror
* 20u diode, 3 uA/um at typical: every tail on it then stays 50 mV above
* Vdsat at ss, 1.14 V and 125 C with bcs resistors, where the latch tails
* sit near 0.24 V
xbias ib_div2 ib_div2 vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* tails of 6 units, 0.3 mA each, long L for output resistance
xtail_master tail_master ib_div2 vss vss sg13_lv_nmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u
xtail_slave tail_slave ib_div2 vss vss sg13_lv_nmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u
* The dummy's gate comes from the bias block, which turns it off at quarter rate.
xtail_dummy tail_dummy vb_dummy vss vss sg13_lv_nmos w=240u l=0.5u ng=48 as=47.1p ad=45.6p ps=268.84u pd=258.24u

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
* The stage's current comes from ib_div2, since a self-biased inverter
* amplifier starves at ss, -40 C and 1.14 V, where Vtn + Vtp is about vdd.
* The pair is DC-coupled, so it gets the slave's common mode near vdd - 0.2 V
* as gate drive, and the mirrors give the output a rail-to-rail swing that the
* pair's own drains, a Vgs below the slave, could not reach.
* 64u/0.5u: three copies of ib_div2 at the tail's lower Vds, 180 uA at typical
xtail_convert convert_tail ib_div2 vss vss sg13_lv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
* 6u: fully steers from the slave's 0.5 Vppd at ss, -40 C and 8.8 GHz
xpair_p load_p slave_p convert_tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpair_n load_n slave_n convert_tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* 6u PMOS diodes: at ss, -40 C they sit near 0.47 V at the crossing, 0.17 V
* above the tail, so the pair still steers there
xload_p load_p load_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xload_n load_n load_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* unit copies: pair_p's current pulls amp_out up, pair_n's pulls it down
xcopy_up amp_out load_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xcopy_down sink load_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xsink_diode sink sink vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink amp_out sink vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* CMOS driver of d2
* 1u/2.5u: a light load on amp_out, tripping near the middle of its swing
xpre_n pre amp_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_p pre amp_out vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 20k around the first inverter centres amp_out on its trip point. Much
* less loads amp_out, and at ss, -40 C d2's edges slow down.
xfeedback amp_out pre vss rppd w=0.5u l=38.5u
* 2u/3.5u: d2 edges under 70 ps into div8's 9 fF at slow
xdrive_n d2 pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_p d2 pre vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* quarter-rate buffers
* Each latch drives only a small pair, so the quarter pre-drivers' 37 fF stay
* off the 1.15k latch nodes, which would stop the chain below 8.8 GHz at
* ss, -40 C and 1.14 V. The buffers are equal on master and slave.
* rate_b and a switch on the tail gate turn both off at half rate, as in
* qdiv's bank select: the pull-down holds the cut gate at vss.
xrate_n rate_b rate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrate_p rate_b rate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_n buffer_gate rate ib_div2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_p buffer_gate rate_b ib_div2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_off buffer_gate rate_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 80u/0.5u: four times the diode, 0.24 mA at typical, the clock pair's density
xbuffer_tail_master buffer_tail_master buffer_gate vss vss sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xbuffer_tail_slave buffer_tail_slave buffer_gate vss vss sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* 4u pairs: about 8 fF on each latch node
xbuffer_master_p quarter_i_n master_p buffer_tail_master vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_master_n quarter_i_p master_n buffer_tail_master vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_slave_p quarter_q_n slave_p buffer_tail_slave vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_slave_n quarter_q_p slave_n buffer_tail_slave vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 1.6k loads: about 0.36 V a side at typical into the quarter pre-driver's 16u pair
xbuffer_load_i_p vdd quarter_i_p vss rppd w=1u l=6u
xbuffer_load_i_n vdd quarter_i_n vss rppd w=1u l=6u
xbuffer_load_q_p vdd quarter_q_p vss rppd w=1u l=6u
xbuffer_load_q_n vdd quarter_q_n vss rppd w=1u l=6u

* CML to CMOS dummy on the master
* A copy of the stage's input pair, tail and diode loads, so that master and
* slave carry the same load. Gate-only PMOS copies stand in for the mirror
* copies on the diode nodes.
xdummy_convert_tail dummy_convert_tail ib_div2 vss vss sg13_lv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xdummy_pair_p dummy_load_p master_p dummy_convert_tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdummy_pair_n dummy_load_n master_n dummy_convert_tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdummy_load_p dummy_load_p dummy_load_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdummy_load_n dummy_load_n dummy_load_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdummy_copy_p vdd dummy_load_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdummy_copy_n vdd dummy_load_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* wire estimate
cw_i_p i_p vss 1f
cw_i_n i_n vss 1f
cw_q_p q_p vss 1f
cw_q_n q_n vss 1f
cw_d2 d2 vss 1f
cw_ib_div2 ib_div2 vss 2.5f
cw_vdd vdd vss 5.5f
cw_convert_tail convert_tail vss 1.5f
cw_load_p load_p vss 2f
cw_load_n load_n vss 2f
cw_sink sink vss 1.5f
cw_amp_out amp_out vss 2.5f
cw_pre pre vss 1.5f
cw_dummy_n dummy_n vss 1.5f
cw_dummy_p dummy_p vss 1.5f
cw_hold_master hold_master vss 1.5f
cw_hold_slave hold_slave vss 1.5f
cw_master_n master_n vss 3f
cw_master_p master_p vss 3f
cw_slave_n slave_n vss 3f
cw_slave_p slave_p vss 3f
cw_tail_dummy tail_dummy vss 2.5f
cw_vb_dummy vb_dummy vss 1f
cw_tail_master tail_master vss 1.5f
cw_tail_slave tail_slave vss 1.5f
cw_track_master track_master vss 1.5f
cw_track_slave track_slave vss 1.5f
cw_rate rate vss 1f
cw_rate_b rate_b vss 1f
cw_buffer_gate buffer_gate vss 1.5f
cw_buffer_tail_master buffer_tail_master vss 1.5f
cw_buffer_tail_slave buffer_tail_slave vss 1.5f
cw_quarter_i_p quarter_i_p vss 1.5f
cw_quarter_i_n quarter_i_n vss 1.5f
cw_quarter_q_p quarter_q_p vss 1.5f
cw_quarter_q_n quarter_q_n vss 1.5f
cw_dummy_convert_tail dummy_convert_tail vss 1.5f
cw_dummy_load_p dummy_load_p vss 2f
cw_dummy_load_n dummy_load_n vss 2f
.ends

* NMOS cross-coupled LC oscillator, band bank and varactor
.subckt vco vctrl tank_p tank_n band3 band2 band1 band0 vb_var1 vb_var2 vb_var3 ib_vco vdd vss

* tail mirror
* 2u/0.5u: 50 uA reference, long for matching
xdiode ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 10k into 0.6 pF and the tail gate, corner near 10 MHz
xrfilter ib_vco tail_gate vss rppd w=0.5u l=20u
xcfilter tail_gate vss cap_cmim w=20u l=20u
* ratio 64, which settles near 3.95 mA once oscillating
xtail common tail_gate vss vss sg13_lv_nmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* cross-coupled pair
* 32u: tail stays in saturation and band 15 still starts at slow
xpair_p tank_p tank_n common vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xpair_n tank_n tank_p common vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* fixed tank capacitance
* 12.33u square: band 0 tops out near 8.45 GHz
xcfixed tank_p tank_n cap_cmim w=12.33u l=12.33u

* band bank drivers
* A bit that is off pulls its switch nodes to vdd through the bank resistors,
* which keeps the off switch reverse biased at full tank swing.
xinvert_n3 off3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p3 off3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n2 off2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p2 off2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n1 off1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p1 off1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n0 off0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p0 off0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band bank, bit 3
* 9.95u squares: eight steps, series switch wide for Q
xcbank_p3 tank_p bank_p3 cap_cmim w=9.95u l=9.95u
xcbank_n3 tank_n bank_n3 cap_cmim w=9.95u l=9.95u
xswitch3 bank_p3 band3 bank_n3 vss sg13_lv_nmos w=56u l=0.13u ng=17 as=11.1341p ad=11.1341p ps=66.0541u pd=66.0541u
xrbank_p3 bank_p3 off3 vss rppd w=0.5u l=40u
xrbank_n3 bank_n3 off3 vss rppd w=0.5u l=40u

* band bank, bit 2
xcbank_p2 tank_p bank_p2 cap_cmim w=7.07u l=7.07u
xcbank_n2 tank_n bank_n2 cap_cmim w=7.07u l=7.07u
xswitch2 bank_p2 band2 bank_n2 vss sg13_lv_nmos w=28u l=0.13u ng=9 as=5.7867p ad=5.7867p ps=34.8311u pd=34.8311u
xrbank_p2 bank_p2 off2 vss rppd w=0.5u l=40u
xrbank_n2 bank_n2 off2 vss rppd w=0.5u l=40u

* band bank, bit 1
xcbank_p1 tank_p bank_p1 cap_cmim w=5.09u l=5.09u
xcbank_n1 tank_n bank_n1 cap_cmim w=5.09u l=5.09u
xswitch1 bank_p1 band1 bank_n1 vss sg13_lv_nmos w=14u l=0.13u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
xrbank_p1 bank_p1 off1 vss rppd w=0.5u l=40u
xrbank_n1 bank_n1 off1 vss rppd w=0.5u l=40u

* band bank, bit 0
* 3.69u squares: about 7.6 fF differential step, sized up for the wire load
xcbank_p0 tank_p bank_p0 cap_cmim w=3.69u l=3.69u
xcbank_n0 tank_n bank_n0 cap_cmim w=3.69u l=3.69u
xswitch0 bank_p0 band0 bank_n0 vss sg13_lv_nmos w=7u l=0.13u ng=3 as=1.68p ad=1.68p ps=10.7733u pd=10.7733u
xrbank_p0 bank_p0 off0 vss rppd w=0.5u l=40u
xrbank_n0 bank_n0 off0 vss rppd w=0.5u l=40u

* varactor
* Each slice is a pair of inversion-mode NMOS with gates AC-coupled to the
* tank and channels at tune. The slice biases are staggered and the outer
* slices are larger, because the top bias cannot exceed vdd and Kvco would
* otherwise fall off on both sides of vsearch. Together they tune about 1.7
* band steps at slow, where lock over temperature needs 1.6.

* varactor filter
* The channels put a ripple at twice the oscillator frequency on tune, so
* they reach vctrl through an RC that keeps it off the pump and vmon.
* 2 kOhm, 7.4 squares of rppd: pole above 250 MHz at slow with the channels
xrtune vctrl tune vss rppd w=1u l=7.4u
* 7u square, 75 fF: shunts the ripple, small beside C2
xctune tune vss cap_cmim w=7u l=7u

* varactor slice 1
* 8.76u square, about twice the slice at full inversion
xccouple_p1 tank_p gate_p1 cap_cmim w=8.76u l=8.76u
* 21k, settles the gate bias in about 3 ns
xrgate_p1 gate_p1 vb_var1 vss rppd w=0.5u l=40u
* 5.28u, 3.48u and 6.72u set the slices' shares of the range
xvaractor_p1 tune gate_p1 tune vss sg13_lv_nmos w=5.28u l=0.5u rfmode=1 as=1.7952p ad=1.7952p ps=11.24u pd=11.24u
xccouple_n1 tank_n gate_n1 cap_cmim w=8.76u l=8.76u
xrgate_n1 gate_n1 vb_var1 vss rppd w=0.5u l=40u
xvaractor_n1 tune gate_n1 tune vss sg13_lv_nmos w=5.28u l=0.5u rfmode=1 as=1.7952p ad=1.7952p ps=11.24u pd=11.24u

* varactor slice 2
xccouple_p2 tank_p gate_p2 cap_cmim w=8.76u l=8.76u
xrgate_p2 gate_p2 vb_var2 vss rppd w=0.5u l=40u
xvaractor_p2 tune gate_p2 tune vss sg13_lv_nmos w=3.48u l=0.5u rfmode=1 as=1.1832p ad=1.1832p ps=7.64u pd=7.64u
xccouple_n2 tank_n gate_n2 cap_cmim w=8.76u l=8.76u
xrgate_n2 gate_n2 vb_var2 vss rppd w=0.5u l=40u
xvaractor_n2 tune gate_n2 tune vss sg13_lv_nmos w=3.48u l=0.5u rfmode=1 as=1.1832p ad=1.1832p ps=7.64u pd=7.64u

* varactor slice 3
xccouple_p3 tank_p gate_p3 cap_cmim w=8.76u l=8.76u
xrgate_p3 gate_p3 vb_var3 vss rppd w=0.5u l=40u
xvaractor_p3 tune gate_p3 tune vss sg13_lv_nmos w=6.72u l=0.5u rfmode=1 as=2.2848p ad=2.2848p ps=14.12u pd=14.12u
xccouple_n3 tank_n gate_n3 cap_cmim w=8.76u l=8.76u
xrgate_n3 gate_n3 vb_var3 vss rppd w=0.5u l=40u
xvaractor_n3 tune gate_n3 tune vss sg13_lv_nmos w=6.72u l=0.5u rfmode=1 as=2.2848p ad=2.2848p ps=14.12u pd=14.12u

* estimated wiring
cw_band0 band0 vss 1.5f
cw_band1 band1 vss 1.5f
cw_band2 band2 vss 1.5f
cw_band3 band3 vss 1.5f
cw_bank_n0 bank_n0 vss 1.5f
cw_bank_n1 bank_n1 vss 1.5f
cw_bank_n2 bank_n2 vss 1.5f
cw_bank_n3 bank_n3 vss 1.5f
cw_bank_p0 bank_p0 vss 1.5f
cw_bank_p1 bank_p1 vss 1.5f
cw_bank_p2 bank_p2 vss 1.5f
cw_bank_p3 bank_p3 vss 1.5f
cw_common common vss 1.5f
cw_gate_n1 gate_n1 vss 1.5f
cw_gate_n2 gate_n2 vss 1.5f
cw_gate_n3 gate_n3 vss 1.5f
cw_gate_p1 gate_p1 vss 1.5f
cw_gate_p2 gate_p2 vss 1.5f
cw_gate_p3 gate_p3 vss 1.5f
cw_ib_vco ib_vco vss 1.5f
cw_off0 off0 vss 2f
cw_off1 off1 vss 2f
cw_off2 off2 vss 2f
cw_off3 off3 vss 2f
cw_tail_gate tail_gate vss 1.5f
cw_tank_n tank_n vss 5f
cw_tank_p tank_p vss 5f
cw_tune tune vss 7f
cw_vb_var1 vb_var1 vss 1f
cw_vb_var2 vb_var2 vss 1f
cw_vb_var3 vb_var3 vss 1f
cw_vctrl vctrl vss 1f
cw_vdd vdd vss 2f
.ends

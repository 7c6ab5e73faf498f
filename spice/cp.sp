* charge pump, 200 uA up and down, buffered dump node
.subckt cp up dn vctrl hold vsearch ib_cp vdd vss

* bias mirrors
* 16u/0.5u diode and feed: 50 uA, in weak inversion for a low sink vdsat
xnbias ib_cp ib_cp vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnfeed bp ib_cp vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpbias bp bp vdd vdd sg13_lv_pmos w=35u l=0.5u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u

* pump current sources
* 18 and 23 fingers: set for equal up and down current at vctrl = 0.6 V
xnsink xn ib_cp vss vss sg13_lv_nmos w=72u l=0.5u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
* The lv NMOS has a poor output resistance even at long L, so the sink gets
* a cascode, which holds xn near 0.2 V and leaves vctrl room down to 0.3 V.
xncas yn vb_cas xn vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xpsource xp bp vdd vdd sg13_lv_pmos w=115u l=0.5u ng=23 as=22.6p ad=22.6p ps=129.04u pd=129.04u

* sink cascode bias
* A gate taken from bp (vdd less a PMOS vsg) left xn at 48 mV at ss, -40 C
* and 1.14 V. Instead a replica of sink and cascode carries a share of the
* up current, and its diode sets the cascode gate. The sink's drain then
* settles where its current density equals the replica's, which keeps the
* down current tracking the up current. The sink still changes about 9 %
* per 100 mV of drain voltage, so xn moves over corners (0.18 to 0.30 V).
* Eight source fingers (about 70 uA). With two, the replica's own mismatch
* doubled the spread of the down current.
xpreplica vb_cas bp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 2.2u fingers: a little denser than the cascode's, for slightly more down current at typ and slow
xncasreplica vb_cas vb_cas xr vss sg13_lv_nmos w=17.6u l=0.13u ng=8 as=4.004p ad=3.344p ps=25.64u pd=20.64u
* 3.27u fingers against the sink's 4u: near the sink's density, set for the net charge at zero phase error
xnsinkreplica xr ib_cp vss vss sg13_lv_nmos w=26.16u l=0.5u ng=8 as=5.9514p ad=4.9704p ps=36.34u pd=29.2u
* An up pulse kicks bp through xpsource's drain capacitance. The 0.5 pF to
* bp makes the cascode's gate follow that kick, as it did when it sat on
* bp, so the net charge at zero phase error stays where xnupb trims it.
xcvb_cas vb_cas bp cap_cmim w=18u l=18u

* input complements
* The weak 0.975u pull-down delays the up switch turn-on, which trims the
* net charge at zero phase error. It was set with the pfd driving the pump
* and vctrl on the loop filter, since the trim depends on the edge rate at
* up and on the vctrl ripple.
xnupb upb up vss vss sg13_lv_nmos w=0.975u l=0.13u ng=1 as=0.3315p ad=0.3315p ps=2.63u pd=2.63u
xpupb upb up vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xndnb dnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdnb dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnholdb holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpholdb holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up steering
* 24u each: 50 mV across the pair at vctrl = 0.9 V. The dump switch is half
* as wide, so xp sits at the same voltage in either state.
xpup mp upb xp vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* The hold devices open the output path. In hold a pump pulse leaves its
* current parked on mp or mn for the pulse's length instead of steering it
* to the dump node; between pulses both currents run into the dump node.
xpuphold vctrl hold mp vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xpupdump dump up xp vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* down steering
xndn mn dn yn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xndnhold vctrl holdb mn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xndndump dump dnb yn vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* dump buffer, n input half
* Two complementary halves share the output, because neither pair alone
* covers vctrl from 0.3 to 0.9 V. The tails of about 125 uA each let the
* buffer source or sink the full 200 uA near mid-rail.
xntail tn ib_cp vss vss sg13_lv_nmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xnin ap vctrl tn vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnfb dump dump tn vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xpload ap ap vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xploadout dump ap vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* dump buffer, p input half
* pair n-well tied to the tail node to lower |vt| and raise the input range
xptail tp bp vdd vdd sg13_lv_pmos w=85u l=0.5u ng=17 as=16.9p ad=16.9p ps=96.76u pd=96.76u
xpin an vctrl tp tp sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpfb dump dump tp tp sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnload an an vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnloadout dump an vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 0.5 pF: 10 fC of unmatched pulse charge moves dump by 20 mV
xcdump dump vss cap_cmim w=18u l=18u

* preset switch
* 4u each: about 1.5 kohm at mid-rail, small against the 14k zero resistor
xnsearch vctrl hold vsearch vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpsearch vctrl holdb vsearch vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* wire load estimate
cw_up up vss 1.5f
cw_dn dn vss 1.5f
cw_vctrl vctrl vss 3f
cw_hold hold vss 2f
cw_vsearch vsearch vss 1f
cw_ib_cp ib_cp vss 2.5f
cw_upb upb vss 1.5f
cw_dnb dnb vss 1.5f
cw_holdb holdb vss 2f
cw_bp bp vss 3f
cw_xp xp vss 1.5f
cw_xn xn vss 1f
cw_vb_cas vb_cas vss 2f
cw_xr xr vss 1f
cw_yn yn vss 1.5f
cw_mp mp vss 1f
cw_mn mn vss 1f
cw_dump dump vss 4.5f
cw_tn tn vss 1.5f
cw_tp tp vss 1.5f
cw_ap ap vss 2f
cw_an an vss 2f
.ends

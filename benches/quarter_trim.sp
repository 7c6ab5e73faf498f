* I-to-Q skew against the quarter-rate trim code, at the lane load far ends
.include benches/lane_load.sp
.param fghz=7.84 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* tank-like drive, 0.4 V peak a side around vdd
vdrive_p drive_p vdd sin(0 0.4 {fghz*1e9} 0 0 0)
vdrive_n drive_n vdd sin(0 0.4 {fghz*1e9} 0 0 180)
rdrive_p drive_p tank_p 50
rdrive_n drive_n tank_n 50

* reference current, 50 uA from a 10 MOhm source
iiref vdd iref 50u
riref vdd iref 10meg
vpd pd 0 0

* quarter rate, half-rate trim at 0
vrate rate 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* quarter-rate trim code
vqtrim5 qtrim5 0 {b5*vdd}
vqtrim4 qtrim4 0 {b4*vdd}
vqtrim3 qtrim3 0 {b3*vdd}
vqtrim2 qtrim2 0 {b2*vdd}
vqtrim1 qtrim1 0 {b1*vdd}
vqtrim0 qtrim0 0 {b0*vdd}

* dividers, pre-drivers and buffers
xqdiv tank_p tank_n div_i_p div_i_n div_q_p div_q_n trim5 trim4 trim3 trim2 trim1 trim0 ib_qdiv vb_pre_i vb_pre_q vdd vss qdiv
xdiv2 div_i_p div_i_n div_q_p div_q_n d2 quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n rate ib_div2 vb_dummy vdd vss div2
xdiv8 d2 fb vdd vss div8
xqpre quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n quarter_i_p quarter_i_n quarter_q_p quarter_q_n qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 rate ib_div2 vdd vss qpre
xobuf_i div_i_p div_i_n quarter_i_p quarter_i_n i_p i_n rate ib_obuf_i vdd vss obuf
xobuf_q div_q_p div_q_n quarter_q_p quarter_q_n q_p q_n rate ib_obuf_q vdd vss obuf

* lane loads
xlane_i_p i_p far_i_p vss lane_load
xlane_i_n i_n far_i_n vss lane_load
xlane_q_p q_p far_q_p vss lane_load
xlane_q_n q_n far_q_n vss lane_load

* wires of the top level
cw_tank_p tank_p vss 4.5f
cw_tank_n tank_n vss 4.5f
cw_div_i_p div_i_p vss 7.5f
cw_div_i_n div_i_n vss 7.5f
cw_div_q_p div_q_p vss 7.5f
cw_div_q_n div_q_n vss 7.5f
cw_quarter_buf_i_p quarter_buf_i_p vss 4.5f
cw_quarter_buf_i_n quarter_buf_i_n vss 4.5f
cw_quarter_buf_q_p quarter_buf_q_p vss 4.5f
cw_quarter_buf_q_n quarter_buf_q_n vss 4.5f
cw_quarter_i_p quarter_i_p vss 7.5f
cw_quarter_i_n quarter_i_n vss 7.5f
cw_quarter_q_p quarter_q_p vss 7.5f
cw_quarter_q_n quarter_q_n vss 7.5f
cw_i_p i_p vss 4.5f
cw_i_n i_n vss 4.5f
cw_q_p q_p vss 4.5f
cw_q_n q_n vss 4.5f
cw_d2 d2 vss 3f
cw_fb fb vss 22.5f

* bias lines as in the top: 100 um of wire each, and the mirror diodes of the
* pump, the oscillator tail and the detector on the lines that no block here takes
cw_ib_cp ib_cp vss 15f
cw_ib_vco ib_vco vss 15f
cw_ib_qdiv ib_qdiv vss 15f
cw_ib_div2 ib_div2 vss 15f
cw_ib_qed ib_qed vss 15f
cw_ib_obuf_i ib_obuf_i vss 15f
cw_ib_obuf_q ib_obuf_q vss 15f
cw_vsearch vsearch vss 15f
cw_vb_var1 vb_var1 vss 15f
cw_vb_var2 vb_var2 vss 15f
cw_vb_var3 vb_var3 vss 15f
xload_cp ib_cp ib_cp vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xload_vco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_qed ib_qed ib_qed vss vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bias block last, so that the other blocks keep their mismatch draws
xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias

* Both CML dividers are symmetric, so a balanced start would never toggle.
.ic v(xqdiv.latch_i_p)=1.0 v(xqdiv.latch_i_n)=0.8 v(xqdiv.latch_q_p)=1.0 v(xqdiv.latch_q_n)=0.8
+ v(xdiv2.master_p)=1.0 v(xdiv2.master_n)=0.8
* qpre's outputs start balanced, so that obuf's input coupling holds no
* difference that its 3.5 ns corner would still be letting go of
+ v(quarter_i_p)={vdd-0.29} v(quarter_i_n)={vdd-0.29} v(quarter_q_p)={vdd-0.29} v(quarter_q_n)={vdd-0.29}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save far_i_p far_i_n far_q_p far_q_n

* A positive code loads Q (qtrim5 high) and so delays it, as in qdiv_trim.
* Each run is 25 input cycles at 25 steps a cycle, 100 a 1.96 GHz output
* cycle. The post script measures over output cycles 4 and 5. At typical
* that is within 0.01 degree, at codes 0 and +31, of a run at four times the
* step measured over cycles 12 to 19.
foreach code -31 -16 -8 -4 -1 0 1 4 8 16 31
  let magnitude = abs($code)
  let bit5 = $code gt 0
  let bit4 = floor(magnitude/16)
  let bit3 = floor(magnitude/8) - 2*bit4
  let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit0 = magnitude - 2*floor(magnitude/2)
  alterparam b5 = $&bit5
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  let tin = 1e-9/7.84
  let tstep = tin/25
  let tstop = 25*tin
  tran $&tstep $&tstop 0 $&tstep
  let far_i = v(far_i_p) - v(far_i_n)
  let far_q = v(far_q_p) - v(far_q_n)
  wrdata quarter_trim_{$code}.txt far_i far_q
  echo "code $code ran"
  destroy all
end
.endc
.end

* dawnquad analog top with estimated wiring
* Wires between blocks carry 0.15 fF per um of the route estimated from the
* floor plan (length in each name's comment). They stand in for extraction.
.subckt dawnquad ref iref i_p i_n q_p q_n clk fb dec low high
+ band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ hold chop swap short ofs4 ofs3 ofs2 ofs1 ofs0 xofs4 xofs3 xofs2 xofs1 xofs0 qed_en pd narrow rate vdd vss

* reference and detector
xref_in ref ref_buf clk vdd vss ref_in
xpfd ref_buf fb up dn vdd vss pfd
xcp up dn vctrl hold vsearch ib_cp vdd vss cp
xlpf vctrl vss lpf
xvmon vctrl clk low high narrow vdd vss vmon

* oscillator
xvco vctrl tank_p tank_n band3 band2 band1 band0 vb_var1 vb_var2 vb_var3 ib_vco vdd vss vco
xcoil tank_p tank_n vdd vss coil

* dividers
xqdiv tank_p tank_n div_i_p div_i_n div_q_p div_q_n trim5 trim4 trim3 trim2 trim1 trim0 ib_qdiv vb_pre_i vb_pre_q vdd vss qdiv
xdiv2 div_i_p div_i_n div_q_p div_q_n d2 quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n rate ib_div2 vb_dummy vdd vss div2
xqpre quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n quarter_i_p quarter_i_n quarter_q_p quarter_q_n qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 rate ib_div2 vdd vss qpre
xdiv8 d2 fb vdd vss div8

* outputs and quadrature detector
xobuf_i div_i_p div_i_n quarter_i_p quarter_i_n i_p i_n rate ib_obuf_i vdd vss obuf
xobuf_q div_q_p div_q_n quarter_q_p quarter_q_n q_p q_n rate ib_obuf_q vdd vss obuf
xqed i_p i_n q_p q_n clk dec chop swap short ofs4 ofs3 ofs2 ofs1 ofs0 xofs4 xofs3 xofs2 xofs1 xofs0 qed_en ib_qed vdd vss qed

* bias
xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias

* tank, 30 um
cw_tank_p tank_p vss 4.5f
cw_tank_n tank_n vss 4.5f
* qdiv to buffers and div2, 50 um
cw_div_i_p div_i_p vss 7.5f
cw_div_i_n div_i_n vss 7.5f
cw_div_q_p div_q_p vss 7.5f
cw_div_q_n div_q_n vss 7.5f
* buffers to pins and qed, 30 um
cw_i_p i_p vss 4.5f
cw_i_n i_n vss 4.5f
cw_q_p q_p vss 4.5f
cw_q_n q_n vss 4.5f
* div2 to div8, 20 um
cw_d2 d2 vss 3f
* div2 to qpre, 30 um
cw_quarter_buf_i_p quarter_buf_i_p vss 4.5f
cw_quarter_buf_i_n quarter_buf_i_n vss 4.5f
cw_quarter_buf_q_p quarter_buf_q_p vss 4.5f
cw_quarter_buf_q_n quarter_buf_q_n vss 4.5f
* qpre to buffers, 50 um
cw_quarter_i_p quarter_i_p vss 7.5f
cw_quarter_i_n quarter_i_n vss 7.5f
cw_quarter_q_p quarter_q_p vss 7.5f
cw_quarter_q_n quarter_q_n vss 7.5f
* fb to pfd and controller, 150 um
cw_fb fb vss 22.5f
* reference, 50 um to pfd, 200 um of clk
cw_ref ref vss 3f
cw_ref_buf ref_buf vss 7.5f
cw_clk clk vss 30f
* pump and control, 10 um of up and dn, 100 um of vctrl
cw_up up vss 1.5f
cw_dn dn vss 1.5f
cw_vctrl vctrl vss 15f
* bias lines, 100 um each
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
cw_vb_pre_i vb_pre_i vss 15f
cw_vb_pre_q vb_pre_q vss 15f
cw_vb_dummy vb_dummy vss 15f
.ends

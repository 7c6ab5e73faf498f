* highest input that the drawn qdiv divides by 2, I bank full, with its loads
.include spice/div2.sp
.include spice/qpre.sp
.include spice/obuf.sp
.include benches/lane_load.sp
.param fghz=7.8
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* tank-like drive, 0.4 V peak a side around vdd
vdrive_p drive_p vdd sin(0 0.4 {fghz*1e9} 0 0 0)
vdrive_n drive_n vdd sin(0 0.4 {fghz*1e9} 0 0 180)
rdrive_p drive_p tank_p 50
rdrive_n drive_n tank_n 50

* bias
iqdiv vdd ib_qdiv 50u
idiv2 vdd ib_div2 50u
iobuf_i vdd ib_obuf_i 50u
iobuf_q vdd ib_obuf_q 50u

* trim 31: the I bank full, the heavier case because I also clocks div2
vtrim5 trim5 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* half rate, quarter trim at 0
vrate rate 0 0
vqtrim5 qtrim5 0 0
vqtrim4 qtrim4 0 0
vqtrim3 qtrim3 0 0
vqtrim2 qtrim2 0 0
vqtrim1 qtrim1 0 0
vqtrim0 qtrim0 0 0

* qdiv and what it drives at the top level
* The tail gates that the bias block passes at half rate sit on their diodes.
xqdiv tank_p tank_n div_i_p div_i_n div_q_p div_q_n trim5 trim4 trim3 trim2 trim1 trim0 ib_qdiv ib_qdiv ib_qdiv vdd vss qdiv
xdiv2 div_i_p div_i_n div_q_p div_q_n d2 quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n rate ib_div2 ib_div2 vdd vss div2
xqpre quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n quarter_i_p quarter_i_n quarter_q_p quarter_q_n qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 rate ib_div2 vdd vss qpre
xobuf_i div_i_p div_i_n quarter_i_p quarter_i_n i_p i_n rate ib_obuf_i vdd vss obuf
xobuf_q div_q_p div_q_n quarter_q_p quarter_q_n q_p q_n rate ib_obuf_q vdd vss obuf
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
cw_i_p i_p vss 4.5f
cw_i_n i_n vss 4.5f
cw_q_p q_p vss 4.5f
cw_q_n q_n vss 4.5f
cw_d2 d2 vss 3f
cw_ib_qdiv ib_qdiv vss 15f

* Both CML dividers are symmetric, so a balanced start would never toggle.
.ic v(xqdiv.latch_i_p)=1.0 v(xqdiv.latch_i_n)=0.8 v(xqdiv.latch_q_p)=1.0 v(xqdiv.latch_q_n)=0.8
+ v(xdiv2.master_p)=1.0 v(xdiv2.master_n)=0.8

.control
set num_threads=1
save div_i_p div_i_n div_q_p div_q_n

* A point passes when I and Q each repeat after exactly two input cycles over
* the last 16, cross zero on the way up exactly 8 times in them, and swing at
* least 200 mVppd. Start-up gets 28 cycles. The walk goes up from 7.8 GHz and
* stops at its first failing point; the figure is the last one that passed,
* and 0 when none did.
set fmax = 0
foreach f 7.8 8.8 9.6 10.4 11.2
  alterparam fghz = $f
  reset
  let tin = 1e-9/$f
  let tstep = tin/50
  let tstop = 46*tin
  tran $&tstep $&tstop 0 $&tstep
  linearize div_i_p div_i_n div_q_p div_q_n
  let n = length(div_i_p)
  let start = n - 1 - 900
  let fails = 0

  let wave = v(div_i_p) - v(div_i_n)
  let high = wave gt 0
  let mismatch = mean(abs(high[start, start+799] - high[start+100, start+899]))
  let rises = mean((high[start+1, start+800] - high[start, start+799]) gt 0.5)*800
  let swing = vecmax(wave[start, start+899]) - vecmin(wave[start, start+899])
  let fails = fails + (mismatch gt 0.01) + (rises lt 7.5) + (rises gt 8.5) + (swing lt 0.2)
  echo "point $f GHz I: mismatch $&mismatch, rises $&rises, swing $&swing V"

  let wave = v(div_q_p) - v(div_q_n)
  let high = wave gt 0
  let mismatch = mean(abs(high[start, start+799] - high[start+100, start+899]))
  let rises = mean((high[start+1, start+800] - high[start, start+799]) gt 0.5)*800
  let swing = vecmax(wave[start, start+899]) - vecmin(wave[start, start+899])
  let fails = fails + (mismatch gt 0.01) + (rises lt 7.5) + (rises gt 8.5) + (swing lt 0.2)
  echo "point $f GHz Q: mismatch $&mismatch, rises $&rises, swing $&swing V"

  set failed = $&fails
  destroy all
  if $failed gt 0
    echo "point $f GHz fails"
    break
  end
  echo "point $f GHz divides by 2"
  set fmax = $f
end

echo "f_max_ghz = $fmax"
.endc
.end

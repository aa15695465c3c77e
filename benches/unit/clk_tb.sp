Kamrail clock path unit testbench: dcc_adjust into clkbuf, 64-code sweep
.include header_tt.spice
* For the other corners, include header_slow.spice or header_fast.spice instead.
.include ../../circuits/dcc_adjust.sp
.include ../../circuits/clkbuf.sp
.include ../../circuits/mux21.sp
.include ../../circuits/duty_sense.sp
.include ../../circuits/clkdiv.sp

.param per=2.5n edge=100p de=0 sweep=1
* The clock runs from 0 and the sweep starts at t0, once the DAC loop in dcc_adjust has settled from the operating point.
.param t0=120n hold={3*per}

* SUPPLIES AND BIAS
vdd_dcc vdd_dcc 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_load vdd_load 0 {vdd}
ibias_clk vdd_bias vbn 50u
Xbias_clk vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
ibias_data vdd_bias vbn_data 50u
Xbias_data vbn_data vbn_data 0 0 sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* BENCH CLOCK
* A linear 100 ps ramp gives the 60 ps 20-80% edge.
vclk_p src_p 0 pulse(0.8 1.2 0 {edge} {edge} {(0.5+de)*per-edge} {per})
vclk_n src_n 0 pulse(1.2 0.8 0 {edge} {edge} {(0.5+de)*per-edge} {per})
rsrc_p src_p inp 50
rsrc_n src_n inn 50

* CODE SWEEP
* With sweep=0 the code stays at 32.
* Bit k is a square wave of period 2^(k+1) holds, so the code counts up once a hold.
* The edges fall 0.4 periods after a clock edge, away from the measured crossings.
vcode0 code0 0 pulse(0 {sweep*vdd} {t0-0.6*per+1*hold} {edge} {edge} {1*hold-edge} {2*hold})
vcode1 code1 0 pulse(0 {sweep*vdd} {t0-0.6*per+2*hold} {edge} {edge} {2*hold-edge} {4*hold})
vcode2 code2 0 pulse(0 {sweep*vdd} {t0-0.6*per+4*hold} {edge} {edge} {4*hold-edge} {8*hold})
vcode3 code3 0 pulse(0 {sweep*vdd} {t0-0.6*per+8*hold} {edge} {edge} {8*hold-edge} {16*hold})
vcode4 code4 0 pulse(0 {sweep*vdd} {t0-0.6*per+16*hold} {edge} {edge} {16*hold-edge} {32*hold})
vcode5 code5 0 pulse({(1-sweep)*vdd} {vdd} {t0-0.6*per+32*hold} {edge} {edge} {32*hold-edge} {64*hold})

* CLOCK PATH
Xdcc inp inn mid_p mid_n code0 code1 code2 code3 code4 code5 vbn vdd_dcc 0 dcc_adjust
Xbuf mid_p mid_n clk_p clk_n vbn vdd_buf 0 clkbuf

* LOADS
* Both muxes carry a static 1010 pattern, so their outputs switch on every clock edge.
* Their outputs keep only their own wire load.
vdata_high data_high 0 {vdd}
vdata_low data_low 0 0
Xmux_main data_high data_low data_low data_high clk_p clk_n main_p main_n vbn_data vdd_load 0 mux21
Xmux_post data_high data_low data_low data_high clk_p clk_n post_p post_n vbn_data vdd_load 0 mux21

* The sensor filters start at the clock's mid level to avoid a slow initial drift on the clock lines.
vchop chop 0 0
vhalf half 0 0
Xsense clk_p clk_n chop half avg_p avg_n vdd_load 0 duty_sense
.ic v(avg_p)={vdd-0.33} v(avg_n)={vdd-0.33} v(xsense.midp)={vdd-0.33} v(xsense.midn)={vdd-0.33}

vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Xdiv clk_p clk_n rst clk400c clk200 clk100 vbn vdd_load 0 clkdiv

.control
set num_threads=1
tran 20p 601n
let dclk = v(clk_p)-v(clk_n)
let din = v(inp)-v(inn)

* DUTY AGAINST CODE
* Each code is read on the second clock cycle of its hold, about 4.4 ns after the code edges.
let duty = vector(64)
let t0 = 120n
let per = 2.5n
let hold = 3*per
let c = 0
while c < 64
  let tstart = t0 + c*hold + 0.6*per
  meas tran trise when dclk=0 rise=1 td=$&tstart
  meas tran tfall when dclk=0 fall=1 td=$&trise
  meas tran tnext when dclk=0 rise=1 td=$&tfall
  let duty[c] = 100*(tfall-trise)/(tnext-trise)
  let dval = duty[c]
  echo code $&c duty $&dval
  let c = c + 1
end
let step = duty[1,63] - duty[0,62]
let range_low = duty[0] - duty[32]
let range_high = duty[63] - duty[32]
let step_mean = (duty[63]-duty[0])/63
let step_min = minimum(step)
let step_max = maximum(step)
print duty[32] range_low range_high step_mean step_min step_max

* DELAY AND CURRENTS AT CODE 32
let tc = t0 + 32*hold + 0.6*per
meas tran tin when din=0 rise=1 td=$&tc
meas tran tout when dclk=0 rise=1 td=$&tin
let delay = tout - tin
let tc_end = tc + per
meas tran idcc avg i(vdd_dcc) from=$&tc to=$&tc_end
meas tran ibuf avg i(vdd_buf) from=$&tc to=$&tc_end
meas tran clk_p_high max v(clk_p) from=$&tc to=$&tc_end
meas tran clk_p_low min v(clk_p) from=$&tc to=$&tc_end
meas tran clk_n_high max v(clk_n) from=$&tc to=$&tc_end
meas tran clk_n_low min v(clk_n) from=$&tc to=$&tc_end
let swing_p = clk_p_high - clk_p_low
let swing_n = clk_n_high - clk_n_low
print delay idcc ibuf clk_p_high clk_p_low clk_n_high clk_n_low swing_p swing_n

* CLKBUF EDGE AT CODE 32
meas tran dclk_high max dclk from=$&tc to=$&tc_end
meas tran dclk_low min dclk from=$&tc to=$&tc_end
let level20 = dclk_low + 0.2*(dclk_high - dclk_low)
let level80 = dclk_low + 0.8*(dclk_high - dclk_low)
meas tran rise20 when dclk=$&level20 rise=1 td=$&tc
meas tran rise80 when dclk=$&level80 rise=1 td=$&rise20
meas tran fall80 when dclk=$&level80 fall=1 td=$&tc
meas tran fall20 when dclk=$&level20 fall=1 td=$&fall80
let edge_rise = rise80 - rise20
let edge_fall = fall20 - fall80
print edge_rise edge_fall

* INPUT DUTY ERROR AT CODE 32
alterparam sweep=0
foreach error 0.08 -0.08
  alterparam de=$error
  reset
  tran 20p 40n
  let dclk = v(clk_p)-v(clk_n)
  let din = v(inp)-v(inn)
  meas tran in_rise when din=0 rise=1 td=30n
  meas tran in_fall when din=0 fall=1 td=$&in_rise
  meas tran in_next when din=0 rise=1 td=$&in_fall
  meas tran out_rise when dclk=0 rise=1 td=30n
  meas tran out_fall when dclk=0 fall=1 td=$&out_rise
  meas tran out_next when dclk=0 rise=1 td=$&out_fall
  let duty_in = 100*(in_fall-in_rise)/(in_next-in_rise)
  let duty_out = 100*(out_fall-out_rise)/(out_next-out_rise)
  echo input duty error $error
  print duty_in duty_out
end
rusage time
.endc
.end

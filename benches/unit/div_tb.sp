* clkdiv and ser42 unit testbench

.include header_tt.spice
.include sg13g2_stdcell.spice
.include ../../circuits/clkdiv.sp
.include ../../circuits/ser42.sp
.include ../../circuits/mux21.sp

.param period=2.5n
.param edge=100p  ; 60 ps 20-80%

* SUPPLIES
vdiv vdd_div 0 {vdd}
vser vdd_ser 0 {vdd}
vlog vdd_log 0 {vdd}
vmux vdd_mux 0 {vdd}

* BIAS UNITS
ibias 0 vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibias_data 0 vbn_data 50u
xbias_data vbn_data vbn_data 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CML CLOCK
vckp ckp_src 0 pulse({vdd-0.6} {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
vckn ckn_src 0 pulse({vdd} {vdd-0.6} 0.5n {edge} {edge} {period/2-edge} {period})
rckp ckp_src clkp 50
rckn ckn_src clkn 50

* RESET
vrst rst_src 0 pwl(0 {vdd} 7.2n {vdd} 7.4n 0)
rrst rst_src rst 1k

* DIVIDER
xdiv clkp clkn rst clk400c clk200 clk100 vbn vdd_div 0 clkdiv
cclock_tree clk200 0 50f  ; logic clock root buffer and wire
cword_clock clk100 0 50f  ; strongarm clock and logic

* NIBBLE SOURCE
* Nibbles 1010, 0101, 1111 and 0000 (d0 first), then 64 bits of PRBS7 in line order.
* Each value is set half a clk200 period before its launch edge.
vd0 dsrc0 0 pwl(0 {vdd} 10.55n {vdd} 10.65n 0 15.55n 0 15.65n {vdd} 20.55n {vdd} 20.65n 0 40.55n 0 40.65n {vdd} 45.55n {vdd} 45.65n 0 50.55n 0 50.65n {vdd} 60.55n {vdd} 60.65n 0 70.55n 0 70.65n {vdd} 85.55n {vdd} 85.65n 0 90.55n 0 90.65n {vdd} 95.55n {vdd} 95.65n 0 100.55n 0 100.65n {vdd})
vd1 dsrc1 0 pwl(0 0 10.55n 0 10.65n {vdd} 20.55n {vdd} 20.65n 0 40.55n 0 40.65n {vdd} 45.55n {vdd} 45.65n 0 55.55n 0 55.65n {vdd} 60.55n {vdd} 60.65n 0 70.55n 0 70.65n {vdd} 80.55n {vdd} 80.65n 0 85.55n 0 85.65n {vdd} 95.55n {vdd} 95.65n 0 100.55n 0 100.65n {vdd})
vd2 dsrc2 0 pwl(0 {vdd} 10.55n {vdd} 10.65n 0 15.55n 0 15.65n {vdd} 20.55n {vdd} 20.65n 0 30.55n 0 30.65n {vdd} 35.55n {vdd} 35.65n 0 45.55n 0 45.65n {vdd} 50.55n {vdd} 50.65n 0 55.55n 0 55.65n {vdd} 70.55n {vdd} 70.65n 0 75.55n 0 75.65n {vdd} 90.55n {vdd} 90.65n 0 100.55n 0 100.65n {vdd})
vd3 dsrc3 0 pwl(0 0 10.55n 0 10.65n {vdd} 20.55n {vdd} 20.65n 0 55.55n 0 55.65n {vdd} 60.55n {vdd} 60.65n 0 85.55n 0 85.65n {vdd} 95.55n {vdd} 95.65n 0)
rd0 dsrc0 dnext0 1k
rd1 dsrc1 dnext1 1k
rd2 dsrc2 dnext2 1k
rd3 dsrc3 dnext3 1k

* LAUNCH FLOPS
xff0 d0 d0b clk200 dnext0 vdd_log vdd_log 0 sg13g2_dfrbp_1
xff1 d1 d1b clk200 dnext1 vdd_log vdd_log 0 sg13g2_dfrbp_1
xff2 d2 d2b clk200 dnext2 vdd_log vdd_log 0 sg13g2_dfrbp_1
xff3 d3 d3b clk200 dnext3 vdd_log vdd_log 0 sg13g2_dfrbp_1
cw_d0 d0 0 20f  ; 100 um flop to ser42
cw_d1 d1 0 20f
cw_d2 d2 0 20f
cw_d3 d3 0 20f

* SERIALIZER
xser d0 d1 d2 d3 clk200 clk400c me meb mo mob pe peb po pob vdd_ser 0 ser42

* MUXES
xmux_main me meb mo mob clkp clkn mainp mainn vbn_data vdd_mux 0 mux21
xmux_post pe peb po pob clkp clkn postp postn vbn_data vdd_mux 0 mux21
cpre_mainp mainp 0 80f  ; predrv m=25 input, estimated
cpre_mainn mainn 0 80f
cpre_postp postp 0 30f  ; predrv m=10 input, estimated
cpre_postn postn 0 30f

.control
set num_threads=1
tran 2p 116n 0 20p

* LEVELS AND SENT BITS
meas tran vsupply avg v(vdd_div) from=1n to=2n
let vmid = 0.5*vsupply
let ck = v(clkp) - v(clkn)
let dme = v(me) - v(meb)
let dmo = v(mo) - v(mob)
let dpe = v(pe) - v(peb)
let dpo = v(po) - v(pob)
compose bits values 1 0 1 0 0 1 0 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
let nibbles = 20
let half_period = 1.25e-9
let errors = 0

* CLOCK DELAYS
meas tran t200 when v(clk200)=vmid rise=1
let search = t200 - half_period
meas tran tckp when ck=0 rise=1 from=$&search
meas tran t400 when v(clk400c)=vmid rise=1 from=$&search
meas tran t100 when v(clk100)=vmid rise=1
meas tran high_400 when v(clk400c)=vmid fall=1 from=$&t400
let delay_400 = t400 - tckp
let delay_200 = t200 - t400
let delay_100 = t100 - t200
let duty_400 = (high_400 - t400)/(2*half_period)
echo "clkp to clk400c $&delay_400 s, clk400c to clk200 $&delay_200 s, clk200 to clk100 $&delay_100 s, clk400c duty $&duty_400"

* RESET
meas tran reset_200 max v(clk200) from=1n to=7n
meas tran reset_100 max v(clk100) from=1n to=7n
meas tran release when v(rst)=vmid fall=1
meas tran first_400 when v(clk400c)=vmid rise=1 from=$&release
if (reset_200 gt 0.1*vsupply) or (reset_100 gt 0.1*vsupply)
  let errors = errors + 1
  echo "clk200 or clk100 not low in reset"
end
if (t200 - first_400 gt half_period) or (t100 - t200 gt half_period)
  let errors = errors + 1
  echo "first clk400c edge after reset does not raise clk200 and clk100"
end

* PHASE EDGES AT THE MUX CLOCK
* The first nibble reaches the line two clkp periods after the clkp edge that launched it.
let phases = 4*nibbles
let edges = vector(phases + 1)
let p = 0
let from_time = tckp + 3.5*half_period
while p le phases
  let next_edge = -1
  meas tran next_edge when ck=0 cross=1 from=$&from_time
  if next_edge lt from_time
    let errors = errors + 1
    echo "clock edge $&p missing"
  end
  let edges[p] = next_edge
  let from_time = next_edge + 0.25*half_period
  let p = p + 1
end

* BIT CHECK
* Phases a and c are high, b and d low. A missing sample stays at zero and counts as an error.
let checked = 0
let got = vector(8)
let want = vector(8)
let j = 0
while j < nibbles
  let mid_a = 0.5*(edges[4*j] + edges[4*j + 1])
  let mid_b = 0.5*(edges[4*j + 1] + edges[4*j + 2])
  let mid_c = 0.5*(edges[4*j + 2] + edges[4*j + 3])
  let mid_d = 0.5*(edges[4*j + 3] + edges[4*j + 4])
  let got = 0*got
  let sample = 0
  meas tran sample find dme at=$&mid_a
  let got[0] = sample
  let sample = 0
  meas tran sample find dmo at=$&mid_b
  let got[1] = sample
  let sample = 0
  meas tran sample find dme at=$&mid_c
  let got[2] = sample
  let sample = 0
  meas tran sample find dmo at=$&mid_d
  let got[3] = sample
  let sample = 0
  meas tran sample find dpo at=$&mid_b
  let got[4] = sample
  let sample = 0
  meas tran sample find dpe at=$&mid_c
  let got[5] = sample
  let sample = 0
  meas tran sample find dpo at=$&mid_d
  let got[6] = sample
  let sample = 0
  meas tran sample find dpe at=$&mid_a
  let got[7] = sample
  let want[0] = bits[4*j]
  let want[1] = bits[4*j + 1]
  let want[2] = bits[4*j + 2]
  let want[3] = bits[4*j + 3]
  let want[4] = bits[4*j]
  let want[5] = bits[4*j + 1]
  let want[6] = bits[4*j + 2]
  let last = 7
  if j gt 0
    let want[7] = bits[4*j - 1]
    let last = 8
  end

  let k = 0
  while k < last
    let checked = checked + 1
    if abs(got[k]) lt vmid
      let errors = errors + 1
      echo "nibble $&j sample $&k not at a logic level"
    else
      if (got[k] gt 0) ne (want[k] gt 0)
        let errors = errors + 1
        echo "nibble $&j sample $&k wrong"
      end
    end
    let k = k + 1
  end
  let j = j + 1
end

* LINE CHECK
* Each UI is read at three quarters of its length, after the mux delay.
let line_main = v(mainp) - v(mainn)
let line_post = v(postp) - v(postn)
let line_errors = 0
let p = 1
while p lt phases
  let at_time = 0.25*edges[p] + 0.75*edges[p + 1]
  let main_sample = 0
  let post_sample = 0
  meas tran main_sample find line_main at=$&at_time
  meas tran post_sample find line_post at=$&at_time
  if (abs(main_sample) lt 0.2) or ((main_sample gt 0) ne (bits[p] gt 0))
    let line_errors = line_errors + 1
  end
  if (abs(post_sample) lt 0.2) or ((post_sample gt 0) ne (bits[p - 1] gt 0))
    let line_errors = line_errors + 1
  end
  let checked = checked + 2
  let p = p + 1
end
let errors = errors + line_errors
echo "line errors $&line_errors"
let from_time = edges[1]
meas tran mux_edge when line_main=0 cross=1 from=$&from_time
let mux_delay = mux_edge - from_time

* TRANSITION MARGINS
* A transition inside its selected phase, or two in one phase, counts as an error.
let worst_margin = half_period
let earliest = half_period
let latest = 0
let count = 0
foreach net me meb pe peb mo mob po pob
  let selected = count ge 4
  let count = count + 1
  let net_margin = half_period
  let p = 0
  while p lt phases
    let from_time = edges[p]
    let to_time = edges[p + 1]
    let first = -1
    let second = -1
    meas tran first when v($net)=vmid cross=1 from=$&from_time to=$&to_time
    meas tran second when v($net)=vmid cross=2 from=$&from_time to=$&to_time
    if second gt 0
      let errors = errors + 1
      echo "$net crosses twice in phase $&p"
    end
    if first gt 0
      if (p - 2*floor(p/2)) eq selected
        let errors = errors + 1
        echo "$net moves in its selected phase $&p"
      else
        let net_margin = min(net_margin, min(first - from_time, to_time - first))
        let earliest = min(earliest, first - from_time)
        let latest = max(latest, first - from_time)
      end
    end
    let p = p + 1
  end
  echo "$net margin $&net_margin s"
  let worst_margin = min(worst_margin, net_margin)
end

* LATENCY AND CURRENTS
let latency = edges[0] - t200
let end_time = edges[phases]
meas tran i_div avg i(vdiv) from=$&t200 to=$&end_time
meas tran i_ser avg i(vser) from=$&t200 to=$&end_time
meas tran i_div_reset avg i(vdiv) from=2n to=7n
let i_div = -i_div
let i_ser = -i_ser
let i_div_reset = -i_div_reset
echo "clk200 edge to first mux UI $&latency s, mux clock to line $&mux_delay s"
echo "clkdiv supply $&i_div A running, $&i_div_reset A in reset, ser42 supply $&i_ser A"
echo "worst margin $&worst_margin s, transitions from $&earliest s to $&latest s into the phase"
echo "bits checked $&checked, errors $&errors"
if errors eq 0
  echo "div_tb PASS"
else
  echo "div_tb FAIL"
end
.endc

.end

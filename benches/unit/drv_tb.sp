Kamrail driver unit testbench
* The corner is set by the header included below.
.include header_tt.spice
.include ../../circuits/drv_stage.sp
.include ../../circuits/drv_ctrl.sp
.include ../../circuits/txpad.sp
.include ../../circuits/bias.sp

.param ui=1.25n

* SUPPLIES
vhvsrc vhvb 0 {vhv}
vddsrc vdd 0 {vdd}
lhv vhvb vhvw 1n         $ supply bond wire
rhv vhvw vhv 0.1

* CONTROLS
vcode ffe 0 0
vc2 c2 0 4
ven drv_en 0 {vdd}
bpen0 pen0 0 v = v(ffe) > 0.5 ? v(vdd) : 0
bpen1 pen1 0 v = v(ffe) > 1.5 ? v(vdd) : 0
bpen2 pen2 0 v = v(ffe) > 2.5 ? v(vdd) : 0
bpen3 pen3 0 v = v(ffe) > 3.5 ? v(vdd) : 0
bpen4 pen4 0 v = v(ffe) > 4.5 ? v(vdd) : 0
bpen5 pen5 0 v = v(ffe) > 5.5 ? v(vdd) : 0
bpen6 pen6 0 v = v(ffe) > 6.5 ? v(vdd) : 0
bpen7 pen7 0 v = v(ffe) > 7.5 ? v(vdd) : 0
bpen8 pen8 0 v = v(ffe) > 8.5 ? v(vdd) : 0
bpen9 pen9 0 v = v(ffe) > 9.5 ? v(vdd) : 0
bc2b0 c2b0 0 v = v(c2) - 2*floor(v(c2)/2 + 0.01) > 0.5 ? v(vdd) : 0
bc2b1 c2b1 0 v = floor(v(c2)/2 + 0.01) - 2*floor(v(c2)/4 + 0.01) > 0.5 ? v(vdd) : 0
bc2b2 c2b2 0 v = floor(v(c2)/4 + 0.01) > 0.5 ? v(vdd) : 0

* BIAS
iref vdd iref 100u
xbias iref drv_en vbn_clk vbn_data vbn vb vdd vhv 0 bias

* DATA
* Runs of 12 zeros, 12 ones, 12 zeros and 12 ones, then PRBS7 from an all-ones seed.
* The post stream is the main stream one UI later. Edges are 100 ps from 0 to 100%
* (60 ps from 20 to 80%).
vdm dm 0 pwl
+ 0n 0 16n 0 16.1n 1 31n 1 31.1n 0 46n 0 46.1n 1 69.75n 1
+ 69.85n 0 77.25n 0 77.35n 1 78.5n 1 78.6n 0 84.75n 0 84.85n 1 87.25n 1
+ 87.35n 0 92.25n 0 92.35n 1 93.5n 1 93.6n 0 94.75n 0 94.85n 1 96n 1
+ 96.1n 0 99.75n 0 99.85n 1 104.75n 1 104.85n 0 107.25n 0 107.35n 1 108.5n 1
+ 108.6n 0 112.25n 0 112.35n 1 113.5n 1 113.6n 0 114.75n 0 114.85n 1 117.25n 1
+ 117.35n 0 119.75n 0 119.85n 1 123.5n 1 123.6n 0 124.75n 0 124.85n 1 126n 1
+ 126.1n 0 127.25n 0 127.35n 1 128.5n 1 128.6n 0 131n 0 131.1n 1 137.25n 1
+ 137.35n 0 138.5n 0 138.6n 1 139.75n 1 139.85n 0 144.75n 0 144.85n 1 148.5n 1
+ 148.6n 0 152.25n 0 152.35n 1 153.5n 1 153.6n 0 156n 0 156.1n 1 157.25n 1
+ 157.35n 0 159.75n 0 159.85n 1 162.25n 1 162.35n 0 163.5n 0 163.6n 1 166n 1
+ 166.1n 0 167.25n 0 167.35n 1 168.5n 1 168.6n 0 169.75n 0 169.85n 1 172.25n 1
+ 172.35n 0 173.5n 0 173.6n 1 178.5n 1 178.6n 0 179.75n 0 179.85n 1 182.25n 1
+ 182.35n 0 186n 0 186.1n 1 188.5n 1 188.6n 0 189.75n 0 189.85n 1 191n 1
+ 191.1n 0 193.5n 0 193.6n 1 194.75n 1 194.85n 0 196n 0 196.1n 1 199.75n 1
+ 199.85n 0 201n 0 201.1n 1 204.75n 1 204.85n 0 207.25n 0 207.35n 1 209.75n 1
+ 209.85n 0 212.25n 0 212.35n 1 213.5n 1 213.6n 0 214.75n 0 214.85n 1 216n 1
+ 216.1n 0 217.25n 0 217.35n 1 218.5n 1 218.6n 0
vdp dp 0 pwl
+ 0n 0 17.25n 0 17.35n 1 32.25n 1 32.35n 0 47.25n 0 47.35n 1 71n 1
+ 71.1n 0 78.5n 0 78.6n 1 79.75n 1 79.85n 0 86n 0 86.1n 1 88.5n 1
+ 88.6n 0 93.5n 0 93.6n 1 94.75n 1 94.85n 0 96n 0 96.1n 1 97.25n 1
+ 97.35n 0 101n 0 101.1n 1 106n 1 106.1n 0 108.5n 0 108.6n 1 109.75n 1
+ 109.85n 0 113.5n 0 113.6n 1 114.75n 1 114.85n 0 116n 0 116.1n 1 118.5n 1
+ 118.6n 0 121n 0 121.1n 1 124.75n 1 124.85n 0 126n 0 126.1n 1 127.25n 1
+ 127.35n 0 128.5n 0 128.6n 1 129.75n 1 129.85n 0 132.25n 0 132.35n 1 138.5n 1
+ 138.6n 0 139.75n 0 139.85n 1 141n 1 141.1n 0 146n 0 146.1n 1 149.75n 1
+ 149.85n 0 153.5n 0 153.6n 1 154.75n 1 154.85n 0 157.25n 0 157.35n 1 158.5n 1
+ 158.6n 0 161n 0 161.1n 1 163.5n 1 163.6n 0 164.75n 0 164.85n 1 167.25n 1
+ 167.35n 0 168.5n 0 168.6n 1 169.75n 1 169.85n 0 171n 0 171.1n 1 173.5n 1
+ 173.6n 0 174.75n 0 174.85n 1 179.75n 1 179.85n 0 181n 0 181.1n 1 183.5n 1
+ 183.6n 0 187.25n 0 187.35n 1 189.75n 1 189.85n 0 191n 0 191.1n 1 192.25n 1
+ 192.35n 0 194.75n 0 194.85n 1 196n 1 196.1n 0 197.25n 0 197.35n 1 201n 1
+ 201.1n 0 202.25n 0 202.35n 1 206n 1 206.1n 0 208.5n 0 208.6n 1 211n 1
+ 211.1n 0 213.5n 0 213.6n 1 214.75n 1 214.85n 0 216n 0 216.1n 1 217.25n 1
+ 217.35n 0 218.5n 0 218.6n 1

* PREDRIVER STAND-IN
* 100 ohm a side, high at vdd and low at vdd - 0.6 V. The outputs sit at vdd
* while drv_en is low and at 0 V without vdd.
bmp smp 0 v = max(v(vdd) - 0.6*(1 - v(dm))*(v(drv_en) > 0.6 ? 1 : 0), 0)
bmn smn 0 v = max(v(vdd) - 0.6*v(dm)*(v(drv_en) > 0.6 ? 1 : 0), 0)
bpp spp 0 v = max(v(vdd) - 0.6*(1 - v(dp))*(v(drv_en) > 0.6 ? 1 : 0), 0)
bpn spn 0 v = max(v(vdd) - 0.6*v(dp)*(v(drv_en) > 0.6 ? 1 : 0), 0)
rmp smp imp 100
rmn smn inmn 100
rpp spp ipp 100
rpn spn inpn 100
vsmp imp inmp 0          $ charge sense
vspp ipp inpp 0

* DRIVER AND PADS
xctrl drv_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 c2b0 c2b1 c2b2
+ en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vb vgp vgn vdd vhv 0 drv_ctrl
xdut inmp inmn inpp inpn en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vbn vb vgp vgn outp outn vhv drv_vss drv_stage
vtails drv_vss 0 0       $ the stage's tails
xpadp padp outp vhv 0 txpad
xpadn padn outn vhv 0 txpad

* BOND WIRES AND MODULATOR
lbp padp modp 1n
lbn padn modn 1n
rmodp modp vhvb 45
rmodn modn vhvb 45
cmodp modp 0 150f
cmodn modn 0 150f

.control
set num_threads=1
set ui = 1.25e-9

* TERMINAL PAIRS
* Main slices share every net, so xm0 stands for all 25. Post slice 0 is on from
* code 1 and post slice 9 only at code 10.
set lvt = ( v(inmp,xdut.xm0.tail) v(inmn,xdut.xm0.tail) v(inmp,xdut.xm0.sn) v(inmn,xdut.xm0.sp) )
set lvt = ( $lvt v(xdut.xm0.sn,xdut.xm0.tail) v(xdut.xm0.sp,xdut.xm0.tail) v(xdut.xm0.tail) v(xdut.xm0.tg) )
set lvt = ( $lvt v(inpn,xdut.xp0.tail) v(inpp,xdut.xp0.tail) v(inpn,xdut.xp0.sn) v(inpp,xdut.xp0.sp) )
set lvt = ( $lvt v(xdut.xp0.sn,xdut.xp0.tail) v(xdut.xp0.sp,xdut.xp0.tail) v(xdut.xp0.tail) v(xdut.xp0.tg) )
set lvt = ( $lvt v(inpn,xdut.xp9.tail) v(inpp,xdut.xp9.tail) v(inpn,xdut.xp9.sn) v(inpp,xdut.xp9.sp) )
set lvt = ( $lvt v(xdut.xp9.sn,xdut.xp9.tail) v(xdut.xp9.sp,xdut.xp9.tail) v(xdut.xp9.tail) v(xdut.xp9.tg) )
set lvt = ( $lvt v(xdut.xm0.tail,xdut.xm0.tg) v(xdut.xp9.tail,xdut.xp9.tg) v(vbn,xdut.xp9.tg) )
set hvt = ( v(outn,vgn) v(outn,xdut.xm0.sn) v(vgn,xdut.xm0.sn) )
set hvt = ( $hvt v(outp,vgp) v(outp,xdut.xm0.sp) v(vgp,xdut.xm0.sp) )
set hvt = ( $hvt v(outn,xdut.xp0.sn) v(vgn,xdut.xp0.sn) v(outp,xdut.xp0.sp) v(vgp,xdut.xp0.sp) )
set hvt = ( $hvt v(outn,xdut.xp9.sn) v(vgn,xdut.xp9.sn) v(outp,xdut.xp9.sp) v(vgp,xdut.xp9.sp) )
set hvt = ( $hvt v(xdut.xc2p0.plate,vgp) v(sw0,vgp) v(sw0,xdut.xc2p0.plate) )
set hvt = ( $hvt v(xdut.xc2n0.plate,vgn) v(sw0,vgn) v(sw0,xdut.xc2n0.plate) )
set hvt = ( $hvt v(xdut.xc2p2a.plate,vgp) v(sw2,vgp) v(sw2,xdut.xc2p2a.plate) )
set hvt = ( $hvt v(xdut.xc2n2a.plate,vgn) v(sw2,vgn) v(sw2,xdut.xc2n2a.plate) )
set hvt = ( $hvt v(xctrl.xls0.mid) v(xctrl.xls0.c2bn) v(xctrl.xls0.c2bn,xctrl.xls0.mid) )
set hvt = ( $hvt v(sw0,vb) v(sw0,xctrl.xls0.mid) v(vb,xctrl.xls0.mid) v(vhv,vb) v(vhv,sw0) )
set hvt = ( $hvt v(sw2,xctrl.xls2.mid) v(vhv,sw2) v(xctrl.xls2.mid) )
set hvt = ( $hvt v(xctrl.vgpd) v(vgp,xctrl.vgpd) v(xctrl.nvdd,xctrl.vgpd) v(xctrl.vgnd) v(xctrl.nvdd) v(vdd,xctrl.nvdd) )

* FFE CODES
foreach code 0 1 5 9 10
  alter vcode dc = $code
  tran 10p 62n 0 20p
  let vmod = v(modp) - v(modn)
  meas tran tx when vmod=0 rise=1
  let t1 = tx + 0.5*$ui
  let t8 = tx + 7.5*$ui
  let t13 = tx + 12.5*$ui
  let t20 = tx + 19.5*$ui
  let t24 = tx + 23.5*$ui
  meas tran vr1 find vmod at=$&t1
  meas tran vr8 find vmod at=$&t8
  meas tran vf1 find vmod at=$&t13
  meas tran vf8 find vmod at=$&t20
  meas tran ihv avg i(vhvsrc) from=$&tx to=$&t24
  meas tran idd avg i(vddsrc) from=$&tx to=$&t24
  meas tran itail avg i(vtails) from=$&tx to=$&t24
  meas tran qmp integ i(vsmp) from=15.95n to=17.25n
  meas tran qpp integ i(vspp) from=17.2n to=18.5n
  let swing = vr8 - vf8
  let deemph = 10*log10(vr1/vr8) + 10*log10(vf1/vf8)
  let cmp = qmp/0.6*1e15
  let cpp = qpp/0.6*1e15
  let ihv = -1000*ihv
  let idd = -1000*idd
  let slice = 1000*itail/(25 + $code)
  echo RESULT ffe $code swing_vppd $&swing deemph_db $&deemph ihv_ma $&ihv idd_ma $&idd slice_ma $&slice
  echo RESULT ffe $code cin_inmp_ff $&cmp cin_inpp_ff $&cpp
  destroy all
end

* STRESS
alter vcode dc = 10
foreach run 1 2 3 4
  if $run = 1
    alter vc2 dc = 0
    tran 10p 221n 0 20p
    set what = "ffe 10, c2 0, pattern"
  end
  if $run = 2
    alter vc2 dc = 7
    tran 10p 221n 0 20p
    set what = "ffe 10, c2 7, pattern"
  end
  if $run = 3
    alter ven dc = 0
    op
    set what = "drv_en low"
  end
  if $run = 4
    alter vddsrc dc = 0
    alter iref dc = 0
    op
    set what = "vdd absent"
  end
  let lvpk = 0
  foreach t $lvt
    let x = vecmax(abs($t))
    if x > lvpk
      let lvpk = x
      set lvat = "$t"
    end
  end
  let hvpk = 0
  foreach t $hvt
    let x = vecmax(abs($t))
    if x > hvpk
      let hvpk = x
      set hvat = "$t"
    end
  end
  let outpk = vecmax(v(outp))
  echo RESULT stress $what lv_peak_v $&lvpk at $lvat hv_peak_v $&hvpk at $hvat outp_max_v $&outpk
  destroy all
end
.endc
.end

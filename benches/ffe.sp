Kamrail de-emphasis at the modulator, FFE codes 0 to 10, no trace

.param vdd=1.2 vhv=4.0
.param c2=0  $ the C2 register default
.param code=0

* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {vhv}
vdds vdd_board 0 {vdd}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref 100u

* ENABLE
ven en_src 0 {vdd}
ren en_src drv_en 200

* REGISTER BITS
* Thermometer FFE code and the C2 code, each bit through 200 ohm like a logic output.
vpen0 pen0_src 0 {code > 0.5 ? vdd : 0}
vpen1 pen1_src 0 {code > 1.5 ? vdd : 0}
vpen2 pen2_src 0 {code > 2.5 ? vdd : 0}
vpen3 pen3_src 0 {code > 3.5 ? vdd : 0}
vpen4 pen4_src 0 {code > 4.5 ? vdd : 0}
vpen5 pen5_src 0 {code > 5.5 ? vdd : 0}
vpen6 pen6_src 0 {code > 6.5 ? vdd : 0}
vpen7 pen7_src 0 {code > 7.5 ? vdd : 0}
vpen8 pen8_src 0 {code > 8.5 ? vdd : 0}
vpen9 pen9_src 0 {code > 9.5 ? vdd : 0}
rpen0 pen0_src pen0 200
rpen1 pen1_src pen1 200
rpen2 pen2_src pen2 200
rpen3 pen3_src pen3 200
rpen4 pen4_src pen4 200
rpen5 pen5_src pen5 200
rpen6 pen6_src pen6 200
rpen7 pen7_src pen7 200
rpen8 pen8_src pen8 200
rpen9 pen9_src pen9 200
vc2b0 c2b0_src 0 {vdd*(c2 - 2*floor(c2/2))}
vc2b1 c2b1_src 0 {vdd*(floor(c2/2) - 2*floor(c2/4))}
vc2b2 c2b2_src 0 {vdd*floor(c2/4)}
rc2b0 c2b0_src c2b0 200
rc2b1 c2b1_src c2b1 200
rc2b2 c2b2_src c2b2 200

* DATA
* Zeros from the operating point, then runs of 8 ones, 8 zeros and ones again at 1.25 ns a bit.
* The post stream is the main stream one UI later. Edges are 100 ps from 0 to 100%.
vmain main 0 pwl(0 0 1.2n 0 1.3n 1 11.2n 1 11.3n 0 21.2n 0 21.3n 1)
vpost post 0 pwl(0 0 2.45n 0 2.55n 1 12.45n 1 12.55n 0 22.45n 0 22.55n 1)

* DATA SOURCES AT CML LEVELS
* 0.6 V below vdd through 350 ohm, the swing and source impedance that mux21 gives the predriver.
bmain_p main_p_src 0 v = v(vdd) - 0.6*(1 - v(main))
bmain_n main_n_src 0 v = v(vdd) - 0.6*v(main)
rmain_p main_p_src mainp 350
rmain_n main_n_src mainn 350
bpost_p post_p_src 0 v = v(vdd) - 0.6*(1 - v(post))
bpost_n post_n_src 0 v = v(vdd) - 0.6*v(post)
rpost_p post_p_src postp 350
rpost_n post_n_src postn 350

* TRANSMIT PATH
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias
xpre_main mainp mainn gmp gmn vbn_data vdd 0 predrv m=25
xpre_post postp postn gpp gpn vbn_data vdd 0 predrv m=10
xdrv_ctrl drv_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 c2b0 c2b1 c2b2
+ en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vb vgp vgn vdd vhv 0 drv_ctrl
xdrv_stage gmp gmn gpp gpn en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vbn_drv vb vgp vgn outp outn vhv 0 drv_stage
xpadp padp outp vhv 0 txpad
xpadn padn outn vhv 0 txpad

* BOND WIRES AND MODULATOR
lbond_p padp modp 1n
lbond_n padn modn 1n
rmodp modp vhv_board 45
rmodn modn vhv_board 45
cmodp modp 0 150f
cmodn modn 0 150f

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3 4 5 6 7 8 9 10
  alterparam code = $code
  reset
  tran 5p 23n 0 20p
  let vmod = v(modp) - v(modn)
  wrdata ffe_code{$code}.dat vmod
  destroy all
end
.endc
.end

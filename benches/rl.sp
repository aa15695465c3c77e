Kamrail differential return loss at the pads, driver enabled and disabled

.param vdd=1.2 vhv=4.0
.param c2=0  $ the C2 register default

* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {vhv}
vdds vdd_board 0 {vdd}
vlogs vlog 0 {vdd}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref 100u

* ENABLE
ven en_src 0 {vdd}
ren en_src drv_en 200

* REGISTER BITS
* FFE code 0 and the C2 code, each bit through 200 ohm like a logic output.
rpen0 0 pen0 200
rpen1 0 pen1 200
rpen2 0 pen2 200
rpen3 0 pen3 200
rpen4 0 pen4 200
rpen5 0 pen5 200
rpen6 0 pen6 200
rpen7 0 pen7 200
rpen8 0 pen8 200
rpen9 0 pen9 200
vc2b0 c2b0_src 0 {vdd*(c2 - 2*floor(c2/2))}
vc2b1 c2b1_src 0 {vdd*(floor(c2/2) - 2*floor(c2/4))}
vc2b2 c2b2_src 0 {vdd*floor(c2/4)}
rc2b0 c2b0_src c2b0 200
rc2b1 c2b1_src c2b1 200
rc2b2 c2b2_src c2b2 200

* DATA SOURCES AT CML LEVELS
* Both streams hold a one, 0.6 V below vdd through 350 ohm as mux21 gives it.
vmain_p main_p_src 0 {vdd}
vmain_n main_n_src 0 {vdd - 0.6}
rmain_p main_p_src mainp 350
rmain_n main_n_src mainn 350
vpost_p post_p_src 0 {vdd}
vpost_n post_n_src 0 {vdd - 0.6}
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

* DIFFERENTIAL PORT
* 45 ohm a side to the board's vhv, which also sets the pads' bias as the modulator does.
vportp portp vhv_board dc 0 ac 0.5
vportn portn vhv_board dc 0 ac 0.5 180
rportp portp padp 45
rportn portn padn 45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DRIVER ENABLED
ac lin 80 10meg 800meg
let zdiff = (v(padp) - v(padn))/((i(vportn) - i(vportp))/2)
let zdiff_re = real(zdiff)
let zdiff_im = imag(zdiff)
wrdata rl_enabled.dat zdiff_re zdiff_im
destroy all

* DRIVER DISABLED
alter ven dc = 0
ac lin 80 10meg 800meg
let zdiff = (v(padp) - v(padn))/((i(vportn) - i(vportp))/2)
let zdiff_re = real(zdiff)
let zdiff_im = imag(zdiff)
wrdata rl_disabled.dat zdiff_re zdiff_im
.endc
.end

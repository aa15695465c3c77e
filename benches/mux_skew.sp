Kamrail mux and predriver even/odd skew, clean 50% clock, 1010 then 0101

.param vdd=1.2 vhv=4.0

* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {vhv}
vdds vdd_board 0 {vdd}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref 100u

* ENABLE AND REGISTER BITS
* drv_en high and every register bit at its reset value: FFE 0, C2 0.
ven en_src 0 {vdd}
ren en_src drv_en 200
vreg reg_src 0 0
rpen0 reg_src pen0 200
rpen1 reg_src pen1 200
rpen2 reg_src pen2 200
rpen3 reg_src pen3 200
rpen4 reg_src pen4 200
rpen5 reg_src pen5 200
rpen6 reg_src pen6 200
rpen7 reg_src pen7 200
rpen8 reg_src pen8 200
rpen9 reg_src pen9 200
rc2b0 reg_src c2b0 200
rc2b1 reg_src c2b1 200
rc2b2 reg_src c2b2 200

* MUX CLOCK
* clkbuf's levels, load resistor and edge: 0.65 V below vdd, 140 ohm, 350 ps from 0 to 100%.
* The high time at the mid level is exactly half of the 2.5 ns period, and the clock rises through it at 1.175 ns.
vclkp clkp_src 0 pulse({vdd-0.65} {vdd} 1n 350p 350p 900p 2.5n)
vclkn clkn_src 0 pulse({vdd} {vdd-0.65} 1n 350p 350p 900p 2.5n)
rclkp clkp_src clkp 140
rclkn clkn_src clkn 140

* MUX DATA
* ser42's CMOS outputs through 500 ohm with 100 ps edges. Main carries 1010 (even bits high) up to 20.55 ns and
* 0101 after; post is main one UI later, so it carries 0101 first. Even data changes in the middle of a clkp
* low phase and odd data in the middle of a high phase.
veven_fall even_fall 0 pwl(0 {vdd} 20.5n {vdd} 20.6n 0)
veven_rise even_rise 0 pwl(0 0 20.5n 0 20.6n {vdd})
vodd_fall odd_fall 0 pwl(0 {vdd} 21.75n {vdd} 21.85n 0)
vodd_rise odd_rise 0 pwl(0 0 21.75n 0 21.85n {vdd})
rme even_fall me 500
rmeb even_rise meb 500
rmo odd_rise mo 500
rmob odd_fall mob 500
rpe even_rise pe 500
rpeb even_fall peb 500
rpo odd_fall po 500
rpob odd_rise pob 500

* MUXES, PREDRIVERS AND THEIR LOAD
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias
xmux_main me meb mo mob clkp clkn mainp mainn vbn_data vdd 0 mux21
xmux_post pe peb po pob clkp clkn postp postn vbn_data vdd 0 mux21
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

* Halving the largest step to 10 ps moved the mux and predriver figures by under 0.05 ps at tt.
tran 5p 42n 0 20p
let vclk = v(clkp) - v(clkn)
let vmain = v(gmp) - v(gmn)
let vpost = v(gpp) - v(gpn)
let vmod = v(modp) - v(modn)
wrdata mux_skew.dat vclk vmain vpost vmod
rusage time
.endc
.end

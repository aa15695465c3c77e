* Kamrail transmit lane: leaf blocks only, wired as in the block diagram

.subckt tx_lane d0 d1 d2 d3 ckp ckn rst drv_en iref
+ code0 code1 code2 code3 code4 code5 chop half
+ pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 c2b0 c2b1 c2b2
+ padp padn clk200 clk100 q vdd vhv vss

* BIAS
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv vss bias

* CLOCK PATH
xdcc ckp ckn dccp dccn code0 code1 code2 code3 code4 code5 vbn_clk vdd vss dcc_adjust
xclkbuf dccp dccn clkp clkn vbn_clk vdd vss clkbuf
xclkdiv clkp clkn rst clk400c clk200 clk100 vbn_clk vdd vss clkdiv

* DUTY SENSOR
xsense clkp clkn chop half avgp avgn vdd vss duty_sense
xcompare avgp avgn clk100 q vdd vss strongarm

* DATA PATH
xser d0 d1 d2 d3 clk200 clk400c me meb mo mob pe peb po pob vdd vss ser42
xmux_main me meb mo mob clkp clkn mainp mainn vbn_data vdd vss mux21
xmux_post pe peb po pob clkp clkn postp postn vbn_data vdd vss mux21
xpre_main mainp mainn gmp gmn vbn_data vdd vss predrv m=25
xpre_post postp postn gpp gpn vbn_data vdd vss predrv m=10

* OUTPUT STAGE
xdrv_ctrl drv_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 c2b0 c2b1 c2b2
+ en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vb vgp vgn vdd vhv vss drv_ctrl
xdrv_stage gmp gmn gpp gpn en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vbn_drv vb vgp vgn outp outn vhv vss drv_stage
xpadp padp outp vhv vss txpad
xpadn padn outn vhv vss txpad
.ends tx_lane

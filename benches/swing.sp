Kamrail low-frequency swing at the modulator, FFE off
.include $ROOT/benches/channel.sp

.param vdd=1.2 vhv=4.0

* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {vhv}
vdds vdd_board 0 {vdd}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref 100u

* ENABLE
ven en_src 0 {vdd}
ren en_src drv_en 200

* DATA
* Runs of 64 ones and 64 zeros after a zero start. Edges are 100 ps from 0 to 100% (60 ps from 20 to 80%).
vdata data 0 pwl(0 0 20n 0 20.1n 1 100n 1 100.1n 0 180n 0 180.1n 1 260n 1 260.1n 0 340n 0)

* DATA SOURCE AT CML LEVELS
* 0.6 V below vdd through 350 ohm, the swing and source impedance that mux21 gives the predriver.
bmain_p main_p_src 0 v = v(vdd) - 0.6*(1 - v(data))
bmain_n main_n_src 0 v = v(vdd) - 0.6*v(data)
rmain_p main_p_src mainp 350
rmain_n main_n_src mainn 350
bpost_p post_p_src 0 v = v(vdd)
bpost_n post_n_src 0 v = v(vdd) - 0.6
rpost_p post_p_src postp 350
rpost_n post_n_src postn 350

* TRANSMIT PATH
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias
xpre_main mainp mainn gmp gmn vbn_data vdd 0 predrv m=25
xpre_post postp postn gpp gpn vbn_data vdd 0 predrv m=10
xdrv_ctrl drv_en 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+ en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vb vgp vgn vdd vhv 0 drv_ctrl
xdrv_stage gmp gmn gpp gpn en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vbn_drv vb vgp vgn outp outn vhv drv_vss drv_stage
xpadp padp outp vhv 0 txpad
xpadn padn outn vhv 0 txpad

* TAIL CURRENT SENSE
* drv_stage's vss lead carries its tails alone; drv_ctrl's level shifters and vdd-absent pull-down return to ground apart.
* With FFE off the post tails are off, so the lead current over 25 is the main slice current.
vtails drv_vss 0 0

* BOND WIRES, TRACE AND MODULATOR
lbond_p padp trace_inp 1n
lbond_n padn trace_inn 1n
xtrace trace_inp trace_inn modp modn 0 trace
rmodp modp vhv_board 45
rmodn modn vhv_board 45
cmodp modp 0 150f
cmodn modn 0 150f

.options klu

.control
set num_threads=1
tran 25p 340n 0 100p

* LEVELS AT THE END OF EACH RUN
let vmod = v(modp) - v(modn)
meas tran one_level avg vmod from=250n to=260n
meas tran zero_level avg vmod from=330n to=340n
let lf_vppd = one_level - zero_level
print lf_vppd

* SLICE CURRENT OVER THE LAST TWO RUNS
meas tran tail_current avg i(vtails) from=180n to=340n
let slice_current_ma = 1000*tail_current/25
print slice_current_ma
.endc
.end

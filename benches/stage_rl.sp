Kamrail drawn output stage alone: differential return loss at the pads, driver enabled

* The stage's neighbours are fixed parts of this deck: the two pads, the 45 ohm line as the port, the
* bias block's divider for vb and a replica of one slice tail for vbn, and held gate levels as the
* predriver and drv_ctrl give them with FFE code 0 and C2 code 0 (the register defaults).
.include $ROOT/circuits/txpad.sp
.param vdd=1.2 vhv=4.0

* SUPPLIES
vhvs vhv_board 0 {vhv}
lbond_vhv vhv_board vhv 1n
vdds vdd 0 {vdd}

* BIAS
* vb: the bias block's 10k over 8.2k divider on vhv (0.45 vhv, 4.5 kohm) and its 25 pF.
vvb vb_src 0 {0.45*vhv}
rvb vb_src vb 4.5k
cvb vb 0 25p
* vbn: one slice tail's 35 units as a diode at 1.75 mA.
itail vdd vbn 1.75m
xrep vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=35
cvbn vbn 0 20p

* GATES
* Main switch gates hold a one at CML levels through 100 ohm, as the predriver gives them; the post
* slices are disabled (FFE 0) with their gates held the same way.
vin_hi in_hi 0 {vdd}
vin_lo in_lo 0 {vdd - 0.6}
rinmp in_hi inmp 100
rinmn in_lo inmn 100
rinpp in_hi inpp 100
rinpn in_lo inpn 100
* Enables as drv_ctrl gives them with drv_en high and FFE 0; C2 switch gates at the level shifter's low
* rail, a threshold under vb.
ven_main en_main 0 {vdd}
venb_main enb_main 0 0
ven en_off 0 0
venb enb_on 0 {vdd}
vsw sw_off 0 {0.45*vhv - 0.7}

* STAGE AND PADS
xstage inmp inmn inpp inpn en_main enb_main
+ en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off
+ enb_on enb_on enb_on enb_on enb_on enb_on enb_on enb_on enb_on enb_on
+ sw_off sw_off sw_off vbn vb vgp vgn outp outn vhv 0 drv_stage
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
ac lin 80 10meg 800meg
let zdiff = (v(padp) - v(padn))/((i(vportn) - i(vportp))/2)
let zdiff_re = real(zdiff)
let zdiff_im = imag(zdiff)
wrdata rl_enabled.dat zdiff_re zdiff_im
.endc
.end

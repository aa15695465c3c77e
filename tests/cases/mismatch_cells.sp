.subckt dcc_adjust inp inn outp outn code0 code1 code2 code3 code4 code5 vbn vdd vss
xramp_p rn inp tail vss sg13_lv_nmos w=4u l=0.13u  ; ramp pair
xramp_n rp inn tail vss sg13_lv_nmos w=4u
+ l=0.13u mm_ok=1
xload vdd rp vss rppd w=2u l=5.9u
xbit0 rn rp code0 vcell vdd vss dcc_adjust_bit cells=1
xcap rp vss cap_cmim w=16u l=16u
.ends dcc_adjust

.subckt dcc_adjust_bit on op code vcell vdd vss cells=1
xcell src vcell vss vss sg13_lv_nmos w=1u l=1u m={cells}
.ends dcc_adjust_bit

.subckt clkbuf inp inn outp outn vbn vdd vss
xp outn inp tail vss sg13_lv_nmos w=8u l=0.13u
rload vdd outn 140
.ends clkbuf

.subckt mux21 dep den dop don clkp clkn outp outn vbn vdd vss
xsel outp clkp tail vss sg13_lv_nmos w=4u l=0.13u
.ends mux21

.subckt clkdiv_front clkp clkn clk400c vbn vdd vss
xin clk400c clkp vss vss sg13_lv_nmos w=1u l=0.13u
xinp clk400c clkp vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends clkdiv_front

.subckt duty_sense clkp clkn chop half avgp avgn vdd vss
xlim_p limn clkp limtail vss sg13_lv_nmos w=16u l=0.5u ng=4
xlim_rp vdd limp vss rppd w=10u l=77u
xtg midp inp chopb chop vdd vss duty_sense_tg
xc2p innerp vss cap_cmim w=48u l=48u
.ends duty_sense

.subckt duty_sense_tg a b on off vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u
xp a off b vdd sg13_lv_pmos w=4u l=0.13u
.ends duty_sense_tg

.subckt strongarm inp inn clk q vdd vss
xinp dp inp tail vss sg13_lv_nmos w=4u l=0.26u
xbuf setb outp vdd vss strongarm_inv
.ends strongarm

.subckt strongarm_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends strongarm_inv

.subckt bias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv vss
xmirror vbn_clk vbn_clk vss vss sg13_lv_nmos w=2u l=1u
.ends bias

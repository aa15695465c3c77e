* drv_stage, extracted by Magic, cut down to the main enables' wiring
.subckt drv_stage inmp inmn inpp inpn en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 sw0 sw1 sw2 vbn vb vgp vgn outp outn vhv vss
X0 outn inmp net_3_1 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X1 net_3_1 en_main vbn vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.13u
Cw0 en_main enb_main 2e-15
Cw1 enb_main en_main 1f
Cw2 en_main vss 2.0e-14
Cw3 vss enb_main 0.01p
Cw4 en_main net_3_1 5e-16
Cw5 net_3_1 en_main 2.5e-16
Cw6 en_main vbn 4e-15
Cw7 outp en_main 1e-16
Cw8 enb_main sw0 7e-15
Cw9 sw0 sw1 9e-15
.ends drv_stage
.subckt other en_main enb_main vss
Cw0 en_main enb_main 1e-12
.ends other

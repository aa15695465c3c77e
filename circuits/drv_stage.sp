* Kamrail output stage, the drawn part of the driver: 35 unit slices, back terminations,
* cascode gate feedback (R1, R2, VG capacitors) and the C2 bank with its switches and bleed resistors.
* The enable gates, C2 level shifters, vdd-absent pull-down and decoupling are in drv_ctrl.
.subckt drv_stage inmp inmn inpp inpn en_main enb_main
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vbn vb vgp vgn outp outn vhv vss

* MAIN SLICES
xm0 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm1 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm2 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm3 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm4 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm5 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm6 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm7 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm8 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm9 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm10 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm11 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm12 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm13 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm14 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm15 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm16 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm17 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm18 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm19 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm20 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm21 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm22 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm23 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice
xm24 inmp inmn outp outn vgp vgn vbn en_main enb_main vss drv_slice

* POST SLICES
* Inputs are crossed so that a 1 on the post stream pulls outp down.
xp0 inpn inpp outp outn vgp vgn vbn en0 enb0 vss drv_slice
xp1 inpn inpp outp outn vgp vgn vbn en1 enb1 vss drv_slice
xp2 inpn inpp outp outn vgp vgn vbn en2 enb2 vss drv_slice
xp3 inpn inpp outp outn vgp vgn vbn en3 enb3 vss drv_slice
xp4 inpn inpp outp outn vgp vgn vbn en4 enb4 vss drv_slice
xp5 inpn inpp outp outn vgp vgn vbn en5 enb5 vss drv_slice
xp6 inpn inpp outp outn vgp vgn vbn en6 enb6 vss drv_slice
xp7 inpn inpp outp outn vgp vgn vbn en7 enb7 vss drv_slice
xp8 inpn inpp outp outn vgp vgn vbn en8 enb8 vss drv_slice
xp9 inpn inpp outp outn vgp vgn vbn en9 enb9 vss drv_slice

* BACK TERMINATIONS
xrtp vhv outp vss rppd w=5u l=3.2u m=4  $ 45 ohm, 4 legs for 22 mA
xrtn vhv outn vss rppd w=5u l=3.2u m=4  $ 45 ohm, 4 legs for 22 mA

* CASCODE GATE FEEDBACK
xr1p outp vgp vss rhigh w=0.5u l=54u  $ 175k, 8 uA a side
xr1n outn vgn vss rhigh w=0.5u l=54u  $ 175k
xr2p vgp vb vss rhigh w=0.5u l=7.3u   $ 24k, R2/(R1+R2) = 0.12
xr2n vgn vb vss rhigh w=0.5u l=7.3u   $ 24k
xcgp vgp vss cap_cmim w=68u l=68u     $ 6.9 pF, fast ratio near 0.12
xcgn vgn vss cap_cmim w=68u l=68u     $ 6.9 pF

* C2 BANK
xc2p0 outp vgp sw0 vss drv_c2unit
xc2p1a outp vgp sw1 vss drv_c2unit
xc2p1b outp vgp sw1 vss drv_c2unit
xc2p2a outp vgp sw2 vss drv_c2unit
xc2p2b outp vgp sw2 vss drv_c2unit
xc2p2c outp vgp sw2 vss drv_c2unit
xc2p2d outp vgp sw2 vss drv_c2unit
xc2n0 outn vgn sw0 vss drv_c2unit
xc2n1a outn vgn sw1 vss drv_c2unit
xc2n1b outn vgn sw1 vss drv_c2unit
xc2n2a outn vgn sw2 vss drv_c2unit
xc2n2b outn vgn sw2 vss drv_c2unit
xc2n2c outn vgn sw2 vss drv_c2unit
xc2n2d outn vgn sw2 vss drv_c2unit

.ends drv_stage

.subckt drv_slice inp inn outp outn vgp vgn vbn en enb vss
* SWITCHING PAIR
xswn sn inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  $ tail near 0.4 V at 1.75 mA
xswp sp inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* CASCODE PAIR
xcasn outn vgn sn vss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  $ 1.3 V gate-source at 1.75 mA
xcasp outp vgp sp vss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u

* TAIL AND GATING
xtail tail tg vss vss sg13_lv_nmos w=2u l=0.5u m=35 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 35 bias units, 1.75 mA
xpass vbn en tg vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u       $ 0.5 V of drive at ss cold
xoff tg enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ static, small
.ends drv_slice

.subckt drv_c2unit out vg sw vss
xcap out plate cap_cmim w=5.75u l=5.75u                                             $ 50 fF
xsw plate sw vg vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1.5k on, 75 ps with the unit
xbleed plate vg vss rhigh w=0.5u l=80u                                              $ 260k, holds an off plate
.ends drv_c2unit

.subckt clkbuf inp inn outp outn vbn vdd vss

* SWITCHING PAIR
Xpair_p outn inp tail vss sg13_lv_nmos w=40u l=0.13u as=12p ad=12p ps=80.6u pd=80.6u  ; full switching on 0.5 V
Xpair_n outp inn tail vss sg13_lv_nmos w=40u l=0.13u as=12p ad=12p ps=80.6u pd=80.6u
Xtail tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=108 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 5.4 mA

* LOADS
* The tail follows the 50 uA unit and not the resistor corner, so the swing is least with bcs loads at ss and 95 C.
Xload_p vdd outp vss rppd w=16u l=8.3u  ; 140 ohm, 0.56 V swing at ss with bcs loads
Xload_n vdd outn vss rppd w=16u l=8.3u

cw_outp outp vss 50f  ; 250 um to muxes, sensor, clkdiv
cw_outn outn vss 50f

.ends clkbuf

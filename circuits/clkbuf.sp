.subckt clkbuf inp inn outp outn vbn vdd vss

* SWITCHING PAIR
Xpair_p outn inp tail vss sg13_lv_nmos w=40u l=0.13u as=12p ad=12p ps=80.6u pd=80.6u  ; full switching on 0.5 V
Xpair_n outp inn tail vss sg13_lv_nmos w=40u l=0.13u as=12p ad=12p ps=80.6u pd=80.6u
Xtail tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=100 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 5 mA

* LOADS
* The duty sensor averages both outputs, so a low-level mismatch reads as duty error.
* The loads are sized for area (138 um2 each) to keep that error under 0.3% at 3 sigma.
Xload_p vdd outp vss rppd w=16u l=8.3u  ; 140 ohm, 0.6 V swing at fast
Xload_n vdd outn vss rppd w=16u l=8.3u

cw_outp outp vss 50f  ; 250 um to muxes, sensor, clkdiv
cw_outn outn vss 50f

.ends clkbuf

.subckt duty_sense clkp clkn chop half avgp avgn vdd vss

* CONTROL INVERTERS
xinv_chop_p chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static control, minimum size
xinv_chop_n chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_half_p halfb half vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_half_n halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRST SECTION
* The chop swap sits behind this section, because a swap at the clock inputs reverses the 24 mV ripple on these nodes and steps their
* difference by about 30 mV, which still left 1.5 mV at the output 100 ns later. This section carries no DC current apart from the half
* step, so its mismatch gives no offset and needs no chopping.
xr1p clkp midp vss rppd w=1u l=19.8u  ; 5.2k, loads the 140 ohm clkbuf output by 3%
xr1n clkn midn vss rppd w=1u l=19.8u
xc1p midp vss cap_cmim w=42.5u l=42.5u  ; 2.7 pF, 14 ns with the clkbuf output
xc1n midn vss cap_cmim w=42.5u l=42.5u

* HALF STEP
* The step pulls the first node on the clkp side toward vdd, the clock's own high level, so it scales with the swing as the LSB does.
* It is added ahead of the chop swap and so always reads as a higher duty of clkp. The n side carries an equal path that stays off.
xhalf_p midp hp vss rhigh w=0.5u l=208u  ; 615k, 0.5 LSB against the 5.3k first section
xhalf_n midn hn vss rhigh w=0.5u l=208u
xsw_hp hp halfb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; on resistance under 1% of the rhigh
xsw_hn hn vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matches the leakage of xsw_hp

* CHOP SWAP
xtg_pp midp inp chopb chop vdd vss duty_sense_tg
xtg_nn midn inn chopb chop vdd vss duty_sense_tg
xtg_pn midp inn chop chopb vdd vss duty_sense_tg
xtg_np midn inp chop chopb vdd vss duty_sense_tg

* SECOND SECTION
xr2p inp innerp vss rppd w=1u l=24.1u  ; 6.3k, 7.2k with the swap
xr2n inn innern vss rppd w=1u l=24.1u
xc2p innerp vss cap_cmim w=25u l=25u  ; 0.94 pF, 6.9 ns
xc2n innern vss cap_cmim w=25u l=25u

* THIRD SECTION
xr3p innerp avgp vss rppd w=1u l=111u  ; 29k
xr3n innern avgn vss rppd w=1u l=111u
xc3p avgp vss cap_cmim w=16u l=16u  ; 0.38 pF, 12 ns with the wire and comparator
xc3n avgn vss cap_cmim w=16u l=16u

cw_avgp avgp vss 20f  ; 100 um to the comparator
cw_avgn avgn vss 20f
.ends duty_sense

* Transmission gate, on while on is high
.subckt duty_sense_tg a b on off vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.6k to 1.3k over the corners, small against the 6.3k second resistor
xp a off b vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends duty_sense_tg

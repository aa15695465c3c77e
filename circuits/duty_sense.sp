.subckt duty_sense clkp clkn chop half avgp avgn vdd vss

* CONTROL INVERTERS
xinv_chop_p chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_chop_n chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_half_p halfb half vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_half_n halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CHOP SWAP
xtg_pp clkp inp chopb chop vdd vss duty_sense_tg
xtg_nn clkn inn chopb chop vdd vss duty_sense_tg
xtg_pn clkp inn chop chopb vdd vss duty_sense_tg
xtg_np clkn inp chop chopb vdd vss duty_sense_tg

* FIRST SECTION
xr1p inp midp vss rppd w=1u l=38u  ; 10k
xr1n inn midn vss rppd w=1u l=38u
xc1p midp vss cap_cmim w=52u l=52u  ; 4 pF, 40 ns
xc1n midn vss cap_cmim w=52u l=52u

* SECOND SECTION
xr2p midp avgp vss rppd w=1u l=77u  ; 20k
xr2n midn avgn vss rppd w=1u l=77u
xc2p avgp vss cap_cmim w=36u l=36u  ; 2 pF, 40 ns
xc2n avgn vss cap_cmim w=36u l=36u

* HALF STEP
* The step pulls the first node of the filter that carries clkp toward vdd, the clock's own high level, so it scales with the swing as the LSB does.
* With chop high that filter is the n side, so the step follows the clock through the swap and survives a chopped pair.
xhalf_p midp hp vss rhigh w=0.5u l=560u  ; 1.7 Meg, 1.6 mV at 0.6 V swing
xhalf_n midn hn vss rhigh w=0.5u l=560u
xsw_hp1 hp halfb hp2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw_hp2 hp2 chop vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw_hn1 hn halfb hn2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw_hn2 hn2 chopb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

cw_avgp avgp vss 20f  ; 100 um to the comparator
cw_avgn avgn vss 20f
.ends duty_sense

* Transmission gate, on while on is high
.subckt duty_sense_tg a b on off vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 k against 10k
xp a off b vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends duty_sense_tg

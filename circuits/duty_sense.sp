.subckt duty_sense clkp clkn chop half avgp avgn vdd vss

* CONTROL INVERTERS
xinv_chop_p chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static control, minimum size
xinv_chop_n chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_half_p halfb half vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_half_n halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOCAL BIAS
* The subcircuit has no bias input. xref_m1's gate-source voltage across xref_r sets the current, so the limiter swing
* on its rppd load follows a threshold rather than vdd. It moves about 10% between slow and fast, against 25% with the
* earlier resistor-fed diode, which lifts the sensor gain at slow.
* Every clock crossing kicks nbias through the gate-drain capacitance of the limiter tail, and without the
* capacitor the rectified kick moved the sensor's zero by about 0.2 LSB.
xref_m1 refgate refsrc vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_m2 refdrain refgate refsrc vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; wide, so refgate leaves headroom for xref_p2 at slow
xref_r refsrc vss vss rppd w=0.5u l=86u  ; 45k, 9 uA at tt
xref_p1 refdrain refdrain vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xref_p2 refgate refdrain vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xref_p3 nbias refdrain vdd vdd sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 18 uA into the diode
* The loop also holds with no current, so a weak device pulls refgate up at power-on. It adds well under 1% to xref_m1.
xref_start refgate vss vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xbias_d nbias nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_c nbias vss cap_cmim w=30u l=30u  ; 1.35 pF

* LIMITER
* The sensor averages the limiter's switched tail current rather than the clock voltage, so the unequal high and low
* levels and edge shapes that the trim leaves on the mux clock do not reach the average. A resistor tail would follow
* the higher gate, and the two high levels differ by 7 to 10 mV after the trim, so the tail is a current source.
* The pair is kept small. Its gate and junction charge, moved at every clock edge, lands on the side that conducts at
* that moment, so with unequal rising and falling edges it reads as duty. At 16u/0.5u the sensor's zero lay 0.18 LSB
* under the crossings' zero. An offset of the pair reaches the duty through the steep clock edge at about 0.05 LSB a mV,
* so its 3.9 mV sigma stays small against the spread of the clock path.
xlim_p limn clkp limtail vss sg13_lv_nmos w=8u l=0.25u ng=2 as=0.8p ad=0.75p ps=10u pd=9u  ; W/L of 32 keeps the full switching
xlim_n limp clkn limtail vss sg13_lv_nmos w=8u l=0.25u ng=2 as=0.8p ad=0.75p ps=10u pd=9u
xlim_tail limtail nbias vss vss sg13_lv_nmos w=2u l=1u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.27 mA
xlim_rp vdd limp vss rppd w=10u l=77u  ; 2k, 0.55 V swing at tt, 770 um2 because its mismatch is not chopped
xlim_rn vdd limn vss rppd w=10u l=77u
xc0p limp vss cap_cmim w=43u l=43u  ; 2.8 pF, 5.6 ns with the load
xc0n limn vss cap_cmim w=43u l=43u

* HALF STEP
* The step lifts the p-side limiter output toward vdd, so it reads as a higher duty at either chop setting. The string is
* 128 times the limiter load in the same rppd, so the step stays 0.5 LSB whatever the sheet resistance and the swing.
xhalf_p limp hp vss duty_sense_string32  ; 256k
xhalf_n limn hn vss duty_sense_string32
xsw_hp hp halfb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; on resistance under 1% of the string
xsw_hn hn vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matches the leakage of xsw_hp

* FIRST SECTION
xr1p limp midp vss rppd w=0.5u l=34.5u  ; 18k, nine times the load to keep the first two poles apart
xr1n limn midn vss rppd w=0.5u l=34.5u
xc1p midp vss cap_cmim w=9u l=9u  ; 0.12 pF, cut by the added gate capacitance of the larger buffer pair
xc1n midn vss cap_cmim w=9u l=9u

* CHOP SWAP
* The swap sits behind the first section. At the limiter outputs a change of chop would reverse tens of millivolts of
* 400 MHz ripple, which settles more slowly than a decision allows.
xtg_pp midp inp chopb chop vdd vss duty_sense_tg
xtg_nn midn inn chopb chop vdd vss duty_sense_tg
xtg_pn midp inn chop chopb vdd vss duty_sense_tg
xtg_np midn inp chop chopb vdd vss duty_sense_tg

* BUFFER
* The buffer isolates the last two sections from the first two, so that the four poles stay close together. An RC ladder
* without it spreads them and needed about 75 ns to settle at the slow passives. Its offset lies behind the swap and is
* chopped out. The stage inverts, so each input drives the opposite output.
xbuf_tail buftail nbias vss vss sg13_lv_nmos w=2u l=1u m=19 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.34 mA
xbuf_p innern inp bufsp vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u  ; 16 um2, 1 mV offset sigma
xbuf_n innerp inn bufsn vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xbuf_sp bufsp buftail vss rppd w=6u l=23u  ; 1k, gain near 0.85
xbuf_sn bufsn buftail vss rppd w=6u l=23u
xbuf_rp vdd innerp vss rppd w=6u l=31.2u  ; 1.34k, output near 0.95 V for the comparator, 187 um2 for 0.3% mismatch
xbuf_rn vdd innern vss rppd w=6u l=31.2u
xc2p innerp vss cap_cmim w=48u l=48u  ; 3.5 pF, 4.6 ns
xc2n innern vss cap_cmim w=48u l=48u

* LAST SECTION
xr3p innerp avgp vss rppd w=1u l=26.5u  ; 6.9k
xr3n innern avgn vss rppd w=1u l=26.5u
xc3p avgp vss cap_cmim w=19u l=19u  ; 0.54 pF, cut by the preamplifier gates to hold the settling at slow
xc3n avgn vss cap_cmim w=19u l=19u

cw_avgp avgp vss 20f  ; 100 um to the comparator
cw_avgn avgn vss 20f
.ends duty_sense

* Transmission gate, on while on is high
.subckt duty_sense_tg a b on off vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives only the buffer gates
xp a off b vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends duty_sense_tg

* Eight rppd segments of 8k in series
.subckt duty_sense_string8 a b vss
xs1 a s1 vss rppd w=0.5u l=15.3u
xs2 s1 s2 vss rppd w=0.5u l=15.3u
xs3 s2 s3 vss rppd w=0.5u l=15.3u
xs4 s3 s4 vss rppd w=0.5u l=15.3u
xs5 s4 s5 vss rppd w=0.5u l=15.3u
xs6 s5 s6 vss rppd w=0.5u l=15.3u
xs7 s6 s7 vss rppd w=0.5u l=15.3u
xs8 s7 b vss rppd w=0.5u l=15.3u
.ends duty_sense_string8

.subckt duty_sense_string32 a b vss
xq1 a q1 vss duty_sense_string8
xq2 q1 q2 vss duty_sense_string8
xq3 q2 q3 vss duty_sense_string8
xq4 q3 b vss duty_sense_string8
.ends duty_sense_string32

.subckt mux21 dep den dop don clkp clkn outp outn vbn vdd vss

* TAIL
xtail tail vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  ; 2 mA, 40 bias units

* CLOCK PAIR
* The pair's offset turns into even/odd at 1.1 ps a mV, so it is sized for matching against the load it puts on clkbuf
* (228 fF a mux, 68 fF at 48u/0.13u). At 0.26 um the kit's length mismatch, which does not scale with area, no longer counts.
xclke even clkp tail vss sg13_lv_nmos w=96u l=0.26u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u  ; 25 um2, 0.78 mV sigma, W/L kept for tail headroom
xclko odd clkn tail vss sg13_lv_nmos w=96u l=0.26u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u  ; matched to even side

* DATA PAIRS
* Each on data gate's threshold sets the level of its half's node under the clock pair, which moves the clock pair's
* crossing. The longer gate cuts that offset by the square root of 2 at the same width and overlap capacitance.
xdatep outn dep even vss sg13_lv_nmos w=48u l=0.26u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; CMOS gate, 0.12 V drop at 2 mA
xdaten outp den even vss sg13_lv_nmos w=48u l=0.26u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; CMOS gate, 0.12 V drop at 2 mA
xdatop outn dop odd vss sg13_lv_nmos w=48u l=0.26u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; CMOS gate, 0.12 V drop at 2 mA
xdaton outp don odd vss sg13_lv_nmos w=48u l=0.26u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; CMOS gate, 0.12 V drop at 2 mA

* CROSS CAPACITORS
* Each output takes the complement of every data gate that drives it through a capacitor near the off device's
* gate-drain capacitance (18 fF). A CMOS data edge then no longer kicks the output past vdd.
xnep dep outp cap_cmim w=3.3u l=3.3u  ; 17 fF, against den on xdaten
xnen den outn cap_cmim w=3.3u l=3.3u  ; against dep on xdatep
xnop dop outp cap_cmim w=3.3u l=3.3u  ; against don on xdaton
xnon don outn cap_cmim w=3.3u l=3.3u  ; against dop on xdatop

* LOADS
xloadp vdd outp vss rppd w=3u l=3.8u  ; 0.63 V swing at bcs
xloadn vdd outn vss rppd w=3u l=3.8u  ; 0.63 V swing at bcs
cw_outp outp vss 10f  ; 50 um to predrv
cw_outn outn vss 10f  ; 50 um to predrv

.ends mux21

.subckt mux21 dep den dop don clkp clkn outp outn vbn vdd vss

* TAIL
xtail tail vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  ; 2 mA, 40 bias units

* CLOCK PAIR
* The pair's offset turns into even/odd at 1.1 ps a mV. A larger pair (72u or 96u at 0.26u) matched better, but while
* drv_en holds the tail off its gate capacitance pumps the floating even and odd nodes up to 1.35 and 1.38 V at fast,
* past the sg13_lv limit across the data gates.
xclke even clkp tail vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; triode when on, leaves tail headroom
xclko odd clkn tail vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; matched to even side

* DATA PAIRS
xdatep outn dep even vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; CMOS gate, 0.1 V drop at 2 mA
xdaten outp den even vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; CMOS gate, 0.1 V drop at 2 mA
xdatop outn dop odd vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; CMOS gate, 0.1 V drop at 2 mA
xdaton outp don odd vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; CMOS gate, 0.1 V drop at 2 mA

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

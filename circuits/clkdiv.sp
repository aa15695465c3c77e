.subckt clkdiv_front clkp clkn clk400c vbn vdd vss
* The stage that clkbuf drives and the clk400c driver. Benches that read no divided clock take it alone as
* clkdiv's load on clkp and clkn.

* CML TO CMOS
* A plain mirror load would hold the output low level at the tail node, near 0.6 V.
* The pull-down therefore comes through a second mirror, and the output swings rail to rail.
xtail tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 100 uA, two vbn units
xinp up clkp tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switches fully on 0.6 V swing
xinn dn clkn tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadp up up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror input, 100 uA
xloadn dn dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpull cmos up vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 200 uA pull-up, ratio 2
xcross sink_gate dn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinkd sink_gate sink_gate vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 200 uA at low overdrive
xsink cmos sink_gate vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CLOCK DRIVER
xi1n cmos_b cmos vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small load on slow node
xi1p cmos_b cmos vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n clk400c cmos_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; ser42 clock and wire
xi2p clk400c cmos_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_clk400c clk400c vss 20f  ; 100 um to ser42
.ends clkdiv_front

.subckt clkdiv clkp clkn rst clk400c clk200 clk100 vbn vdd vss

* INPUT STAGE AND CLK400C DRIVER
xfront clkp clkn clk400c vbn vdd vss clkdiv_front

* DIVIDE BY TWO
xhalf clk400c rst half_b vdd vss clkdiv_toggle
xb2n clk200 half_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; logic clock root
xb2p clk200 half_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* DIVIDE BY FOUR
xquarter clk200 rst quarter_b vdd vss clkdiv_toggle
xb4n clk100 quarter_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; comparator and word clock, 50 fF
xb4p clk100 quarter_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
cw_clk200 clk200 vss 40f  ; 200 um to ser42 and logic
cw_clk100 clk100 vss 40f  ; 200 um to comparator and logic
.ends clkdiv

* The reset gate sits in the master feedback as well as in the slave. Releasing rst while
* ck is high then leaves the output low until the next rising edge instead of raising it at once.
* Every gate is small against its load, so that its edges kick the next node little. That holds while rst
* falls as slowly as the ports note sets; a fast fall close to a falling edge of ck can take the slave pass gates past 1.32 V at fast.
.subckt clkdiv_toggle ck rst qb vdd vss

* RESET SUPPLY
* The pull-ups of both reset gates take their supply from an inverter on rst, which holds it at vss in reset.
* A pmos in series with each pull-up would leave a node floating in reset, where the edges of m2 kick it past vdd.
xrsn rst_supply rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds the node in reset against the edges of m2 and s1
xrsp rst_supply rst vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with both pull-ups

* LOCAL CLOCK
* ckd passes an always-on transmission gate so that it switches with ckb. From a second inverter it would
* lag ckb by one stage and leave m1, mf and s1 floating for that time at every edge.
xcbn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; four pass gates and the load below
xcbp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcdn ckd vdd ck vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; always on, delay of xcbn and xcbp
xcdp ckd vss ck vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlckb ckb vss cap_cmim w=1.6u l=1.6u  ; 4 fF, 50 ps clock edges at fast
xlckd ckd vss cap_cmim w=1.6u l=1.6u

* MASTER
* Pass gates have equal nmos and pmos widths, so the coupling of ckb and ckd cancels.
xt1n qb ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; open while ck low, small clock charge
xt1p qb ckd m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2n m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small against m2's load, slow edge into the nor
xm2p m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf1an mf m2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nor of m2 and rst, smallest, less gate-drain kick on mf
xf1bn mf rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf1ap mf m2 rst_supply vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xt2n mf ckd m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; open while ck high
xt2p mf ckb m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlm2 m2 vss cap_cmim w=1.6u l=1.6u  ; 4 fF, slows m2
xlmf mf vss cap_cmim w=1.6u l=1.6u  ; 4 fF, holds mf against the edges of m2

* SLAVE
xt3n m2 ckd s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; open while ck high
xt3p m2 ckb s1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqan q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; nor of s1 and rst, two and a half times its input into xqin
xqbn q rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqap q s1 rst_supply vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqin qb q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; three times its input into the output buffer
xqip qb q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt4n qb ckb s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; open while ck low
xt4p qb ckd s1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xls1 s1 vss cap_cmim w=1.8u l=1.8u  ; 5 fF, holds s1 against the clock charge of two gates
.ends clkdiv_toggle

# Lighter loads, matched outputs and the logic gates

The third attempt kept the small gates of the previous one and took back half of their load, so that the cells meet their timing at slow. Every loaded inverter of ser42 now carries 4 fF (about 7 fF with the next gate) instead of 7 fF, the local clocks 4 fF instead of 10 fF, and the latch nodes and the mux drivers no added load. In clkdiv the toggle's local clock, m2 and mf carry 4 fF, s1 5 fF, and the output inverter of each toggle is 1/2 um. The mux21 cross capacitors stay.

Further changes came from the runs of this attempt and from the stress bench's case for the CMOS cells:

- q of each ser42 latch lags qb by one loaded inverter, about 50 ps at fast. The complementary mux inputs then switched apart, and the floating common source of a mux pair, while drv_en held its tail off, was kicked 57 to 76 mV past vdd. The chains from qb to the mux now pass a loaded always-on gate of the same delay (ser42_match).
- d0 to d3 each carry 20 fF in ser42. The kit flops that drive them overshot 74 mV into the light load of the small pass gates, and the load restores the input hold margin at c2 (150 ps at fast against 148 ps before).
- rst_supply in clkdiv is held in reset by a 2 um nmos instead of 0.5 um. The edges of m2 and s1 had pulled it 72 mV below vss through the pmos of both reset gates.
- The strongarm latch outputs carry 4 fF each, and set and setb 10 fF each. outp and outn had been kicked 54 mV past vdd by the other output's precharge, and q and qb about 60 mV below vss by the edges of set and setb.
- The enable NAND gates of drv_ctrl take the source of their pull-down from an inverter on the post-tap enable instead of a second nmos in series. With drv_en low, each edge of the enable kicked the node between the two nmos below vss, and the output nmos saw 1.458 V drain-source at fast.
- The same gates take drv_en from en_main, the buffered copy that the main tails load. Five enables switching at once, as an FFE write does, coupled through the gates' input devices and lifted the logic's drv_en wire to 1.374 V at fast (1.407 V once the NAND had its inverter).

## Results

The CMOS cells were measured in the scratch deck of the sg13_lv stress note at fast with a 2 ps step, with 10 fF on d0 to d3 and before the last three changes, which that deck hardly exercises:

| Block | Peak sg13_lv voltage before | After |
|---|---|---|
| ser42 | 1.359 V (xpo_latch forward inverter, gate-source) | 1.310 V (xmob2 nmos, drain-source) |
| mux21 | 1.358 V (post mux xdatep, gate-drain) | 1.290 V (xdatep, gate-source) |
| clkdiv | 1.351 V (xquarter reset gate nmos, drain-source) | 1.307 V (the same device) |
| strongarm | 1.314 V (output inverter, gate-source) | 1.308 V (the same device) |
| drv_ctrl logic | 1.281 V | 1.280 V |

| Largest excursion past a rail | Before | After |
|---|---|---|
| mux21 outputs | +99 mV | +20 mV |
| ser42 internal nodes | +99, -53 mV | +38, -33 mV |
| clkdiv internal nodes | +89, -69 mV | +44, -29 mV |
| ser42 outputs (mux inputs) | +56, -40 mV | +40, -24 mV |
| strongarm outputs | +54 mV | +47 mV |
| d0 to d3 (the bench's kit flops) | +69 mV | +46 mV |

The same deck with the stress bench's 50 ps largest step reads 1.326 V in clkdiv and 1.321 V in ser42, 12 to 19 mV above the 2 ps figures.

The stress bench at fast on the final cells (`signoff sim signoff/kamrail.toml stress --corner fast`, schematic blocks with the extracted stage) gave:

| Case | Before | After |
|---|---|---|
| CMOS cells, 2 ps step | 1.458 V (drv_ctrl xen5.xna, drain-source) | 1.314 V (strongarm xbuf_n nmos, gate-source) |
| lane PRBS7, 50 ps step | 1.401 V (clkdiv xquarter.xt2p, gate-drain) | 1.334 V (clkdiv xquarter.xqin, gate-drain) |
| drv_en falling | 1.293 V | 1.283 V |
| driver end, C2 0 to 7 at FFE 0 / 10 | 1.283 / 1.278 V | 1.283 / 1.278 V |

The lane case runs at a 50 ps step. The scratch deck, with the same stimulus over its first 60 ns, reads 1.310 V at most at 2 ps and 1.326 V at 50 ps, so most of the excess over 1.32 V is the step.

div_tb passes at every corner with all 317 bits. The hold margins are those of the Block figures note: every internal margin grew, the input margin at c2 is 150 ps at fast (148 ps before), and the post stream still follows the main stream by exactly one UI. The output transitions at slow now lie 198 ps before the selected phase of the mux (485 ps before), and at tt and fast 500 and 482 ps. The lane (`signoff sim signoff/kamrail.toml lane --corner NAME --at bitrate_gbps=0.8 --at duty_error=0`, schematic blocks with the extracted stage) gave:

| Lane, 127 bits of PRBS7 | tt | slow | fast |
|---|---|---|---|
| Bit errors | 0 | 0 | 0 |
| Eye height / width | 1.481 Vppd / 0.969 UI | 1.576 Vppd / 0.969 UI | 1.383 Vppd / 0.969 UI |
| Even/odd | 3.6 ps | 2.1 ps | 3.4 ps |
| Power | 221.2 mW | 209.0 mW | 234.5 mW |
| Model against lane eye height | 1.28% | 0.73% | 2.01% |

At slow the eye height was 1.58 Vppd before the change, so it fell by about 0.3%. The tt eye was 1.48 Vppd before.

## What remains

The sg13_lv row is still missed at fast, at 1.334 V in the lane case, which reads the kicks at a 50 ps step. At a converged step every device of the cells stays at or under 1.314 V. No node is yet within 20 mV of its rail at fast. The largest excursions are 40 to 47 mV past vdd at the ser42 outputs, the strongarm outputs, mf in clkdiv and the inputs from the logic. An inverter at a fan-out of four overshoots about 35 mV at fast, so a further step needs gates small against their loads everywhere, and that costs latency that the slow corner no longer has.

# Floating stack nodes in ser42, strongarm and clkdiv

The stress bench found sg13_lv devices of the lane at 1.39 to 1.49 V drain-source at typical and up to 1.55 V at fast, against the specification's 1.32 V. All of them sat next to the middle node of a two-device stack: the clocked inverters of ser42 (input, selector and keeper stages), the pmos stacks of the NOR SR latch in strongarm, and the pmos stacks of the two reset NOR gates in clkdiv_toggle. While the outer device is off, the middle node floats, and the gate edges of the inner device push it 0.2 to 0.3 V past the rail until its junction clamps. The device beside it then carries vdd plus that kick. In clkdiv_toggle this happened in reset, while rst held one device of each stack off and m2 still toggled.

Two smaller effects of the same kind showed up once the stacks were gone:

- A transmission gate holds a high level through its pmos and a low level through its nmos. The true clocks of ser42 and clkdiv_toggle came from a second inverter and lagged their complements by one stage, so at every edge one level was held by neither gate for that time and was kicked up to 0.1 V past the rail.
- In strongarm, dp and dn were precharged to vdd. Their rise at the start of precharge lifted the held output 0.13 V above vdd at fast through the gate of the latch nmos.

## Fix

- ser42: every clocked inverter is replaced by a transmission gate. A latch is an input gate, two inverters (q = d, qb = not d, as before) and a weak feedback gate from q. The DDR selectors are two gates into one node and an inverter, so the main latches now hold the complement of each bit and the me and mo driver chains start from the latch complement. c2 and c4 pass an always-on transmission gate whose delay matches the inverter that makes c2b and c4b, and that inverter is twice as wide. xdelay1 and the forward inverter of each latch are half width, which slows the edges that would otherwise kick the next output past the rail.
- strongarm: the SR latch is ratioed. set and setb each drive one nmos that pulls one side of a weak cross-coupled pair low. dp and dn have no precharge device and charge through the latch nmos to a threshold below vdd. The outp and outn precharge devices are 0.5 um wide.
- clkdiv: the pull-ups of both reset gates in clkdiv_toggle take their supply (rst_supply) from an inverter on rst, which holds it at vss in reset, so each gate needs one pmos. ckd comes from ck through an always-on transmission gate, and the master feedback gate xt2 is doubled to load mf. The reset check of div_tb (the first clk400c edge after release raises clk200 and clk100) passes at every corner.

No node of the three cells now sits between two off devices. The input pair and tail of strongarm still form a stack, but the input pair holds tail during precharge, and it never goes more than 0.03 V below vss or closer than 0.25 V to vdd.

## Results

We ran `benches/unit/div_tb.sp` (clkdiv and ser42) and `benches/unit/sense_tb.sp` (strongarm) on the schematic at tt, slow and fast, with ideal supplies and the benches' own time step (20 ps at most). Probes were added to scratch copies of the benches only. They read the peak gate-source, gate-drain and drain-source voltage of every device and the extremes of every internal node of the three cells.

| Peak lv terminal voltage | tt | slow | fast |
|---|---|---|---|
| ser42 before / after | 1.437 / 1.290 V | 1.360 / 1.244 V | 1.507 / 1.339 V |
| clkdiv before / after | 1.391 / 1.276 V | 1.318 / 1.263 V | 1.461 / 1.322 V |
| strongarm before / after | 1.395 / 1.255 V | 1.315 / 1.196 V | 1.469 / 1.318 V |

| Largest excursion past a rail (above vdd, below vss) | tt | slow | fast |
|---|---|---|---|
| ser42 stack nodes before | +0.256, -0.244 V | +0.235, -0.204 V | +0.277, -0.239 V |
| clkdiv stack nodes before | +0.192 V | +0.179 V | +0.200 V |
| strongarm NOR stack nodes before | +0.195 V | +0.175 V | +0.209 V |
| ser42 internal nodes after | +0.081, -0.047 V | +0.087, -0.050 V | +0.079, -0.047 V |
| clkdiv internal nodes after | +0.076, -0.058 V | +0.073, -0.130 V | +0.062, -0.062 V |
| strongarm internal nodes after | +0.055, -0.054 V | +0.052, -0.056 V | +0.058, -0.051 V |

The -0.130 V at slow is mf at reset release. While rst crosses mid-supply, mf is held only by a half-on xf1bn and the falling edge of m2 pulls it below vss once.

| div_tb figure, before / after | tt | slow | fast |
|---|---|---|---|
| clkp to clk400c | 218 / 246 ps | 271 / 310 ps | 183 / 204 ps |
| clk400c to clk200 | 345 / 335 ps | 484 / 474 ps | 249 / 239 ps |
| Worst distance of an output transition from its selected phase | 486 / 499 ps | 444 / 485 ps | 377 / 385 ps |
| Bit errors (317 checked) | 0 / 0 | 0 / 0 | 0 / 0 |
| clkdiv / ser42 supply current | 0.29, 0.12 / 0.31, 0.10 mA | 0.26, 0.11 / 0.28, 0.10 mA | 0.31, 0.13 / 0.33, 0.11 mA |

clkp to clk400c is 20 to 40 ps longer because clk400c now drives the c4 network of ser42 through the pass gate. The hold margins below were read from waveforms of the same bench with a 5 ps step, as the time from the later of the two clock crossings that shut a gate to the next crossing of its data input, both at mid-supply.

| Hold margin, before / after | tt | slow | fast |
|---|---|---|---|
| d0 to d3 at the clk200 gates | 115 / 205 ps | 165 / 293 ps | 84 / 148 ps |
| odd_delayed into xmo_latch | 89 / 176 ps | 125 / 245 ps | 65 / 127 ps |
| me into xpo_latch | 166 / 208 ps | 232 / 290 ps | 122 / 151 ps |
| mo into xpe_latch | 181 / 195 ps | 251 / 275 ps | 131 / 139 ps |
| even and odd into the main latches | 351 / 381 ps | 496 / 543 ps | 254 / 272 ps |

The comparator decided 16 of 16 at +-1 mV at every corner. In the 113 clk100 cycles of each sense_tb run q crossed mid-supply at most once, so it held every decision for a whole cycle. clk100 to q is 412 to 531 ps at tt, 638 to 805 ps at slow (771 to 843 ps before) and 282 to 365 ps at fast (344 to 381 ps before). The characterisation's comparator staircase (0.1 mV steps, no mismatch) gave an offset and a hysteresis of at most 0.05 mV before and after. The kickback on the sensor grew (whole ripple 0.57 to 0.74 mV at tt and 0.50 to 1.18 mV at slow), while the sampled ripple moved from 0.043 to 0.050 mV at tt and from 0.028 to 0.050 mV at slow. clk_tb, which loads the clock path with clkdiv, gave the same trim figures as before within 0.004% of duty.

## What remains

At fast the cells still reach 1.32 to 1.34 V, and ser42 has 28 devices above 1.32 V. These are gate-drain kicks of lightly loaded nodes, not floating nodes. The largest sit in xpo_latch and xmo_latch, whose inputs me and odd_delayed overshoot by 0.06 V, and in the ser42 output drivers, where the mux21 inputs kick me to pob 0.06 to 0.07 V above vdd. The output figure is the same as before the change. The peaks depend on the time step. With a 2 ps maximum step, div_tb at fast gave 1.358 V after and 1.515 V before.

The lane adds supply bounce. Its vdd comes through a 1 nH bond wire with no decoupling, and in the stress run before this change vdd reached 1.326 V at fast and 1.247 V at tt. At fast, every device across vdd and vss is above 1.32 V from that alone. The lane and the stress bench were not run with the new cells.

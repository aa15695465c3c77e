# Mux headroom

The first mux21 had 16 um clock and data devices and gave 0.55 V of swing at typical, with 1.69 mA of its 2 mA tail. Its output low level sits only about 0.6 V above ground, and the data, clock and tail devices must all fit below it, so the tail was pushed near the linear region at 0.21 V. The clock and data devices are now 48 um, so both work in triode with about 0.1 V across each when on, and the tail node sits at 0.37 V typical and 0.28 V slow. The load was raised to about 350 ohm so the swing stays above 0.55 V with bcs resistors. The swing is now 0.63 V fast, 0.67 V typical and 0.69 V slow.

The figures are from `benches/unit/cml_tb.sp` on the schematic.

# Mux even/odd skew under mismatch

## What was seen

`make mux-skew` (10 mismatch samples at slow, schematic muxes and predrivers, extracted output stage) gave the main path's clock-edge even/odd a mean of -0.78 ps and a sigma of 3.25 ps, 10.5 ps at |mean| + 3 sigma, and 10.3 ps for the post path, against the 5 ps line of the even/odd budget (Kamrail architecture, Clocking and duty correction). The worst reading on a 1010 segment of either phase was 13.6 and 14.7 ps.

## Cause

We drew mismatch in one device group at a time, on copies of the mux_skew deck with mm_ok=0 on every other kit device (the method of the mismatch bench), and read the same figures. The clock-edge skew s is the mean of the two phases' readings and the ones-minus-zeros term p is half their difference, as the bench splits them.

| Group with mismatch alone (48u/0.13u clock and data pairs) | Seeds | s sigma, main / post | p sigma, main / post |
|---|---|---|---|
| mux clock pair | 1 to 8 | 2.53 / 4.29 ps | 0.03 / 0.02 ps |
| mux data pairs | 1 to 6 | 0.20 / 0.10 ps | 0.23 / 0.34 ps |
| predrv | 1 to 6 | 0.09 / 0.07 ps | 2.49 / 2.38 ps |
| bias, drv_ctrl, drv_stage, txpad | 1 to 6 | 0.05 / 0.04 ps | 0.03 / 0.03 ps |

The clock pair carries the even/odd skew, and the predriver and the mux loads carry p, which does not depend on the clock phase. Edits without mismatch give the sensitivities. A 5 mV source in series with xclke's gate moves s by -5.6 ps, so s follows the clock pair's offset at 1.1 ps a mV, which is four times the offset over the 3.8 mV/ps slope of the differential clock at the pins. A clock device 2 nm longer moves s by +2.0 ps at l=0.13u and by under 0.2 ps at l=0.26u. The kit draws that length mismatch (2 nm at one sigma) once for a device whatever its area, so at 0.13 um it weighed as much as the threshold offset of the 6.2 um2 pair.

The clock pair's gate area sets the mux clock load on clkbuf, so its threshold share falls only as the square root of that load. A larger clock pair also makes s follow the data pairs more. Their thresholds set the levels of the even and odd nodes, under the clock pair's drains, and a 5 mV offset in xdatep moved s by -0.43 ps with the 48u/0.13u clock pair and by -1.04 ps with a 96u/0.26u one. With that pair the data pairs alone gave 0.89 / 0.47 ps of s sigma (seeds 1 to 9) against the clock pair's 1.05 / 1.44 ps.

| Clock pair (data 48u/0.13u), no mismatch | Clock load a mux | s a mV at xclke | s a mV at xdatep | s a nm of xclke length |
|---|---|---|---|---|
| 48u/0.13u | 68 fF | 1.10 ps | 0.085 ps | 1.04 ps |
| 72u/0.26u | 173 fF | 1.13 ps | 0.166 ps | 0.09 ps |
| 96u/0.26u | 228 fF | 1.18 ps | 0.204 ps | 0.13 ps |
| 48u/0.39u | 173 fF | 1.09 ps | 0.153 ps | 0.19 ps |
| 40u/0.5u | 185 fF | 1.13 ps | 0.156 ps | 0.26 ps |

The clock load is the charge that the bench's 140 ohm source delivers over one rising edge of clkp, over the edge's swing, for each of the two muxes.

## Attempts

Every run is `make mux-skew JOBS=3` at slow with the same ten seeds, on the schematic muxes and predrivers. The figures are |mean| + 3 sigma. The stress bench ran at fast on each changed design (`signoff sim signoff/kamrail.toml stress --corner fast`), where the row's margin was 5.7 mV.

| Attempt | Change | s main | s post | Worst main / post | Highest sg13_lv figure at fast | Result |
|---|---|---|---|---|---|---|
| 0 | none (48u/0.13u clock and data pairs) | 10.55 ps | 10.33 ps | 13.55 / 14.72 ps | 1.314 V (ser42 output driver, drain-source, clean-clone CI run) | the starting point, kept |
| 1 | clock pair 72u/0.26u | 6.37 ps | 5.08 ps | 11.55 / 12.85 ps | 1.346 V (xdatep, gate-source, lane case) | missed both |
| 2 | clock pair 96u/0.26u | 6.03 ps | 5.01 ps | 11.83 / 13.57 ps | 1.378 V (xdatep, gate-source, lane case) | missed both |
| 3 | clock pair 96u/0.26u, data pairs 48u/0.26u | 5.50 ps | 3.93 ps | 12.07 / 14.09 ps | 1.405 V (xdatep, gate-source, lane case) | main missed by 0.5 ps, stress missed |
| 4a | tail hold, clock pair 128u/0.26u, data pairs 48u/0.26u | not run | not run | not run | 1.377 V (ser42 xpeb2 nmos, drain-source, CMOS case) | stress missed |
| 4b | tail hold, clock pair 128u/0.26u, data pairs 48u/0.13u | 5.20 ps | 3.96 ps | 11.59 / 14.33 ps | 1.316 V (clkdiv xhalf xt2p, gate-drain, lane case) | main missed by 0.2 ps |
| 4c | tail hold, clock pair 160u/0.26u, data pairs 48u/0.13u | 5.06 ps | 4.12 ps | 12.06 / 15.14 ps | not run | main missed by 0.06 ps |
| 4d | tail hold, clock pair 128u/0.26u, data pairs 36u/0.18u | 4.71 ps | 3.84 ps | 11.08 / 15.40 ps | 1.343 V (xdatep, gate-source, lane case) | stress missed |

In attempts 1 and 2 the samples moved little, because the data pairs' share grew as the clock pair's fell. Attempt 3 took the data pairs' threshold offset down by the square root of 2 at the same width and overlap capacitance. The sensitivities predict 1.33 ps of s sigma for attempt 3 (1.26 ps from the clock pair, 0.42 ps from the data pairs), where the ten seeds give 1.81 ps for the main path and 1.25 ps for the post path. Thirty seeds of attempt 3 (`signoff sim signoff/mux_skew.toml mux_skew --corner slow --samples 30`) give 4.97 ps for the main path (mean -0.26 ps, sigma 1.57 ps) and 3.69 ps for the post path, so the ten seeds draw large offsets in the main mux's clock pair.

Every larger clock pair lifted the gate-source of the main mux's data gate xdatep in the stress bench's lane case at fast past 1.32 V, to 1.346 V at 72u/0.26u and 1.378 V at 96u/0.26u, where the highest device of that case had been at 1.314 V. In the case of the CMOS cells the highest figure stayed at 1.317 V (ser42's output driver) with either clock pair, and with the 0.26 um data pairs of attempt 3 it rose to 1.381 V there. A copy of attempt 2's lane deck from the stress bench, saving the mux nodes, shows where it comes from. While drv_en is low the mux tail is off (its node sits at 1.06 V) and the even and odd nodes float, yet the clock keeps running. Each time clkp rises, the clock pair's gate capacitance lifts the floating even node to 1.377 V, above the 1.26 V supply, while me is low, so xdatep holds 1.377 V from its raised source terminal to its gate. This repeats every clock period for as long as drv_en stays low, which in the chip is all of training. A larger clock pair couples more of the clock's swing onto that node. No attempt is kept, and the 5 ps is not met. The best figure that holds every other row is the starting point's 10.55 ps (main) and 10.33 ps (post).

Attempt 3 held the other checks that were run on it. The crossed bench at tt met every row, with the range above code 32 at ss_cold 11.785% (11.717% before) and below code 32 at ff_hot 13.097% (12.741% before). The lane at slow and 0% gave 0 errors in 127 bits, an eye of 1.578 Vppd and 0.984 UI (1.577 Vppd and 0.969 UI in the clean-clone CI run of the starting point) and 210.96 mW, and at tt 0 errors, 1.484 Vppd and 223.67 mW (1.483 Vppd and 223.59 mW before). In cml_tb the mux swing rose to 0.705, 0.714 and 0.681 V at tt, slow and fast, the edges at the switch gates slowed by 2 to 4 ps to at most 143 ps, and the clock to predriver delay grew by 37 to 40 ps. In clk_tb (`benches/unit/clk_tb.sp`) the larger clock load slowed clkbuf's edge from 210, 264 and 182 ps to 238, 295 and 208 ps and widened the range by about 0.2%. These runs are on the schematic blocks with the extracted output stage, and the lane at fast was not run on any attempt.

### Attempt 4: the floating nodes held

A pmos (2u/0.13u, its n-well at vdd) now holds the mux tail while drv_en is low. Its gate is vbn and its drain vss. While the bias block holds vbn at vss it conducts from the tail, so the mux keeps a trickle of current, and the tail, even and odd nodes follow the clock pair's sources instead of floating. With vbn at its level (0.52 to 0.62 V over the corners) its gate lies above its source and it is off. In the stress bench's case of the CMOS cells at fast (attempt 4a), the odd node now peaks at 1.10 V while drv_en is low, where in attempt 2 the floating even node reached 1.377 V.

The hold did its part, but two other limits showed up.
- With the 0.26 um data pairs of attempt 3 (4a), ser42's output driver of peb reaches 1.373 V drain-source in the lane case and 1.377 V in the case of the CMOS cells, with drv_en high. When the clock turns its side off, the even node rises from 0.49 to 0.88 V, and the on data device's gate-source capacitance, twice that of a 0.13 um device, kicks its CMOS gate to 1.377 V. The 1.381 V that attempt 3 met in the case of the CMOS cells is likely the same kick. With 48u/0.13u data pairs (4b) the same driver reads 1.314 V there.
- With 36u/0.18u data pairs (4d, the gate area of 48u/0.13u at a longer length, to take off the kit's length mismatch), xdatep reads 1.343 V gate-source in the lane case at 0.5 ns, at the first rising clock edge after the operating point, with drv_en low. The even node starts from 1.15 V at the operating point, where clkp is low and only the data device with its gate at vdd reaches the node, and the edge kicks it to 1.344 V before the clock device turns on. The smaller data pair leaves less capacitance on that node to damp the kick. Once the clock has run for a cycle the even and odd nodes peak at 1.10 V while drv_en is low. ser42's peb driver reads 1.325 V in the case of the CMOS cells.

Attempt 4d is the only one that met the 5 ps for both paths, but its mux-skew run had 17 fF cross capacitors, and its stress run had 13 fF ones (matched to the narrower pair's gate-drain capacitance). In cml_tb the cross capacitors moved the mux output peak at fast by 1 mV. A larger clock pair at 48u/0.13u data pairs gains little (4b to 4c), because the data pairs' share grows as the clock pair's falls. Attempt 4b holds lv_stress at fast with 3.7 mV to spare, short of the 5 mV aimed at, and its 5.20 ps is the best main-path figure of a design that holds that row. Thirty seeds of 4b (`signoff sim signoff/mux_skew.toml mux_skew --corner slow --samples 30`) give 5.47 ps for the main path (mean -0.42 ps, sigma 1.68 ps) and 3.47 ps for the post path, so its ten seeds read the main path slightly low.

No part of attempt 4 is kept, and the mux is back to its 48u/0.13u pairs without the hold. The crossed bench, the lane and the dcc bench were not run on any part of attempt 4. The unit bench gave these figures (cml_tb, schematic):

| Figure | 4b tt / slow / fast | 4d tt / slow / fast |
|---|---|---|
| mux21 swing, single-ended | 0.718 / 0.734 / 0.691 V | 0.709 / 0.716 / 0.685 V |
| 20-80% rise / fall at the switch gates | 113 / 122, 126 / 140, 104 / 115 ps | 113 / 121, 126 / 139, 104 / 114 ps |
| Clock crossing to predrv output crossing | 205 / 221 / 195 ps | 200 / 217 / 190 ps |
| mux21 supply current | 1.90 / 1.80 / 1.98 mA | 1.89 / 1.78 / 1.98 mA |

What is left:
- The clock pair's share falls only as the square root of its gate area, which is its load on clkbuf. A faster clock edge at the mux pins would cut the clock pair's and the data pairs' shares together.
- The tail hold of attempt 4 keeps the even and odd nodes under vdd while drv_en is low in steady running, but not at the first clock edge after the operating point with a smaller data pair.
- The data gates' drivers in ser42 set how much data-pair gate capacitance the mux may carry. A stronger driver or a larger load on peb and its companions would allow 0.26 um data pairs, which were worth about 0.5 ps of the main path in attempt 3 against attempt 2.

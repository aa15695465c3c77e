# DAC loop of dcc_adjust

The trim range of dcc_adjust scales with the ramp's RC product times the DAC current over the ramp current. With two thirds of the DAC current drawn through rppd from vdd, clk_tb gave -10.66 / +10.32% at ss_bcs and -15.18 / +14.66% at ff_wcs, against ±11.5% to ±13.5%, because that current cancels R but neither cap_cmim nor its reference voltage. The DAC current is now set by a loop around two one-tenth replicas of the ramp stage, each with its own sharpening stage and a steering pair. Two earlier versions of the loop did not hold the range.

| Version | Replica and loop | Result | Run |
|---|---|---|---|
| 1 | one-tenth ramp replica into a single 0.5 um pair of 25 uA, whose drains fed a 3 to 5 PMOS mirror integrating on 1 pF | -11.08 / +10.68% at tt, -13.53 / +13.05% at ff_wcs | clk_tb, schematic |
| 2 | a resistor-loaded sharpening stage (0.7 um pair, 0.4 V swing) and a 1 um steering pair ahead of the same mirror | 38.81% output duty at code 0 at tt, 36.91% at ff_wcs | dcc_adjust and clkbuf alone at code 0, schematic |
| 3, kept | loads in a fixed ratio held equal by an amplifier, 2 um sharpening pair with 0.6 V swing, 8 um steering pair | see the clock path figures | clk_tb at the seven corners, schematic |

In version 1 the ff_wcs range was 1.22 times the tt range, the same ratio as without a loop. The single pair, 0.5 um wide at 25 uA, switches only gradually across the replica's ±0.4 V ramp, so its mean current follows the ramp's DC offset (DAC current times R, with no C in it) as well as the crossing time. The mirror's two drains also sat 0.1 V apart at tt and 0.2 V at ff_wcs, which moved the current ratio with the corner. Version 2 kept the mirror, and the replica's sharpened duty still moved from 61.2% at tt to 63.0% at ff_wcs while the loop held its steered mean.

Version 3 fixes both causes. The amplifier holds the two load nodes within about 5 mV of each other, so the ratio comes from 26 equal rppd segments alone. The wider pairs and the larger swing make the steering abrupt, so the steered mean reads the crossing. At code 0 the replica's sharpened duty was then 64.23% at tt and 64.28% at ff_wcs against the 64.29% that the 5 to 9 ratio of that run sets. The first amplifier of version 3 had a 2 um PMOS mirror that needed 0.81 V of gate drive and left its input pair 26 mV of drain voltage, so it sat at its rail. The mirror is now 8 um wide. With version 3 and a 9 to 17 ratio, clk_tb gave a range between -12.26 / +11.80% (ss_bcs) and -13.04 / +12.59% (ff_wcs) at the seven corners.

The replicas are now one fifth of the ramp stage (100 uA, 3.8 kohm, twelve cells) with a 4.8u/0.39u sharpening pair, because their offsets scale the whole range and moved the zero at code 8 by about 1.2 LSB each (`clock_path_mismatch.md`). A first choice of their MIM capacitors from an estimate of the added gate capacitance gave -16.66 / +15.97% at tt. With 78 fF set in clk_tb at typical the range lies between -12.18 / +11.73% (ss_cold) and -12.98 / +12.50% (ff_wcs) at the seven corners.

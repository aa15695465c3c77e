# VDD bond wire ringing

The first run of the stress bench at the fast corner put 1.349 V across static logic devices in the lane (xdrv.xenm_buf.xn, drain to source) and 1.353 V in the driver end when drv_en fell (xbias.xinv_win_p), against the 1.32 V rating of sg13_lv. Neither device switches at that moment. Its drain sits on the internal vdd, and the internal vdd itself rose above the 1.26 V supply.

## Cause

vdd reaches the lane through a 1 nH bond wire, and the lane had no decoupling on vdd, only the few pF of its own devices and wiring. A probe of the lane at fast (schematic, 200 ns of PRBS7) gave:

| Moment | vdd inside the bond wire |
|---|---|
| drv_en rises, data-path bias turns on (20 mA step) | 1.172 to 1.326 V |
| steady PRBS7, edge currents at 800 MHz and 1.6 GHz | 1.227 to 1.290 V |
| drv_en falls in the driver end (16.6 mA step in about 1 ns) | up to 1.345 V |

## Fix

drv now holds the vdd decoupling next to its VHV decoupling: 22 pF of cap_cmim directly on vdd for the edge currents, and 108 pF behind 2.5 ohm of rppd. The second bank puts the bond wire's resonance near 500 MHz and damps it, since sqrt(1 nH / 108 pF) is about 3 ohm. With it the driver end's drv_en fall at fast peaks at 1.304 V (xdrv.xenb0.xp) instead of 1.353 V, and a PRBS7 pass at FFE 10 at 1.278 V instead of 1.284 V. The lane's own figures after the fix are those of the stress bench in doc/blocks.md.

The decoupling adds about 86,000 um2 of MIM to drv. It is part of drv_ctrl, which stays a schematic when the output stage is drawn.

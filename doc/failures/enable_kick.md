# Main enable kick and the lane case's step

With the CMOS cells resized, the lane case of the stress bench still read 1.334 V at fast (clkdiv xquarter.xqin, gate-drain), at the lane's own 50 ps step. The same deck run again at 20 ps and at 10 ps gave 1.3246 and 1.3247 V, and at 50 ps with Gear integration 1.3234 V, so the 50 ps figure was the step's error. The lane case now runs at 20 ps. It took 402 to 425 CPU s a corner in the clean-clone CI run, against 219 to 349 s at 50 ps in earlier runs on a loaded machine.

At 20 ps the worst sg13_lv device of the lane case was the pmos of xenm_buf in drv_ctrl, 1.3246 V drain-source at fast. A probe of the same deck showed en_main at -64 mV 0.45 ns after drv_en rises. en_main is held low by a minimum inverter, gates the 25 main tail pass devices of 8 um and drives the ten post enable gates. The next devices of the lane case stayed at 1.313 V (strongarm output buffer) and below.

## Cause

The kick comes from the drawn stage's wiring. In the extraction, 31.1 fF of en_main's 65.4 fF of wire capacitance was to enb_main, because the two Metal4 buses ran side by side under the array, 0.6 um apart over 350 um. As drv_en rises, enb_main falls while xenm_buf has not yet switched, and its 0.5 um nmos cannot hold en_main at vss against that coupling.

We had first blamed the tail gates: enb_main turning off xoff and kicking each tail gate node, which the pass devices would couple into en_main. That path is far too weak. Each tail gate node holds the gates of 35 tail fingers, several hundred femtofarads, against the overlap capacitance of a 1 um xoff, so it moves by a few millivolts at most.

## Attempts on the buffer

Before the cause was found, we tried three changes in drv_ctrl, each run through the stress bench at fast and tt on the schematic cells with the extracted stage (`signoff sim signoff/kamrail.toml stress`, one run at each corner and change):

| Change | Lane case at fast | CMOS case at fast | CMOS case at tt |
|---|---|---|---|
| none (minimum inverter) | 1.3246 V, xenm_buf.xp ds | 1.314 V, xcompare.xbuf_n.xn gs | 1.294 V |
| xenm_buf 2/4 um | 1.313 V, xcompare.xbuf_n.xn gs | 1.360 V, xenm_buf.xn ds | 1.320 V, xenm_buf.xn ds |
| xenm_buf 1/2 um | 1.313 V | 1.372 V, xenm_buf.xn ds | 1.340 V, xenm_buf.xn ds |
| minimum inverter, 10 fF on enb_main | 1.3224 V, xenm_buf.xp ds | 1.314 V | 1.294 V |

A stronger buffer held en_main in the lane case, where the extracted stage carries the coupling, but in the CMOS case, whose stand-in stage had no wiring at all, en_main rose past vdd. The larger load on enb_main moved the lane case by 2 mV only. None of the three was kept, and the minimum inverter stands.

## Fix

The drawn stage now has a vss shield between en_main and enb_main, and between each pair of the other control buses under the array (see the note on the drawn output stage). en_main's coupling to enb_main fell from 31.1 to 1.3 fF, and its total wire capacitance rose from 65.4 to 66.7 fF. The CMOS case of the stress bench now carries the extracted wiring of en_main and enb_main, so that both cases judge the same node.

`signoff sim signoff/kamrail.toml stress` at each corner on the shielded stage (schematic blocks, extracted stage) gave en_main at most 4.3 mV below vss in the lane case and 6.2 mV in the CMOS case, at fast. The shielded rows below are from that run. To separate the two changes, the other rows are the same decks run again once, with the unshielded extraction in place of the shielded one or without the CMOS case's wiring lines:

| Deck at fast | Lowest en_main | xenm_buf peak | Worst sg13_lv device |
|---|---|---|---|
| lane case, unshielded stage | -64.1 mV | 1.3245 V, xp ds | 1.3245 V, xenm_buf.xp ds and the post enable gates' xpa gs |
| lane case, shielded stage | -4.3 mV | 1.278 V, xn ds | 1.312 V, xcompare.xbuf_n.xn gs |
| CMOS case, stand-in switches alone | -2.7 mV | 1.290 V, xn ds | 1.3156 V, xcompare.xhold_qp gs |
| CMOS case, unshielded wiring | -53.9 mV | 1.312 V, xp ds | 1.317 V, xenm_inv gd |
| CMOS case, shielded wiring | -6.2 mV | 1.284 V, xn ds | 1.3156 V, xcompare.xhold_qp gs |

With the wiring in place, the CMOS case sees the kick as the lane case does. At tt the CMOS case read 1.262 V with the stand-in switches alone and 1.266 V with the shielded wiring (xdrv_ctrl.xenb5 to xenb9, nmos gate-source).

Fixed. The sg13_lv row is now set at fast by the comparator (1.3156 V, xcompare.xhold_qp gate-source in the CMOS case), as the note on sg13_lv stress at fast gives.

# Main enable kick and the lane case's step

With the CMOS cells resized, the lane case of the stress bench still read 1.334 V at fast (clkdiv xquarter.xqin, gate-drain), at the lane's own 50 ps step. The same deck run again at 20 ps and at 10 ps gave 1.3246 and 1.3247 V, and at 50 ps with Gear integration 1.3234 V, so the 50 ps figure was the step's error. The lane case now runs at 20 ps. It took 402 to 425 CPU s a corner in the clean-clone CI run, against 219 to 349 s at 50 ps in earlier runs on a loaded machine.

At 20 ps the worst sg13_lv device of the lane case is the pmos of xenm_buf in drv_ctrl, 1.3246 V drain-source at fast. A probe of the same deck showed en_main at -64 mV 0.45 ns after drv_en rises. en_main is held low by a minimum inverter and gates the 25 main tail pass devices of 8 um. As drv_en rises, enb_main falls first and kicks each tail gate node below ground through its small pull-down, and the pass devices couple that kick into en_main. The next devices of the lane case stay at 1.313 V (strongarm output buffer) and below.

We tried three changes, each run through the stress bench at fast and tt on the schematic cells with the extracted stage (`signoff sim signoff/kamrail.toml stress`, one run at each corner and change):

| Change | Lane case at fast | CMOS case at fast | CMOS case at tt |
|---|---|---|---|
| none (minimum inverter) | 1.3246 V, xenm_buf.xp ds | 1.314 V, xcompare.xbuf_n.xn gs | 1.294 V |
| xenm_buf 2/4 um | 1.313 V, xcompare.xbuf_n.xn gs | 1.360 V, xenm_buf.xn ds | 1.320 V, xenm_buf.xn ds |
| xenm_buf 1/2 um | 1.313 V | 1.372 V, xenm_buf.xn ds | 1.340 V, xenm_buf.xn ds |
| minimum inverter, 10 fF on enb_main | 1.3224 V, xenm_buf.xp ds | 1.314 V | 1.294 V |

A stronger buffer holds en_main in the lane case, where the extracted stage carries the wiring of en_main, but in the CMOS case, where the stage is a set of stand-in switches without that wiring, en_main rises past vdd. The larger load on enb_main moved the lane case by 2 mV only, since the buffer's nmos is already off when enb_main's kick arrives. None of the three was kept, and the minimum inverter stands.

The likely fix is an enable whose two phases switch together, so that the kick of the falling enb_main on the tail gates meets the rising en_main, as the matched outputs of ser42 already do. It has not been tried. The CMOS case would also need the estimated wiring of en_main across the stage before its en_main figure can be compared with the lane case's.

# Weaker clock buffers alone

The first attempt at the remaining kicks at fast weakened the local clock buffers and left every other load as it was. In ser42 the c2 and c4 inverters and pass gates went from 2/4 um to 0.5/1 um, every transmission gate to equal nmos and pmos widths of 0.5 um, the data inverters to 0.5/1 um (0.3/0.6 um for the latch forward inverter) and the mux drivers to 2/4 um. In clkdiv the clk400c and clk100 buffers were halved, the toggle's local clock went to 0.3/0.6 um, its pass gates to 0.5/0.5 um and its master inverter and NOR to 0.3/0.6 um.

The peak rose from 1.359 to 1.380 V (ser42 xmo_latch input gate, gate-source). odd_delayed went 109 mV past vdd and 83 mV below vss, and mf in both toggles 105 mV past vdd. The weaker gates drove loads that were now lighter still, while their inputs switched as fast as before.

An inverter's kick on its own output follows the speed of its input edge against the speed of the output, and not the width of the gate. A chain of inverters at fast with an ideal supply (2 ps step) gave these overshoots past vdd:

| Fan-out of every stage | 1 | 4 | 6 | 8 |
|---|---|---|---|---|
| Overshoot past vdd | 73 mV | 35 mV | 26 mV | 20 mV |
| 20-80% rise | 15 ps | 47 ps | 64 ps | 79 ps |

A fan-out of four still leaves about 35 mV at fast, so the cells need every node loaded to six or more times the input of the gate that drives it, or the same ratio reached by smaller gates.

The figures come from the scratch deck of the lane's CMOS cells described in the sg13_lv stress note, at fast with a 2 ps step, and from a separate deck of inverter chains. A second run of the same cells added cross capacitors at the mux21 outputs, which took the outputs from 78 to 29 mV past vdd and the mux devices from 1.337 to 1.290 V. They are kept (`doc/failures/kick_gate_loads.md`).

# bias

The first gated output switched its boost sources with PMOS switches in their source leads. When those switches closed, the floating sources jumped to vdd and the channel charge of 64 boost units moved the shared PMOS gate by about 60 mV, so the boost current was wrong for most of the window and vbn_drv settled only after about 300 ns. The switches were moved into the drains, and the main source got its own RC-filtered copy of the gate.

Moving the switches to NMOS devices on one gate node did line the edges up, but at the slow corner (vdd 1.14 V) an NMOS switch with its source near 0.6 V barely conducts, and vbn_data and vbn_drv came out 83 mV low. The main path now uses PMOS drain switches and a unit diode with no series switch, which holds every corner within 13 mV of the unit. The boost still ends with vbn_drv about 15 mV low, because the sources let go one gate delay before the diodes, and that recovers through the unit diode in about 250 ns.

The figures are from `benches/unit/bias_tb.sp` on the schematic.

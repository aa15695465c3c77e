# dcc_adjust trim range across corners

With the DAC cells biased from vbn alone, the 64-code sweep in the clock-path unit testbench, then with estimated loads, gave a trim range of -13.7% to +13.2% at slow and -10.9% to +10.5% at fast, against +-11.5% to +-13.5% wanted at every corner. The duty shift is set by the ramp time constant (rppd load and cap_cmim) times a current ratio, and the ratio does not move between corners. The rppd and cap_cmim corners move the time constant by about +-20%, and the range followed it. Two thirds of the DAC cell current now comes through an rppd from vdd, so the cell current falls when rppd is high and rises when it is low. After that change and a 5% cut in cell current, the same sweep with mux21, duty_sense and clkdiv as loads gives -12.5% to +12.0% at typical, -13.0% to +12.6% at slow and -12.5% to +12.0% at fast.

The figures are from `benches/unit/clk_tb.sp` on the schematic.

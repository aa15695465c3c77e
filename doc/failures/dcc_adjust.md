# dcc_adjust trim range across corners

With the DAC cells biased from vbn alone, the 64-code sweep in the clock-path unit testbench, then with estimated loads, gave a trim range of -13.7% to +13.2% at slow and -10.9% to +10.5% at fast, against +-11.5% to +-13.5% wanted at every corner. The duty shift is set by the ramp time constant (rppd load and cap_cmim) times a current ratio, and the ratio does not move between corners. The rppd and cap_cmim corners move the time constant by about +-20%, and the range followed it. Two thirds of the DAC cell current then came through an rppd from vdd, so the cell current fell when rppd was high and rose when it was low. After that change and a 5% cut in cell current, the same sweep with mux21, duty_sense and clkdiv as loads gave -12.5% to +12.0% at typical, -13.0% to +12.6% at slow and -12.5% to +12.0% at fast.

That branch cancels R only. At the crossed corners the range reached -15.18 / +14.66% at ff_wcs and -10.66 / +10.32% at ss_bcs, because cap_cmim and the branch's reference voltage (vdd less a diode) still moved it, and the locked corners had hidden this by pairing their extremes. The whole DAC current now comes from a loop that holds two replicas of the ramp and sharpening stages at a fixed duty shift of the clock period (`dac_loop.md`). With it the range lay between -12.26 / +11.80% (ss_bcs) and -13.04 / +12.59% (ff_wcs) at the seven corners, and with the larger pairs of `clock_path_mismatch.md` it lies between -12.18 / +11.73% (ss_cold) and -12.98 / +12.50% (ff_wcs).

The figures are from `benches/unit/clk_tb.sp` on the schematic.

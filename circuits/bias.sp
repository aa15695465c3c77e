.subckt bias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv vss

* MASTER DIODE
xmaster iref iref vss vss sg13_lv_nmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two units at 100 uA
xrclk iref vbn_clk vss rppd w=1u l=38u  ; 10k, with the decap a 40 ns filter
xcclk vbn_clk vss cap_cmim w=52u l=52u  ; 4 pF
cw_vbn_clk vbn_clk vss 80f  ; 400 um to the clock path

* PMOS REFERENCE
xmref pgate vbn_clk vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one unit, 50 uA
xpref pdrain pgate vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xsref pgate vss pdrain vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches the drain switches
xcpref vdd pgate cap_cmim w=36u l=36u  ; 2 pF, holds pgate through the boost

* ENABLE LOGIC
xinv_en_p enb drv_en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_en_n enb drv_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_enb_p en enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_enb_n en enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BOOST WINDOW
* The window closes about 50 ns after drv_en rises. The RC node is cleared as soon as drv_en falls, so a short low pulse still gives a full window.
xrdly en dly vss rppd w=1u l=240u  ; 62k
xcdly dly vss cap_cmim w=26u l=26u  ; 1 pF
xclr dly enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_dly_p dlyb dly vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_dly_n dlyb dly vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnand_pa winb en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnand_pb winb dlyb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnand_na winb en nand_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_nb nand_mid dlyb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_win_p win winb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u  ; drives 0.5 mm of switch gate
xinv_win_n win winb vss vss sg13_lv_nmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u

* GATED OUTPUTS
xdata vbn_data pgate en enb win winb vdd vss bias_gated n=16
xdrv vbn_drv pgate en enb win winb vdd vss bias_gated n=48
cw_vbn_data vbn_data vss 200f  ; 1 mm to the muxes and predrivers
cw_vbn_drv vbn_drv vss 100f  ; 500 um to the driver array

* CASCODE GATE BIAS
xrtop vhv vb vss rppd w=2u l=77u  ; 10k
xrbot vb vss vss rppd w=2u l=63u  ; 8.2k, vb = 0.45 vhv
xcvb vb vss cap_cmim w=58u l=58u m=5  ; 25 pF
cw_vb vb vss 100f  ; 500 um to the driver array
.ends bias

* A vbn output that is held at vss while en is low. During the boost window, n extra
* current units and n extra diode units are switched in, so the level is the same
* and the load charges n + 1 times faster.
.subckt bias_gated out pgate en enb win winb vdd vss n=16
* The main source has its own filtered gate, so the kicks that the boost switches give pgate do not reach it.
xrgate pgate gate_main vss rppd w=1u l=77u  ; 20k
xcgate vdd gate_main cap_cmim w=36u l=36u  ; 2 pF
xsrc_main src_main gate_main vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 50 uA
xsw_main out enb src_main vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdiode out out vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the unit

* BOOST UNITS
* The source switches open one gate delay before the diode switches, which leaves the output about 15 mV low.
* It recovers through the unit diode in about 250 ns.
xsrc_boost src_boost pgate vdd vdd sg13_lv_pmos w=8u l=0.5u m={n} as=2.72p ad=2.72p ps=16.7u pd=16.7u
xsw_boost out winb src_boost vdd sg13_lv_pmos w=8u l=0.13u m={n} as=2.72p ad=2.72p ps=16.7u pd=16.7u
xsw_boost_diode out win drain_boost vss sg13_lv_nmos w=8u l=0.13u m={n} as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdiode_boost drain_boost out vss vss sg13_lv_nmos w=2u l=0.5u m={n} as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HOLD AND DECAP
xpull out enb vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdecap out vss cap_cmim w=36u l=36u  ; 2 pF
.ends bias_gated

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
xinv_late_p winb_late win vdd vdd sg13_lv_pmos w=48u l=0.13u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u  ; drives 0.5 mm of switch gate
xinv_late_n winb_late win vss vss sg13_lv_nmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u

* GATED OUTPUTS
* The data path bias falls over about 100 ns, because a step of its 18 mA rang the vdd bond wire 40 mV past the supply.
xdata vbn_data pgate pgate en enb win winb winb_late vdd vss bias_gated n=16 wpull=1u lpull=1u
xdrv vbn_drv pgate_drv pgate_boost en enb win winb winb_late vdd vss bias_gated n=48
cw_vbn_data vbn_data vss 200f  ; 1 mm to the muxes and predrivers
cw_vbn_drv vbn_drv vss 100f  ; 500 um to the driver array

* TAIL REPLICA
* One seventh of a main slice with data held: switch gate at vdd, cascode drain about 1 V under vhv and cascode gate near the on-side VG.
xrrep vhv rep_drain vss rppd w=2u l=31u  ; 4k, 1 V at 250 uA as on the on-side arm
xcasrep rep_drain vg_rep rep_mid vss sg13_hv_nmos w=4.3u l=0.45u as=1.46p ad=1.46p ps=9.28u pd=9.28u  ; 1/7 of the slice cascode
xswrep rep_mid vdd rep_tail vss sg13_lv_nmos w=2.86u l=0.13u as=0.97p ad=0.97p ps=6.4u pd=6.4u  ; 1/7 of the slice switch
xtailrep rep_tail vbn_rep vss vss sg13_lv_nmos w=2u l=0.5u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5 bias units, 250 uA

* REPLICA CASCODE GATE
* vg_rep follows 0.357 vhv + 0.478 vdd, within 17 mV of the on-side VG in the lane at the three corners.
* That VG sits above 0.45 vhv because R1 and R2 carry about 20 uA from the outputs into vb.
* The vdd leg also drops vg_rep to 0.357 vhv when vdd is absent, so the replica switch drain stays near 1 V.
xrga vhv vg_rep vss rhigh w=0.5u l=121u  ; 400k, 5 uA
xrgb vdd vg_rep vss rhigh w=0.5u l=90.6u  ; 300k
xrgc vg_rep vss vss rhigh w=0.5u l=260u  ; 860k
xcgr vg_rep vss cap_cmim w=26u l=26u  ; 1 pF

* MASTER COPY
* A unit copy of the master is held at the master's own drain voltage, so the 50 uA that pgate_ref sets carries no drain-voltage error.
xmcopy copy_drain vbn_clk vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the unit
xpmcopy copy_drain pgate_ref vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.7u pd=48.7u  ; long, 0.3% for 100 mV of drain
xref_tail ref_source vbn_clk vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 2 uA
xref_in ref_mirror copy_drain ref_source vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; weak inversion, room for the tail at 0.5 V inputs
xref_cmp pgate_ref vbn_clk ref_source vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as xref_in
xref_mirror ref_mirror ref_mirror vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long, low offset
xref_out pgate_ref ref_mirror vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xref_mirror
xcref vdd pgate_ref cap_cmim w=82u l=82u  ; 10 pF, dominant pole, 64 to 76 degrees of margin
* At power-up pgate_ref starts at vdd while copy_drain sits at vss, and xref_start pulls pgate_ref down into copy_drain.
* It turns off once copy_drain is a threshold above vss, with the copy already near its current.
xref_start pgate_ref vbn_clk copy_drain vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, off in operation

* UNIT AT THE TAIL VOLTAGE
xpunit unit_drain pgate_ref vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.7u pd=48.7u  ; 50 uA, as xpmcopy
xtailunit unit_drain vbn_rep vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the unit
xrtie unit_drain rep_tail vss rppd w=1u l=38u  ; 10k, lowers the gain at unit_drain, no current when balanced

* ERROR AMPLIFIER
* It holds unit_drain at rep_tail, so the unit carries 50 uA at the replica tail voltage.
xamp_tail amp_source pgate_ref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 2 uA
xamp_unit amp_mirror unit_drain amp_source vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; weak inversion, inputs at 0.2 to 0.45 V
xamp_rep amp_out rep_tail amp_source vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xamp_unit
xamp_mirror amp_mirror amp_mirror vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long, low offset
xamp_out amp_out amp_mirror vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xamp_mirror
xcamp amp_out vss cap_cmim w=41u l=41u  ; 2.5 pF, dominant pole, 83 to 90 degrees of margin

* DRIVER PMOS GATE
* A fixed unit sets most of the pgate_drv current from power-up and the amplifier trims the rest.
xdrv_fix pgate_drv vbn_clk vss vss sg13_lv_nmos w=1.6u l=0.5u as=0.54p ad=0.54p ps=3.88u pd=3.88u  ; 40 uA, four fifths of a unit
xmset pgate_drv amp_out vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 10 to 25 uA with amp_out near 0.35 V
xpdrv pdrv_switch pgate_drv vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as the main source
xsdrv pgate_drv vss pdrv_switch vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches the drain switches
xcpdrv vdd pgate_drv cap_cmim w=36u l=36u  ; 2 pF

* BOOST PMOS GATE
* The boost sources get their own gate, so the kicks of their switches stay out of the loop and the main source.
xboost_fix pgate_boost vbn_clk vss vss sg13_lv_nmos w=1.6u l=0.5u as=0.54p ad=0.54p ps=3.88u pd=3.88u  ; as xdrv_fix
xmboost pgate_boost amp_out vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as xmset
xpboost pboost_switch pgate_boost vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as xpdrv
xsboost pgate_boost vss pboost_switch vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as xsdrv
xcpboost vdd pgate_boost cap_cmim w=36u l=36u  ; 2 pF, holds pgate_boost through the boost

* REPLICA BIAS COPY
* vbn_rep is the level that xdrv gives vbn_drv, and it stays on while drv_en is low.
xpcopy copy_switch pgate_drv vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as the main source
xscopy vbn_rep vss copy_switch vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as the main switch
xdcopy vbn_rep vbn_rep vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as the unit diode

* CASCODE GATE BIAS
xrtop vhv vb vss rppd w=2u l=77u  ; 10k
xrbot vb vss vss rppd w=2u l=63u  ; 8.2k, vb = 0.45 vhv
xcvb vb vss cap_cmim w=58u l=58u m=5  ; 25 pF
cw_vb vb vss 100f  ; 500 um to the driver array
.ends bias

* A vbn output that is held at vss while en is low. During the boost window, n extra
* current units and n extra diode units are switched in, so the level is the same
* and the load charges n + 1 times faster.
.subckt bias_gated out pgate pgate_boost en enb win winb winb_late vdd vss n=16 wpull=8u lpull=0.13u
* The main source has its own filtered gate, so the kicks that the boost switches give pgate do not reach it.
xrgate pgate gate_main vss rppd w=1u l=77u  ; 20k
xcgate vdd gate_main cap_cmim w=36u l=36u  ; 2 pF
xsrc_main src_main gate_main vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 50 uA
xsw_main out enb src_main vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdiode out out vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the unit

* BOOST UNITS
* Each unit holds its own level on its own diode at boost_level. The link to out opens one gate delay
* before the unit sources stop, so no unbalanced current reaches out when the window closes.
xsrc_boost src_boost pgate_boost vdd vdd sg13_lv_pmos w=8u l=0.5u m={n} as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as the main source
xsw_boost boost_level winb_late src_boost vdd sg13_lv_pmos w=8u l=0.13u m={n} as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdiode_boost boost_level boost_level vss vss sg13_lv_nmos w=2u l=0.5u m={n} as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlink_p out winb boost_level vdd sg13_lv_pmos w=8u l=0.13u m={n} as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; as the drain switches
xlink_n out win boost_level vss sg13_lv_nmos w=8u l=0.13u m={n} as=2.72p ad=2.72p ps=16.7u pd=16.7u

* HOLD AND DECAP
xpull out enb vss vss sg13_lv_nmos w={wpull} l={lpull} as={0.34e-6*wpull} ad={0.34e-6*wpull} ps={2*wpull + 0.68u} pd={2*wpull + 0.68u}
xdecap out vss cap_cmim w=36u l=36u  ; 2 pF
.ends bias_gated

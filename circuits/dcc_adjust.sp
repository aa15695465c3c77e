.subckt dcc_adjust inp inn outp outn code0 code1 code2 code3 code4 code5 vbn vdd vss

* RAMP STAGE
Xramp_p rn inp ramp_tail vss sg13_lv_nmos w=16u l=0.26u as=4.8p ad=4.8p ps=32.6u pd=32.6u  ; wide for a low overdrive, so an offset barely moves the split
Xramp_n rp inn ramp_tail vss sg13_lv_nmos w=16u l=0.26u as=4.8p ad=4.8p ps=32.6u pd=32.6u
Xramp_tail ramp_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=10 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 500 uA
Xramp_rp vdd rp vss rppd w=4u l=11.8u  ; 800 ohm, 0.4 V swing, four times the area for matching
Xramp_rn vdd rn vss rppd w=4u l=11.8u
* Set together with the replicas' MIM, with the larger pairs in place, for the range at typical.
Xramp_cp rp vss cap_cmim w=14.65u l=14.65u  ; 322 fF
Xramp_cn rn vss cap_cmim w=14.65u l=14.65u

* DAC LOOP
* Each replica holds twelve cells on its own rn, near full scale, and the second one takes the clock inverted.
* Summed, their steered currents carry the sum of the two duty shifts and not the input duty. The loop sets the
* cell current that holds each shift at 2/13 of the period, so the range follows the period and not the RC corner.
Xrep_rise inp inn loop_high loop_low vcell vbn vdd vss dcc_adjust_replica
Xrep_fall inn inp loop_high loop_low vcell vbn vdd vss dcc_adjust_replica

* Load resistors in the ratio 9 to 17 balance when the high side carries (1 + 4/13) / (1 - 4/13) times the low side.
Xload_high1 vdd load_high1 vss rppd w=2u l=8u  ; 1.1k a segment, 0.32 V drop
Xload_high2 load_high1 load_high2 vss rppd w=2u l=8u
Xload_high3 load_high2 load_high3 vss rppd w=2u l=8u
Xload_high4 load_high3 load_high4 vss rppd w=2u l=8u
Xload_high5 load_high4 load_high5 vss rppd w=2u l=8u
Xload_high6 load_high5 load_high6 vss rppd w=2u l=8u
Xload_high7 load_high6 load_high7 vss rppd w=2u l=8u
Xload_high8 load_high7 load_high8 vss rppd w=2u l=8u
Xload_high9 load_high8 loop_high vss rppd w=2u l=8u
Xload_low1 vdd load_low1 vss rppd w=2u l=8u
Xload_low2 load_low1 load_low2 vss rppd w=2u l=8u
Xload_low3 load_low2 load_low3 vss rppd w=2u l=8u
Xload_low4 load_low3 load_low4 vss rppd w=2u l=8u
Xload_low5 load_low4 load_low5 vss rppd w=2u l=8u
Xload_low6 load_low5 load_low6 vss rppd w=2u l=8u
Xload_low7 load_low6 load_low7 vss rppd w=2u l=8u
Xload_low8 load_low7 load_low8 vss rppd w=2u l=8u
Xload_low9 load_low8 load_low9 vss rppd w=2u l=8u
Xload_low10 load_low9 load_low10 vss rppd w=2u l=8u
Xload_low11 load_low10 load_low11 vss rppd w=2u l=8u
Xload_low12 load_low11 load_low12 vss rppd w=2u l=8u
Xload_low13 load_low12 load_low13 vss rppd w=2u l=8u
Xload_low14 load_low13 load_low14 vss rppd w=2u l=8u
Xload_low15 load_low14 load_low15 vss rppd w=2u l=8u
Xload_low16 load_low15 load_low16 vss rppd w=2u l=8u
Xload_low17 load_low16 loop_low vss rppd w=2u l=8u
Xfilter_high vdd loop_high cap_cmim w=19.4u l=19.4u  ; 0.57 pF, 5.5 ns with its load
Xfilter_low vdd loop_low cap_cmim w=14.1u l=14.1u  ; 0.3 pF, the same 5.5 ns

* LOOP AMPLIFIER
Xamp_high amp_out loop_high amp_tail vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; strong inversion, area for a 2 mV offset
Xamp_low amp_mirror loop_low amp_tail vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xamp_tail amp_tail vbn vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; about 25 uA
Xamp_pdio amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; wide, leaves the input pair 0.3 V
Xamp_pmir amp_out amp_mirror vdd vdd sg13_lv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xamp_c vdd amp_zero cap_cmim w=36u l=36u  ; 2 pF, dominant pole, settles in under 100 ns
Xamp_zero amp_zero amp_out vss rppd w=1u l=9.5u  ; 2.6k, a zero near the load filters' pole

* DAC BIAS
Xmaster_deg vdd master_src vss rppd w=1u l=19u  ; 5k, lowers the loop gain
Xmaster vcell amp_out master_src vdd sg13_lv_pmos w=16u l=1u as=4.8p ad=4.8p ps=32.6u pd=32.6u  ; wide, keeps amp_out near 0.65 V
Xdac_ndio vcell vcell vss vss sg13_lv_nmos w=1u l=1u m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; five cells, about 10 uA

* DAC BITS
Xbit0 rn rp code0 vcell vdd vss dcc_adjust_bit cells=1 drive=1
Xbit1 rn rp code1 vcell vdd vss dcc_adjust_bit cells=2 drive=1
Xbit2 rn rp code2 vcell vdd vss dcc_adjust_bit cells=4 drive=1
Xbit3 rn rp code3 vcell vdd vss dcc_adjust_bit cells=8 drive=2  ; inverter units, one for every four switches above bit 2
Xbit4 rn rp code4 vcell vdd vss dcc_adjust_bit cells=16 drive=4
Xbit5 rn rp code5 vcell vdd vss dcc_adjust_bit cells=32 drive=8

* One cell always on rp, so that code 32 puts 32 cells on each side.
Xbalance_cell balance_src vcell vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xbalance_switch rp vdd balance_src vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* SHARPENING STAGE
Xsharp_p sn rp sharp_tail vss sg13_lv_nmos w=12u l=0.39u as=3.6p ad=3.6p ps=24.6u pd=24.6u  ; nine times the area, it reads the slow ramp
Xsharp_n sp rn sharp_tail vss sg13_lv_nmos w=12u l=0.39u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xsharp_tail sharp_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=12 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 600 uA, drives the larger output pair
Xsharp_rp vdd sp vss rppd w=3u l=11.1u  ; 1 kohm, 0.6 V swing
Xsharp_rn vdd sn vss rppd w=3u l=11.1u

* OUTPUT STAGE
Xout_p outn sp out_tail vss sg13_lv_nmos w=8u l=0.26u as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; four times the area
Xout_n outp sn out_tail vss sg13_lv_nmos w=8u l=0.26u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xout_tail out_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 400 uA
Xout_rp vdd outp vss rppd w=2u l=11u  ; 1.5 kohm, 0.6 V swing, area for matching
Xout_rn vdd outn vss rppd w=2u l=11u
cw_outp outp vss 10f  ; 50 um to clkbuf
cw_outn outn vss 10f

.ends dcc_adjust

.subckt dcc_adjust_bit on op code vcell vdd vss cells=1 drive=1

* CODE INVERTER
* The logic's flops switch code in about 30 ps, and the inverter's gate-drain capacitance couples that edge
* onto codeb before the inverter answers. Both nodes carry 20 fF, so the kick stays within 30 mV of the rails.
Xcode_load code vss cap_cmim w=3.65u l=3.65u  ; 20 fF
Xinv_n codeb code vss vss sg13_lv_nmos w=0.5u l=0.13u m=drive as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xinv_p codeb code vdd vdd sg13_lv_pmos w=1u l=0.13u m=drive as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xcodeb_load codeb vss cap_cmim w=3.65u l=3.65u  ; 20 fF

* CELL AND SWITCHES
Xcell src vcell vss vss sg13_lv_nmos w=1u l=1u m=cells as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; current set by the DAC loop
Xsw_on on code src vss sg13_lv_nmos w=0.5u l=0.13u m=cells as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsw_op op codeb src vss sg13_lv_nmos w=0.5u l=0.13u m=cells as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends dcc_adjust_bit

.subckt dcc_adjust_replica inp inn high low vcell vbn vdd vss

* RAMP STAGE AND CELLS
* At one fifth of the ramp stage, so that its pairs can be large against the node's capacitance.
Xramp_p rn inp ramp_tail vss sg13_lv_nmos w=3.2u l=0.26u as=0.96p ad=0.96p ps=6.6u pd=6.6u  ; one fifth of the ramp stage
Xramp_n rp inn ramp_tail vss sg13_lv_nmos w=3.2u l=0.26u as=0.96p ad=0.96p ps=6.6u pd=6.6u
Xramp_tail ramp_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 100 uA
Xramp_rp vdd rp vss rppd w=2u l=29.1u  ; 3.8k, five times the ramp load
Xramp_rn vdd rn vss rppd w=2u l=29.1u
Xramp_cp rp vss cap_cmim w=7.22u l=7.22u  ; 78 fF, set with the ramp stage's MIM
Xramp_cn rn vss cap_cmim w=7.22u l=7.22u
Xcell src vcell vss vss sg13_lv_nmos w=1u l=1u m=12 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; 12 cells, as 60 in the ramp stage
Xsw_on rn vdd src vss sg13_lv_nmos w=0.5u l=0.13u m=12 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsw_off rp vss src vss sg13_lv_nmos w=0.5u l=0.13u m=12 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; off, loads rp as in the DAC

* SHARPENING STAGE
* The outputs sit 0.15 V under vdd, so that the steering pair below keeps its tail in saturation.
Xsharp_p sn rp sharp_tail vss sg13_lv_nmos w=4.8u l=0.39u as=1.44p ad=1.44p ps=10.2u pd=10.2u  ; wide, so the crossing alone sets the steering, and long for matching
Xsharp_n sp rn sharp_tail vss sg13_lv_nmos w=4.8u l=0.39u as=1.44p ad=1.44p ps=10.2u pd=10.2u
Xsharp_tail sharp_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 50 uA
Xsharp_shift vdd sharp_top vss rppd w=2u l=22u  ; 3k, 0.15 V
Xsharp_rp sharp_top sp vss rppd w=2u l=88.5u  ; 12k, 0.6 V swing
Xsharp_rn sharp_top sn vss rppd w=2u l=88.5u

* STEERING PAIR
Xsteer_high high sp steer_tail vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; weak inversion, abrupt steering
Xsteer_low low sn steer_tail vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xsteer_tail steer_tail vbn vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; about 25 uA, sets the loads' drop
.ends dcc_adjust_replica

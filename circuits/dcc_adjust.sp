.subckt dcc_adjust inp inn outp outn code0 code1 code2 code3 code4 code5 vbn vdd vss

* RAMP STAGE
Xramp_p rn inp ramp_tail vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; fully switched by 0.4 V
Xramp_n rp inn ramp_tail vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xramp_tail ramp_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=10 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 500 uA
Xramp_rp vdd rp vss rppd w=2u l=5.9u  ; 800 ohm, 0.4 V swing
Xramp_rn vdd rn vss rppd w=2u l=5.9u
Xramp_cp rp vss cap_cmim w=16u l=16u  ; tau near 350 ps
Xramp_cn rn vss cap_cmim w=16u l=16u

* DAC BIAS
* Two thirds of the cell current comes through rppd from vdd, so the cell current falls as rppd and cap_cmim rise.
* This holds the trim range, which scales with the ramp RC, near +-12% at the resistor and capacitor corners.
Xdac_ref pref vbn vss vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 50 uA
Xdac_pdio pref pref vdd vdd sg13_lv_pmos w=2u l=0.5u m=3 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xdac_pmir vcell pref vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 16.7 uA
Xdac_res vdd vcell vss rppd w=0.5u l=48u  ; 33.3 uA at 0.37 V
Xdac_ndio vcell vcell vss vss sg13_lv_nmos w=1u l=1u m=21 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; 2.4 uA a cell

* DAC BITS
Xbit0 rn rp code0 vcell vdd vss dcc_adjust_bit cells=1
Xbit1 rn rp code1 vcell vdd vss dcc_adjust_bit cells=2
Xbit2 rn rp code2 vcell vdd vss dcc_adjust_bit cells=4
Xbit3 rn rp code3 vcell vdd vss dcc_adjust_bit cells=8
Xbit4 rn rp code4 vcell vdd vss dcc_adjust_bit cells=16
Xbit5 rn rp code5 vcell vdd vss dcc_adjust_bit cells=32

* One cell always on rp, so that code 32 puts 32 cells on each side.
Xbalance_cell balance_src vcell vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xbalance_switch rp vdd balance_src vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* SHARPENING STAGE
Xsharp_p sn rp sharp_tail vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xsharp_n sp rn sharp_tail vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xsharp_tail sharp_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=6 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 300 uA
Xsharp_rp vdd sp vss rppd w=1u l=7.3u  ; 2 kohm, 0.6 V swing
Xsharp_rn vdd sn vss rppd w=1u l=7.3u

* OUTPUT STAGE
Xout_p outn sp out_tail vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xout_n outp sn out_tail vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xout_tail out_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 400 uA
Xout_rp vdd outp vss rppd w=1u l=5.5u  ; 1.5 kohm, 0.6 V swing
Xout_rn vdd outn vss rppd w=1u l=5.5u
cw_outp outp vss 10f  ; 50 um to clkbuf
cw_outn outn vss 10f

.ends dcc_adjust

.subckt dcc_adjust_bit on op code vcell vdd vss cells=1
Xinv_n codeb code vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xinv_p codeb code vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xcell src vcell vss vss sg13_lv_nmos w=1u l=1u m=cells as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; 2.4 uA a cell
Xsw_on on code src vss sg13_lv_nmos w=0.5u l=0.13u m=cells as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsw_op op codeb src vss sg13_lv_nmos w=0.5u l=0.13u m=cells as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends dcc_adjust_bit

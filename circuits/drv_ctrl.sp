* Kamrail driver control, kept as a schematic: the tap enable gates, the C2 level shifters,
* the vdd-absent pull-down of the cascode gates, and the vhv and vdd decoupling.
.subckt drv_ctrl drv_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 c2b0 c2b1 c2b2
+ en_main enb_main
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vb vgp vgn vdd vhv vss

* MAIN TAP ENABLE
xenm_inv drv_en enb_main vdd vss drv_inv
xenm_buf enb_main en_main vdd vss drv_inv

* POST TAP ENABLE
* The gates take drv_en from en_main, which the main tails load heavily. Several enable edges at once, as an FFE
* write gives, coupled through their input devices into the logic's drv_en and lifted it 0.11 to 0.15 V past vdd.
xen0 en_main pen0 enb0 vdd vss drv_nand
xen1 en_main pen1 enb1 vdd vss drv_nand
xen2 en_main pen2 enb2 vdd vss drv_nand
xen3 en_main pen3 enb3 vdd vss drv_nand
xen4 en_main pen4 enb4 vdd vss drv_nand
xen5 en_main pen5 enb5 vdd vss drv_nand
xen6 en_main pen6 enb6 vdd vss drv_nand
xen7 en_main pen7 enb7 vdd vss drv_nand
xen8 en_main pen8 enb8 vdd vss drv_nand
xen9 en_main pen9 enb9 vdd vss drv_nand
xenb0 enb0 en0 vdd vss drv_inv
xenb1 enb1 en1 vdd vss drv_inv
xenb2 enb2 en2 vdd vss drv_inv
xenb3 enb3 en3 vdd vss drv_inv
xenb4 enb4 en4 vdd vss drv_inv
xenb5 enb5 en5 vdd vss drv_inv
xenb6 enb6 en6 vdd vss drv_inv
xenb7 enb7 en7 vdd vss drv_inv
xenb8 enb8 en8 vdd vss drv_inv
xenb9 enb9 en9 vdd vss drv_inv

* VDD-ABSENT PULL-DOWN
* Without vdd the lv gates sit at 0 V and the lv drains float up to VG less an hv
* threshold, which exceeds the lv gate-drain rating. nvdd rises to vb and pulls VG
* down to about 1.4 V through R3 until vdd returns.
xnvup vb nvdd vss rhigh w=0.5u l=300u                                                $ 1M, 2 uA from vb
xnvdn nvdd vdd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ static, small
xr3p vgp vgpd vss rhigh w=0.5u l=14u                                                 $ 45k, VG to 1.3 to 1.4 V
xr3n vgn vgnd vss rhigh w=0.5u l=14u                                                 $ 45k
xpdp vgpd nvdd vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small against R3
xpdn vgnd nvdd vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* C2 LEVEL SHIFTERS
xls0 c2b0 sw0 vb vdd vhv vss drv_c2shift
xls1 c2b1 sw1 vb vdd vhv vss drv_c2shift
xls2 c2b2 sw2 vb vdd vhv vss drv_c2shift

* VHV DECOUPLING
xdecap vhv vss cap_cmim w=80u l=80u  $ 9.6 pF

* VDD DECOUPLING
* The vdd bond wire rang against the lane's few pF of device capacitance, up to 70 mV over the supply
* at fast. The damped bank holds the ring near 500 MHz to Q of about 1 and the plain one takes the edge currents.
xdecap_vdd vdd vss cap_cmim w=60u l=60u m=4             $ 22 pF
xdamp_vdd vdd vdd_damp vss rppd w=40u l=0.5u m=2        $ 2.5 ohm with its heads, near sqrt(L/C)
xdecap_vdd_damp vdd_damp vss cap_cmim w=60u l=60u m=20  $ 108 pF

.ends drv_ctrl

.subckt drv_c2shift c2b sw vb vdd vhv vss
xinv c2b c2bn vdd vss drv_inv

* The input device is kept weak on purpose. It limits the pull-down current, so the
* cascode source stays near vb less a threshold while sw falls from vhv.
xin mid c2bn vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 6 to 18 uA over corners
xcas sw vb mid vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ static, small
xclamp vhv vb sw vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ low rail at vb less a threshold
xup vhv sw vss rhigh w=0.5u l=215u                                                   $ 700k
.ends drv_c2shift

.subckt drv_inv in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ static logic
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drv_inv

.subckt drv_nand a b out vdd vss
* The pull-down takes its source from an inverter on b instead of a second nmos in series.
* The node between two series nmos would float while both are off and be kicked below vss by the next edge of b.
xbinv b bn vdd vss drv_inv
xna out a bn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ static logic, pulls out to bn
xpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drv_nand

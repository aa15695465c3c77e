* bias unit testbench
.include header_tt.spice
.include ../../circuits/bias.sp

* SUPPLIES
vdd vdd 0 {vdd}
vhv vhv 0 {vhv}

* CHIP REFERENCE
iref vdd iref 100u
rref vdd iref 1meg

* ENABLE
ven en_src 0 pwl(0 0 100n 0 100.1n {vdd} 500n {vdd} 500.1n 0 700n 0 700.1n {vdd})
ren en_src drv_en 500

* BLOCK
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv vss bias
vss vss 0 0

* LOADS
* Plain capacitors stand in for the tail gates: 1225 units on vbn_drv, 360 on vbn_data, 130 on vbn_clk, and the cascode gates behind R2 on vb.
cload_drv vbn_drv 0 60p
cload_data vbn_data 0 18p
cload_clk vbn_clk 0 6.5p
cload_vb vb 0 2p

* CONVENTION CHECK
* A bare unit at 50 uA from an ideal source gives the level that every vbn net must match.
iunit vdd unit 50u
xunit unit unit 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
option klu
tran 50p 1000n 0 0.5n
let t_rise = 100.05n
let t_rise2 = 700.05n

* LEVELS
meas tran lvl_unit avg v(unit) from=450n to=490n
meas tran lvl_vbn_clk avg v(vbn_clk) from=450n to=490n
meas tran lvl_vbn_data avg v(vbn_data) from=450n to=490n
meas tran lvl_vbn_drv avg v(vbn_drv) from=450n to=490n
meas tran lvl_vb avg v(vb) from=450n to=490n
meas tran data_off max v(vbn_data) from=600n to=690n
meas tran drv_off max v(vbn_drv) from=600n to=690n

* SETTLING
let lo1 = lvl_vbn_drv - 2m
meas tran t_lo1 when v(vbn_drv)=lo1 cross=last from=100n to=500n
meas tran t_lo2 when v(vbn_drv)=lo1 cross=last from=700n to=1000n
let drv_settle = t_lo1 - t_rise
let drv_settle2 = t_lo2 - t_rise2
let dlo = lvl_vbn_data - 2m
meas tran t_dlo when v(vbn_data)=dlo cross=last from=100n to=500n
let data_settle = t_dlo - t_rise
meas tran drv_peak max v(vbn_drv) from=100n to=500n
meas tran drv_800 avg v(vbn_drv) from=950n to=990n

* CURRENTS
meas tran i_vdd avg i(vdd) from=450n to=490n
meas tran i_vhv avg i(vhv) from=450n to=490n
meas tran i_vdd_off avg i(vdd) from=600n to=690n
meas tran i_vdd_peak min i(vdd) from=100n to=200n
let i_total = -i_vdd - i_vhv - 50u

print lvl_vbn_clk lvl_vbn_data lvl_vbn_drv lvl_vb lvl_unit
print lvl_vbn_clk-lvl_unit lvl_vbn_data-lvl_unit lvl_vbn_drv-lvl_unit
print data_off drv_off drv_peak-lvl_vbn_drv drv_800-lvl_vbn_drv
print drv_settle drv_settle2 data_settle
print i_total i_vhv i_vdd_off i_vdd_peak
.endc
.end

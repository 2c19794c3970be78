hakea wlrange: underdrive level at each of the 16 codes
.include ../cells/hakea_wlgen.spice
.option method=gear reltol=1e-4

* SUPPLIES
* vddp is VDD less the header's drop
vvdd vdd 0 pwl(0 0 10n {vdd})
rheader vdd vddp 5
cvddp vddp 0 20p

* ENABLE AND CODES
ven en_source 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_source en 200
vhigh high_source 0 {vdd}
rhigh high_source high 1k

* ONE GENERATOR A CODE
xgen0 vddp en 0 0 0 0 vwl0 0 hakea_wlgen
xgen1 vddp en high 0 0 0 vwl1 0 hakea_wlgen
xgen2 vddp en 0 high 0 0 vwl2 0 hakea_wlgen
xgen3 vddp en high high 0 0 vwl3 0 hakea_wlgen
xgen4 vddp en 0 0 high 0 vwl4 0 hakea_wlgen
xgen5 vddp en high 0 high 0 vwl5 0 hakea_wlgen
xgen6 vddp en 0 high high 0 vwl6 0 hakea_wlgen
xgen7 vddp en high high high 0 vwl7 0 hakea_wlgen
xgen8 vddp en 0 0 0 high vwl8 0 hakea_wlgen
xgen9 vddp en high 0 0 high vwl9 0 hakea_wlgen
xgen10 vddp en 0 high 0 high vwl10 0 hakea_wlgen
xgen11 vddp en high high 0 high vwl11 0 hakea_wlgen
xgen12 vddp en 0 0 high high vwl12 0 hakea_wlgen
xgen13 vddp en high 0 high high vwl13 0 hakea_wlgen
xgen14 vddp en 0 high high high vwl14 0 hakea_wlgen
xgen15 vddp en high high high high vwl15 0 hakea_wlgen

.tran 1n 400n
.save v(vwl0) v(vwl1) v(vwl2) v(vwl3) v(vwl4) v(vwl5) v(vwl6) v(vwl7) v(vwl8) v(vwl9) v(vwl10) v(vwl11) v(vwl12) v(vwl13) v(vwl14) v(vwl15)
.meas tran vwl0 avg v(vwl0) from=380n to=400n
.meas tran vwl1 avg v(vwl1) from=380n to=400n
.meas tran vwl2 avg v(vwl2) from=380n to=400n
.meas tran vwl3 avg v(vwl3) from=380n to=400n
.meas tran vwl4 avg v(vwl4) from=380n to=400n
.meas tran vwl5 avg v(vwl5) from=380n to=400n
.meas tran vwl6 avg v(vwl6) from=380n to=400n
.meas tran vwl7 avg v(vwl7) from=380n to=400n
.meas tran vwl8 avg v(vwl8) from=380n to=400n
.meas tran vwl9 avg v(vwl9) from=380n to=400n
.meas tran vwl10 avg v(vwl10) from=380n to=400n
.meas tran vwl11 avg v(vwl11) from=380n to=400n
.meas tran vwl12 avg v(vwl12) from=380n to=400n
.meas tran vwl13 avg v(vwl13) from=380n to=400n
.meas tran vwl14 avg v(vwl14) from=380n to=400n
.meas tran vwl15 avg v(vwl15) from=380n to=400n
.meas tran vwl_code0_mv param='1000*vwl0'
.meas tran vwl_code1_mv param='1000*vwl1'
.meas tran vwl_code2_mv param='1000*vwl2'
.meas tran vwl_code3_mv param='1000*vwl3'
.meas tran vwl_code4_mv param='1000*vwl4'
.meas tran vwl_code5_mv param='1000*vwl5'
.meas tran vwl_code6_mv param='1000*vwl6'
.meas tran vwl_code7_mv param='1000*vwl7'
.meas tran vwl_code8_mv param='1000*vwl8'
.meas tran vwl_code9_mv param='1000*vwl9'
.meas tran vwl_code10_mv param='1000*vwl10'
.meas tran vwl_code11_mv param='1000*vwl11'
.meas tran vwl_code12_mv param='1000*vwl12'
.meas tran vwl_code13_mv param='1000*vwl13'
.meas tran vwl_code14_mv param='1000*vwl14'
.meas tran vwl_code15_mv param='1000*vwl15'
.meas tran vwl_floor_mv param='1000*vwl0'
.meas tran vwl_top_mv param='1000*vwl15'
.meas tran vwl_step_mv param='1000*(vwl15-vwl0)/15'
.end

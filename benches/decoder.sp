hakea decoder: one read and one write through the selective decoder, with a reset cycle held by clampv
.include ../cells/hakea_decoder.spice
.include ../cells/hakea_wlgen.spice
.include ../cells/hakea_cell.spice
.include trim_code.inc
.option method=gear reltol=1e-4

* SUPPLIES
* vddp is VDD less the header's drop
vvdd vdd 0 pwl(0 0 10n {vdd})
rheader vdd vddp 5
cvddp vddp 0 20p
bvret 0 vret i=max(0, ({vret}-v(vret))*1)
cvret vret 0 100p

* CLOCK AND REGISTERED INPUTS
* The registers change 0.4 ns after each rising edge. A read of word 21 is tried at 60 ns while
* clampv is still high, then word 21 is read at 80 ns and word 10 written at 100 ns.
vclk clk_source 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_source clk 200
vrd rd_source 0 pwl(0 0 60.4n {0*vdd} 60.5n {1*vdd} 100.4n {1*vdd} 100.5n {0*vdd})
rrd rd_source rd 200
vwr wr_source 0 pwl(0 0 100.4n {0*vdd} 100.5n {1*vdd} 120.4n {1*vdd} 120.5n {0*vdd})
rwr wr_source wr 200
va0 a0_source 0 pwl(0 0 60.4n {0*vdd} 60.5n {1*vdd} 100.4n {1*vdd} 100.5n {0*vdd} 120.4n {0*vdd} 120.5n {1*vdd})
ra0 a0_source a0 200
va1 a1_source 0 pwl(0 0 100.4n {0*vdd} 100.5n {1*vdd})
ra1 a1_source a1 200
va2 a2_source 0 pwl(0 0 60.4n {0*vdd} 60.5n {1*vdd} 100.4n {1*vdd} 100.5n {0*vdd} 120.4n {0*vdd} 120.5n {1*vdd})
ra2 a2_source a2 200
va3 a3_source 0 pwl(0 0 100.4n {0*vdd} 100.5n {1*vdd})
ra3 a3_source a3 200
va4 a4_source 0 pwl(0 0 60.4n {0*vdd} 60.5n {1*vdd} 100.4n {1*vdd} 100.5n {0*vdd} 120.4n {0*vdd} 120.5n {1*vdd})
ra4 a4_source a4 200
vclampv clampv_source 0 pwl(0 0 1n {vdd} 75n {vdd} 75.1n 0)
rclampv clampv_source clampv 200

* GENERATOR
xgen vddp vdd trim0 trim1 trim2 trim3 vwl 0 hakea_wlgen
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim3 trim3 0 {trim3*vdd}

* DECODER
xdecoder vddp vwl 0 clk a0 a1 a2 a3 a4 rd wr clampv wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7 boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15 sae pdis0 pdis1 csel0 csel1 we hakea_decoder

* LOADS
* Row switch inputs, eight sense amplifiers and eight column slices with their wires
cboost0 boost0 0 5f
cboost1 boost1 0 5f
cboost2 boost2 0 5f
cboost3 boost3 0 5f
cboost4 boost4 0 5f
cboost5 boost5 0 5f
cboost6 boost6 0 5f
cboost7 boost7 0 5f
cboost8 boost8 0 5f
cboost9 boost9 0 5f
cboost10 boost10 0 5f
cboost11 boost11 0 5f
cboost12 boost12 0 5f
cboost13 boost13 0 5f
cboost14 boost14 0 5f
cboost15 boost15 0 5f
csae sae 0 44f
cpdis0 pdis0 0 36f
cpdis1 pdis1 0 36f
ccsel0 csel0 0 36f
ccsel1 csel1 0 36f
cwe we 0 36f

* ARRAY
* The two accessed wordlines carry their eight cells and 20 fF of wire, and every other wordline
* the same as 33 fF. Bitlines are held by predischarge.
cwl0 wl0 0 33f
cwl1 wl1 0 33f
cwl2 wl2 0 33f
cwl3 wl3 0 33f
cwl4 wl4 0 33f
cwl5 wl5 0 33f
cwl6 wl6 0 33f
cwl7 wl7 0 33f
cwl8 wl8 0 33f
cwl9 wl9 0 33f
cwire10 wl10 0 20f
cwl11 wl11 0 33f
cwl12 wl12 0 33f
cwl13 wl13 0 33f
cwl14 wl14 0 33f
cwl15 wl15 0 33f
cwl16 wl16 0 33f
cwl17 wl17 0 33f
cwl18 wl18 0 33f
cwl19 wl19 0 33f
cwl20 wl20 0 33f
cwire21 wl21 0 20f
cwl22 wl22 0 33f
cwl23 wl23 0 33f
cwl24 wl24 0 33f
cwl25 wl25 0 33f
cwl26 wl26 0 33f
cwl27 wl27 0 33f
cwl28 wl28 0 33f
cwl29 wl29 0 33f
cwl30 wl30 0 33f
cwl31 wl31 0 33f
rbl0 bl0 0 2k
rblb0 blb0 0 2k
rbl1 bl1 0 2k
rblb1 blb1 0 2k
rbl2 bl2 0 2k
rblb2 blb2 0 2k
rbl3 bl3 0 2k
rblb3 blb3 0 2k
rbl4 bl4 0 2k
rblb4 blb4 0 2k
rbl5 bl5 0 2k
rblb5 blb5 0 2k
rbl6 bl6 0 2k
rblb6 blb6 0 2k
rbl7 bl7 0 2k
rblb7 blb7 0 2k
rbl8 bl8 0 2k
rblb8 blb8 0 2k
rbl9 bl9 0 2k
rblb9 blb9 0 2k
rbl10 bl10 0 2k
rblb10 blb10 0 2k
rbl11 bl11 0 2k
rblb11 blb11 0 2k
rbl12 bl12 0 2k
rblb12 blb12 0 2k
rbl13 bl13 0 2k
rblb13 blb13 0 2k
rbl14 bl14 0 2k
rblb14 blb14 0 2k
rbl15 bl15 0 2k
rblb15 blb15 0 2k
xcell10_1 bl1 blb1 wl21 vret vdd 0 hakea_cell
xcell10_3 bl3 blb3 wl21 vret vdd 0 hakea_cell
xcell10_5 bl5 blb5 wl21 vret vdd 0 hakea_cell
xcell10_7 bl7 blb7 wl21 vret vdd 0 hakea_cell
xcell10_9 bl9 blb9 wl21 vret vdd 0 hakea_cell
xcell10_11 bl11 blb11 wl21 vret vdd 0 hakea_cell
xcell10_13 bl13 blb13 wl21 vret vdd 0 hakea_cell
xcell10_15 bl15 blb15 wl21 vret vdd 0 hakea_cell
xcell5_0 bl0 blb0 wl10 vret vdd 0 hakea_cell
xcell5_2 bl2 blb2 wl10 vret vdd 0 hakea_cell
xcell5_4 bl4 blb4 wl10 vret vdd 0 hakea_cell
xcell5_6 bl6 blb6 wl10 vret vdd 0 hakea_cell
xcell5_8 bl8 blb8 wl10 vret vdd 0 hakea_cell
xcell5_10 bl10 blb10 wl10 vret vdd 0 hakea_cell
xcell5_12 bl12 blb12 wl10 vret vdd 0 hakea_cell
xcell5_14 bl14 blb14 wl10 vret vdd 0 hakea_cell

* WRONG WORDLINES
* The highest wordline outside its own access window
bwrong wrong 0 v=max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(wl0), v(wl1)), v(wl2)), v(wl3)), v(wl4)), v(wl5)), v(wl6)), v(wl7)), v(wl8)), v(wl9)), v(wl10)*(1-u(time-100n)*u(112n-time))), v(wl11)), v(wl12)), v(wl13)), v(wl14)), v(wl15)), v(wl16)), v(wl17)), v(wl18)), v(wl19)), v(wl20)), v(wl21)*(1-u(time-80n)*u(92n-time))), v(wl22)), v(wl23)), v(wl24)), v(wl25)), v(wl26)), v(wl27)), v(wl28)), v(wl29)), v(wl30)), v(wl31))
* The highest boost outside the read of row 10
bwrongboost wrongboost 0 v=max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(boost10)*(1-u(time-80n)*u(92n-time)), v(boost0)), v(boost1)), v(boost2)), v(boost3)), v(boost4)), v(boost5)), v(boost6)), v(boost7)), v(boost8)), v(boost9)), v(boost11)), v(boost12)), v(boost13)), v(boost14)), v(boost15))

.save v(clk) v(clampv) v(vwl) v(vddp) v(wl21) v(wl10) v(boost10) v(boost5) v(sae) v(pdis0) v(pdis1) v(csel0) v(csel1) v(we) v(wrong) v(wrongboost)
* step capped at 100 ps: 1.8 times fewer Newton iterations than the 20 ps of TSTEP alone, edges within 4 ps and
* levels within 0.1 mV (slow)
.tran 0.02n 130n 0 0.1n

.control
run
let half = 0.5*v(vddp)

* RESET CYCLE
meas tran clamp_wl_v max v(wl21) from=60n to=70n
meas tran clamp_boost_v max v(boost10) from=60n to=70n
meas tran clamp_sae_v max v(sae) from=60n to=70n
meas tran clamp_pdis_v min v(pdis1) from=60n to=70n

* READ
meas tran level_vwl avg v(vwl) from=75n to=80n
meas tran t_clk_r when v(clk)=half rise=1 from=79n
meas tran t_boost_r when v(boost10)=half rise=1 from=79n
meas tran t_wl_r when v(wl21)=0.9*level_vwl rise=1 from=79n
meas tran t_sae_r when v(sae)=half rise=1 from=79n
meas tran t_pdis_f when v(pdis1)=half fall=1 from=79n
meas tran t_csel_r when v(csel1)=half rise=1 from=79n
meas tran t_clk_f when v(clk)=half fall=1 from=85n
meas tran t_wl_f when v(wl21)=0.5*level_vwl fall=1 from=85n
meas tran t_boost_f when v(boost10)=half fall=1 from=85n
meas tran t_sae_f when v(sae)=half fall=1 from=85n
meas tran t_csel_f when v(csel1)=half fall=1 from=85n
meas tran t_pdis_r when v(pdis1)=half rise=1 from=85n
let t_boost_ns = 1e9*(t_boost_r - t_clk_r)
let t_wl_ns = 1e9*(t_wl_r - t_clk_r)
let t_sae_ns = 1e9*(t_sae_r - t_clk_r)
let t_pdis_ns = 1e9*(t_pdis_f - t_clk_r)
let t_csel_ns = 1e9*(t_csel_r - t_clk_r)
let wl_to_sae_ns = 1e9*(t_sae_r - t_wl_r)
let read_wl_fall_ns = 1e9*(t_wl_f - t_clk_f)
let read_boost_fall_ns = 1e9*(t_boost_f - t_clk_f)
let read_sae_fall_ns = 1e9*(t_sae_f - t_clk_f)
let read_csel_fall_ns = 1e9*(t_csel_f - t_clk_f)
let read_pdis_rise_ns = 1e9*(t_pdis_r - t_clk_f)
meas tran wl_read_max max v(wl21) from=80n to=90n
let wl_read_over_mv = 1000*(wl_read_max - level_vwl)
let read_order_ok = (t_boost_r lt t_wl_r) and (t_wl_r lt t_sae_r) and (t_wl_f lt t_boost_f) and (t_boost_f lt t_sae_f) and (t_boost_f lt t_csel_f) and (t_boost_f lt t_pdis_r)

* WRITE
meas tran t_clkw_r when v(clk)=half rise=1 from=99n
meas tran t_wlw_r when v(wl10)=0.9*v(vddp) rise=1 from=99n
meas tran t_we_r when v(we)=half rise=1 from=99n
meas tran t_pdisw_f when v(pdis0)=half fall=1 from=99n
meas tran t_clkw_f when v(clk)=half fall=1 from=105n
meas tran t_wlw_f when v(wl10)=half fall=1 from=105n
meas tran t_wlw_h when v(wl10)=half rise=1 from=99n
meas tran t_we_f when v(we)=half fall=1 from=105n
meas tran t_pdisw_r when v(pdis0)=half rise=1 from=105n
meas tran write_boost_v max v(boost5) from=99n to=115n
meas tran write_sae_v max v(sae) from=99n to=115n
let t_wlw_ns = 1e9*(t_wlw_r - t_clkw_r)
let t_we_ns = 1e9*(t_we_r - t_clkw_r)
let write_wl_fall_ns = 1e9*(t_wlw_f - t_clkw_f)
let write_we_fall_ns = 1e9*(t_we_f - t_clkw_f)
let write_pdis_rise_ns = 1e9*(t_pdisw_r - t_clkw_f)
let write_order_ok = (t_pdisw_f lt t_wlw_h) and (t_wlw_h lt t_we_r) and (t_wlw_f lt t_we_f) and (t_we_f lt t_pdisw_r)

meas tran wrong_wl_v max v(wrong) from=20n to=130n
meas tran wrong_boost_v max v(wrongboost) from=20n to=130n
print clamp_wl_v clamp_boost_v clamp_sae_v clamp_pdis_v
print t_boost_ns t_wl_ns t_sae_ns t_pdis_ns t_csel_ns wl_to_sae_ns
print read_wl_fall_ns read_boost_fall_ns read_sae_fall_ns read_csel_fall_ns read_pdis_rise_ns read_order_ok
print wrong_wl_v wrong_boost_v wl_read_over_mv
print t_wlw_ns t_we_ns write_wl_fall_ns write_we_fall_ns write_pdis_rise_ns write_order_ok write_boost_v write_sae_v
.endc
.end

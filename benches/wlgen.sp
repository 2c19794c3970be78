hakea wlgen: underdrive generator start-up from enable and its dip under a rising wordline
.include ../cells/hakea_wlgen.spice
.include ../cells/hakea_decoder.spice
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

* ENABLE AND CODE
ven en_source 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_source en 200
vtrim0 trim0_source 0 {trim0*vdd}
vtrim1 trim1_source 0 {trim1*vdd}
vtrim2 trim2_source 0 {trim2*vdd}
vtrim3 trim3_source 0 {trim3*vdd}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* WORDLINE DRIVER
* A read from 500 ns to 520 ns
vrdb rdb_source 0 pwl(0 0 10n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd})
rrdb rdb_source rdb 200
vwrb wrb_source 0 pwl(0 0 10n {vdd})
rwrb wrb_source wrb 200
vclampv clampv 0 0

* GENERATOR AND ONE WORDLINE OF EIGHT CELLS
xgen vddp en trim0 trim1 trim2 trim3 vwl 0 hakea_wlgen
xdriver rdb wrb clampv wl vwl vddp 0 hakea_wldrv
cwire wl 0 20f
xcell0 bl0 blb0 wl vret vdd 0 hakea_cell
xcell1 bl1 blb1 wl vret vdd 0 hakea_cell
xcell2 bl2 blb2 wl vret vdd 0 hakea_cell
xcell3 bl3 blb3 wl vret vdd 0 hakea_cell
xcell4 bl4 blb4 wl vret vdd 0 hakea_cell
xcell5 bl5 blb5 wl vret vdd 0 hakea_cell
xcell6 bl6 blb6 wl vret vdd 0 hakea_cell
xcell7 bl7 blb7 wl vret vdd 0 hakea_cell
* bitlines held by the predischarge devices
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

.save v(vwl) v(wl) v(en) v(rdb) v(vdd) v(vddp)
.tran 0.05n 540n

.control
run
meas tran level_final avg v(vwl) from=440n to=450n
let settle_error = abs(v(vwl) - level_final)
meas tran t_enable when v(en)=0.5*v(vdd) rise=1
meas tran t_within when settle_error=0.03 cross=last from=50n to=450n
let t_settle_ns = 1e9*(t_within - t_enable)
meas tran level_before avg v(vwl) from=495n to=500n
meas tran level_dip min v(vwl) from=500n to=520n
let droop_mv = 1000*(level_before - level_dip)
meas tran t_read when v(rdb)=0.5*v(vdd) fall=1 from=490n
meas tran t_wl90 when v(wl)=0.9*level_before rise=1 from=500n
let wl_rise_ns = 1e9*(t_wl90 - t_read)
let header_drop = v(vdd) - v(vddp)
meas tran v_header avg header_drop from=440n to=450n
let i_gen_ua = 1e6*v_header/5
let vwl_mv = 1000*level_final
print t_settle_ns droop_mv wl_rise_ns i_gen_ua vwl_mv
.endc
.end

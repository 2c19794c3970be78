hakea window_margin: butterflies of one cell at read bias for each of the 16 codes, one mismatch draw
.include ../cells/hakea_cell.spice
.include ../cells/hakea_supply.spice
.include ../cells/hakea_wlgen.spice
.include ../cells/hakea_decoder.spice
.include trim_code.inc
.option method=gear reltol=1e-4 klu

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
bvret 0 vret_regulated i=max(0, ({vret}-v(vret_regulated))*1)
cvret vret_regulated 0 100p
rvret vret_regulated vret 1

* CONTROLS
* Row boosted, generator on at the die's code, read pull-up of the wordline driver on.
vboost boost_source 0 {vdd}
rboost boost_source boost 200
vblock block_source 0 0
rblock block_source block 200
ven en_source 0 {vdd}
ren en_source en 200
vtrim0 trim0_source 0 {trim0*vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {trim1*vdd}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {trim2*vdd}
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 {trim3*vdd}
rtrim3 trim3_source trim3 1k
vrdb rdb_source 0 0
rrdb rdb_source rdb 200
vwrb wrb_source 0 {vdd}
rwrb wrb_source wrb 200
vclampv clampv_source 0 0
rclampv clampv_source clampv 200

* READ BIAS
xswitch vdd vret vcell boost block 0 hakea_rowswitch
xgenerator vddp en trim0 trim1 trim2 trim3 vwl 0 hakea_wlgen
xdriver rdb wrb clampv wl vwl vddp 0 hakea_wldrv

* CELL, OPENED
* Both bitlines sit at ground, the worst case for the high node. The two halves keep their own
* mismatch draws, and one sweep drives both inputs.
vsweep in 0 0
xleft 0 wl in out_left vcell vdd 0 hakea_half
xright 0 wl in out_right vcell vdd 0 hakea_half

.dc vsweep 0 {vdd} 5m

.control
* One butterfly a code. The mismatch draw stays the same across alterparam and reset, so the codes of
* one sample are compared on the same cell.
save out_left out_right
set wr_singlescale
set wr_vecnames
let code_index = 0
repeat 16
  alterparam code = $&code_index
  reset
  run
  set butterfly = butterfly_{$&code_index}.txt
  wrdata $butterfly v(out_left) v(out_right)
  let code_index = code_index + 1
end
.endc
.end

hakea critpath_loads: input capacitance of the blocks that the critical-path deck replaces by capacitors
.include ../cells/hakea_cell.spice
.include ../cells/hakea_colslice.spice
.include ../cells/hakea_sense.spice
.include ../cells/hakea_supply.spice
.include ../cells/hakea_decoder.spice
.option method=gear reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvret vret 0 {vret}
vzero zero 0 0

* TEST EDGES
* Each pin gets its own source, so its charge is read from that source alone. Control pins swing the
* full vddp in the direction of a read, the bitline only the first 100 mV, as in a read.
vpdis pdis 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vcsel csel 0 pwl(0 0 1n 0 1.2n {vdd})
vwe we 0 pwl(0 0 1n 0 1.2n {vdd})
vclampv clampv 0 pwl(0 0 1n 0 1.2n {vdd})
vsae sae 0 pwl(0 0 1n 0 1.2n {vdd})
vboost boost 0 pwl(0 0 1n 0 1.2n {vdd})
vwl wl 0 pwl(0 0 1n 0 1.2n {vdd})
vbl bl 0 pwl(0 0 1n 0 1.2n 0.1)
vclk clk 0 pwl(0 0 1n 0 1.2n {vdd})
vpa pa 0 pwl(0 0 1n 0 1.2n {vdd})
vpb pb 0 pwl(0 0 1n 0 1.2n {vdd})
vboostgo boostgo 0 pwl(0 0 1n 0 1.2n {vdd})
vrdwl rdwl 0 pwl(0 0 1n 0 1.2n {vdd})
vwrwl wrwl 0 pwl(0 0 1n 0 1.2n {vdd})
vrowclamp rowclamp 0 pwl(0 0 1n 0 1.2n {vdd})
vrail rail 0 pwl(0 0.55 1n 0.55 1.2n 0.65)
vcolumn column 0 pwl(0 0 1n 0 1.2n 0.1)
vmuxin muxin 0 pwl(0 0 1n 0 1.2n {vdd})
vvwl vwl_fixed 0 0.55

* ONE SLICE A PIN
* The other pins of each slice sit where they are during a read of another slice's column.
xslice_pdis b0 bb0 b1 bb1 pdis vddp zero zero zero zero zero s0 sb0 vddp 0 hakea_colslice
xslice_csel c0 cb0 c1 cb1 zero vddp csel zero zero zero zero s1 sb1 vddp 0 hakea_colslice
xslice_we d0 db0 d1 db1 vddp vddp zero zero we zero zero s2 sb2 vddp 0 hakea_colslice
xslice_clampv e0 eb0 e1 eb1 vddp vddp zero zero zero zero clampv s3 sb3 vddp 0 hakea_colslice
xsense_sae zero zero sae out_sae vddp 0 hakea_sense
cout_sae out_sae 0 10f

* ROW SWITCH OF A ROW THAT IS NOT READ
xswitch vdd vret vcell_test boost zero 0 hakea_rowswitch
ccell_test vcell_test 0 50f

* WORDLINE OF EIGHT CELLS
xw0 w0 wb0 wl vret vdd 0 hakea_cell
xw1 w1 wb1 wl vret vdd 0 hakea_cell
xw2 w2 wb2 wl vret vdd 0 hakea_cell
xw3 w3 wb3 wl vret vdd 0 hakea_cell
xw4 w4 wb4 wl vret vdd 0 hakea_cell
xw5 w5 wb5 wl vret vdd 0 hakea_cell
xw6 w6 wb6 wl vret vdd 0 hakea_cell
xw7 w7 wb7 wl vret vdd 0 hakea_cell
rw0 w0 0 1k
rwb0 wb0 0 1k
rw1 w1 0 1k
rwb1 wb1 0 1k
rw2 w2 0 1k
rwb2 wb2 0 1k
rw3 w3 0 1k
rwb3 wb3 0 1k
rw4 w4 0 1k
rwb4 wb4 0 1k
rw5 w5 0 1k
rwb5 wb5 0 1k
rw6 w6 0 1k
rwb6 wb6 0 1k
rw7 w7 0 1k
rwb7 wb7 0 1k

* SENSED BITLINE OF ANOTHER SLICE
* Column released and selected, 16 cells on it, the sense amplifier's input behind the mux
xslice_bl bl blk bl_other blk_other zero vddp vddp zero zero zero zero sbl_other sblb_other vddp 0 hakea_colslice
xsense_bl sbl_other sblb_other zero dout_bl vddp 0 hakea_sense
xb0 bl blk wloff vret vdd 0 hakea_cell
xb1 bl blk wloff vret vdd 0 hakea_cell
xb2 bl blk wloff vret vdd 0 hakea_cell
xb3 bl blk wloff vret vdd 0 hakea_cell
xb4 bl blk wloff vret vdd 0 hakea_cell
xb5 bl blk wloff vret vdd 0 hakea_cell
xb6 bl blk wloff vret vdd 0 hakea_cell
xb7 bl blk wloff vret vdd 0 hakea_cell
xb8 bl blk wloff vret vdd 0 hakea_cell
xb9 bl blk wloff vret vdd 0 hakea_cell
xb10 bl blk wloff vret vdd 0 hakea_cell
xb11 bl blk wloff vret vdd 0 hakea_cell
xb12 bl blk wloff vret vdd 0 hakea_cell
xb13 bl blk wloff vret vdd 0 hakea_cell
xb14 bl blk wloff vret vdd 0 hakea_cell
xb15 bl blk wloff vret vdd 0 hakea_cell
vwloff wloff 0 0
rblk blk 0 1k
cdout_bl dout_bl 0 10f

* DECODER ROWS THAT ARE NOT READ
* Each row sees one input move while the others stay where a read of another row leaves them.
xrow_pa pa zero zero zero zero zero zero zero vwl_fixed r0 rb0 boost_r0 vddp 0 hakea_dec_row
xrow_pb zero pb zero zero zero zero zero zero vwl_fixed r1 rb1 boost_r1 vddp 0 hakea_dec_row
xrow_boostgo zero zero boostgo zero zero zero zero zero vwl_fixed r2 rb2 boost_r2 vddp 0 hakea_dec_row
xrow_rdwl zero zero zero rdwl zero zero zero zero vwl_fixed r3 rb3 boost_r3 vddp 0 hakea_dec_row
xrow_wrwl zero zero zero zero zero wrwl zero zero vwl_fixed r4 rb4 boost_r4 vddp 0 hakea_dec_row
xrow_clampv zero zero zero zero zero zero zero rowclamp vwl_fixed r5 rb5 boost_r5 vddp 0 hakea_dec_row
xrow_vwl zero zero zero zero zero zero zero zero rail r6 rb6 boost_r6 vddp 0 hakea_dec_row

* BITLINE CELLS ALONE
xk0 column kb wloff vret vdd 0 hakea_cell
xk1 column kb wloff vret vdd 0 hakea_cell
xk2 column kb wloff vret vdd 0 hakea_cell
xk3 column kb wloff vret vdd 0 hakea_cell
xk4 column kb wloff vret vdd 0 hakea_cell
xk5 column kb wloff vret vdd 0 hakea_cell
xk6 column kb wloff vret vdd 0 hakea_cell
xk7 column kb wloff vret vdd 0 hakea_cell
xk8 column kb wloff vret vdd 0 hakea_cell
xk9 column kb wloff vret vdd 0 hakea_cell
xk10 column kb wloff vret vdd 0 hakea_cell
xk11 column kb wloff vret vdd 0 hakea_cell
xk12 column kb wloff vret vdd 0 hakea_cell
xk13 column kb wloff vret vdd 0 hakea_cell
xk14 column kb wloff vret vdd 0 hakea_cell
xk15 column kb wloff vret vdd 0 hakea_cell
rkb kb 0 1k

* ADDRESS MULTIPLEXER INPUT
* The address register's output feeds back into its own multiplexer.
xmux mux_out zero muxin zero vddp 0 sg13g2_mux2_1

* FLIP-FLOP CLOCK PIN
xflop q_flop clk zero vddp vddp 0 sg13g2_dfrbpq_1

.control
save v(vdd) i(vpdis) i(vcsel) i(vwe) i(vclampv) i(vsae) i(vboost) i(vwl) i(vbl) i(vclk) i(vpa) i(vpb) i(vboostgo) i(vrdwl) i(vwrwl) i(vrowclamp) i(vrail) i(vcolumn) i(vmuxin)
tran 5p 3n
meas tran supply find v(vdd) at=2n
meas tran q_pdis integ i(vpdis) from=0.9n to=3n
meas tran q_csel integ i(vcsel) from=0.9n to=3n
meas tran q_we integ i(vwe) from=0.9n to=3n
meas tran q_clampv integ i(vclampv) from=0.9n to=3n
meas tran q_sae integ i(vsae) from=0.9n to=3n
meas tran q_boost integ i(vboost) from=0.9n to=3n
meas tran q_wl integ i(vwl) from=0.9n to=3n
meas tran q_bl integ i(vbl) from=0.9n to=3n
meas tran q_clk integ i(vclk) from=0.9n to=3n
meas tran q_pa integ i(vpa) from=0.9n to=3n
meas tran q_pb integ i(vpb) from=0.9n to=3n
meas tran q_boostgo integ i(vboostgo) from=0.9n to=3n
meas tran q_rdwl integ i(vrdwl) from=0.9n to=3n
meas tran q_wrwl integ i(vwrwl) from=0.9n to=3n
meas tran q_rowclamp integ i(vrowclamp) from=0.9n to=3n
meas tran q_rail integ i(vrail) from=0.9n to=3n
meas tran q_column integ i(vcolumn) from=0.9n to=3n
meas tran q_muxin integ i(vmuxin) from=0.9n to=3n
let c_slice_pdis_ff = 1e15*abs(q_pdis)/supply
let c_slice_csel_ff = 1e15*abs(q_csel)/supply
let c_slice_we_ff = 1e15*abs(q_we)/supply
let c_slice_clampv_ff = 1e15*abs(q_clampv)/supply
let c_sense_sae_ff = 1e15*abs(q_sae)/supply
let c_boost_ff = 1e15*abs(q_boost)/supply
let c_wordline_cells_ff = 1e15*abs(q_wl)/supply
let c_bitline_sensed_ff = 1e15*abs(q_bl)/0.1
let c_flop_clk_ff = 1e15*abs(q_clk)/supply
let c_row_pa_ff = 1e15*abs(q_pa)/supply
let c_row_pb_ff = 1e15*abs(q_pb)/supply
let c_row_boostgo_ff = 1e15*abs(q_boostgo)/supply
let c_row_rdwl_ff = 1e15*abs(q_rdwl)/supply
let c_row_wrwl_ff = 1e15*abs(q_wrwl)/supply
let c_row_clampv_ff = 1e15*abs(q_rowclamp)/supply
let c_row_vwl_ff = 1e15*abs(q_rail)/0.1
let c_bitline_cells_ff = 1e15*abs(q_column)/0.1
let c_mux_input_ff = 1e15*abs(q_muxin)/supply
print c_slice_pdis_ff c_slice_csel_ff c_slice_we_ff c_slice_clampv_ff c_sense_sae_ff c_boost_ff c_wordline_cells_ff c_bitline_sensed_ff c_flop_clk_ff
print c_row_pa_ff c_row_pb_ff c_row_boostgo_ff c_row_rdwl_ff c_row_wrwl_ff c_row_clampv_ff c_row_vwl_ff c_bitline_cells_ff c_mux_input_ff
.endc
.end

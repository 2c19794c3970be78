hakea readpath: write and read one cell in each column of a slice, sensed through the StrongARM
.include ../cells/hakea_cell.spice
.include ../cells/hakea_colslice.spice
.include ../cells/hakea_sense.spice
.include ../cells/hakea_supply.spice
.option method=gear reltol=1e-4
.param vwl = 0.55

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
bvret 0 vret_regulated i=max(0, ({vret}-v(vret_regulated))*1)
cvret vret_regulated 0 100p
rvret vret_regulated vret 1
vwloff wloff 0 0

* ROW SUPPLY
vboost boost_source 0 pwl(0 0 18.9n 0 19n {vdd} 23.5n {vdd} 23.6n 0 26.9n 0 27n {vdd} 31.5n {vdd} 31.6n 0)
rboost boost_source boost 200
vblock block_source 0 0
rblock block_source block 200
xswitch vdd vret vcell0 boost block 0 hakea_rowswitch

* SEQUENCE
* write 1 into column 0 at 2 ns, write 0 into column 1 at 10 ns, read column 0 at 18 ns, read column 1 at 26 ns
vwl0 wl0_source 0 pwl(0 0 3.9n 0 4.2n {vdd} 6.9n {vdd} 7.2n 0 19.9n 0 20.2n {vwl} 23n {vwl} 23.3n 0)
rwl0 wl0_source wl0 1k
vwl1 wl1_source 0 pwl(0 0 11.9n 0 12.2n {vdd} 14.9n {vdd} 15.2n 0 27.9n 0 28.2n {vwl} 31n {vwl} 31.3n 0)
rwl1 wl1_source wl1 1k
vpdis0 pdis0_source 0 pwl(0 {vdd} 2.9n {vdd} 3n 0 7.9n 0 8n {vdd} 18.9n {vdd} 19n 0 24n 0 24.1n {vdd})
rpdis0 pdis0_source pdis0 200
vpdis1 pdis1_source 0 pwl(0 {vdd} 10.9n {vdd} 11n 0 15.9n 0 16n {vdd} 26.9n {vdd} 27n 0 32n 0 32.1n {vdd})
rpdis1 pdis1_source pdis1 200
vcsel0 csel0_source 0 pwl(0 0 2.9n 0 3.0n {vdd} 7.9n {vdd} 8.0n 0 18.9n 0 19.0n {vdd} 24n {vdd} 24.1n 0)
rcsel0 csel0_source csel0 200
vcsel1 csel1_source 0 pwl(0 0 10.9n 0 11.0n {vdd} 15.9n {vdd} 16.0n 0 26.9n 0 27.0n {vdd} 32n {vdd} 32.1n 0)
rcsel1 csel1_source csel1 200
vwe we_source 0 pwl(0 0 3.9n 0 4.0n {vdd} 7.4n {vdd} 7.5n 0 11.9n 0 12.0n {vdd} 15.4n {vdd} 15.5n 0)
rwe we_source we 200
vdin din_source 0 pwl(0 0 2.4n 0 2.5n {vdd} 10.4n {vdd} 10.5n 0)
rdin din_source din 200
vsae sae_source 0 pwl(0 0 21.9n 0 22.0n {vdd} 24n {vdd} 24.1n 0 29.9n 0 30.0n {vdd} 32n {vdd} 32.1n 0)
rsae sae_source sae 200
vclampv clampv_source 0 0
rclampv clampv_source clampv 200

* COLUMNS
* Row 0 holds the accessed cells, and every other cell of a column stores the opposite value.
xc0r0 bl0 blb0 wl0 vcell0 vdd 0 hakea_cell
xc0r1 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r2 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r3 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r4 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r5 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r6 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r7 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r8 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r9 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r10 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r11 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r12 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r13 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r14 bl0 blb0 wloff vret vdd 0 hakea_cell
xc0r15 bl0 blb0 wloff vret vdd 0 hakea_cell
xc1r0 bl1 blb1 wl1 vcell0 vdd 0 hakea_cell
xc1r1 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r2 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r3 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r4 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r5 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r6 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r7 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r8 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r9 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r10 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r11 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r12 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r13 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r14 bl1 blb1 wloff vret vdd 0 hakea_cell
xc1r15 bl1 blb1 wloff vret vdd 0 hakea_cell
* wires as in the array, and the other 14 cells of row 0 as 1 fF each on vcell0
cwirebl0 bl0 0 8f
cwireblb0 blb0 0 8f
cwirebl1 bl1 0 8f
cwireblb1 blb1 0 8f
cwirewl0 wl0 0 10f
cwirewl1 wl1 0 10f
cwirevcell0 vcell0 0 24f

* PERIPHERY
xcolumn bl0 blb0 bl1 blb1 pdis0 pdis1 csel0 csel1 we din clampv sbl sblb vddp 0 hakea_colslice
xsense sbl sblb sae dout vddp 0 hakea_sense
cdout dout 0 10f

* INITIAL STATE
.ic v(xc0r0.q)={0} v(xc0r0.qb)={vret}
.ic v(xc0r1.q)={0} v(xc0r1.qb)={vret}
.ic v(xc0r2.q)={0} v(xc0r2.qb)={vret}
.ic v(xc0r3.q)={0} v(xc0r3.qb)={vret}
.ic v(xc0r4.q)={0} v(xc0r4.qb)={vret}
.ic v(xc0r5.q)={0} v(xc0r5.qb)={vret}
.ic v(xc0r6.q)={0} v(xc0r6.qb)={vret}
.ic v(xc0r7.q)={0} v(xc0r7.qb)={vret}
.ic v(xc0r8.q)={0} v(xc0r8.qb)={vret}
.ic v(xc0r9.q)={0} v(xc0r9.qb)={vret}
.ic v(xc0r10.q)={0} v(xc0r10.qb)={vret}
.ic v(xc0r11.q)={0} v(xc0r11.qb)={vret}
.ic v(xc0r12.q)={0} v(xc0r12.qb)={vret}
.ic v(xc0r13.q)={0} v(xc0r13.qb)={vret}
.ic v(xc0r14.q)={0} v(xc0r14.qb)={vret}
.ic v(xc0r15.q)={0} v(xc0r15.qb)={vret}
.ic v(xc1r0.q)={vret} v(xc1r0.qb)={0}
.ic v(xc1r1.q)={vret} v(xc1r1.qb)={0}
.ic v(xc1r2.q)={vret} v(xc1r2.qb)={0}
.ic v(xc1r3.q)={vret} v(xc1r3.qb)={0}
.ic v(xc1r4.q)={vret} v(xc1r4.qb)={0}
.ic v(xc1r5.q)={vret} v(xc1r5.qb)={0}
.ic v(xc1r6.q)={vret} v(xc1r6.qb)={0}
.ic v(xc1r7.q)={vret} v(xc1r7.qb)={0}
.ic v(xc1r8.q)={vret} v(xc1r8.qb)={0}
.ic v(xc1r9.q)={vret} v(xc1r9.qb)={0}
.ic v(xc1r10.q)={vret} v(xc1r10.qb)={0}
.ic v(xc1r11.q)={vret} v(xc1r11.qb)={0}
.ic v(xc1r12.q)={vret} v(xc1r12.qb)={0}
.ic v(xc1r13.q)={vret} v(xc1r13.qb)={0}
.ic v(xc1r14.q)={vret} v(xc1r14.qb)={0}
.ic v(xc1r15.q)={vret} v(xc1r15.qb)={0}
.ic v(xsense.hold)=0 v(xsense.holdb)={vdd} v(dout)=0

.control
save sbl sblb sae dout xc0r0.q xc0r0.qb xc1r0.q xc1r0.qb
tran 10p 34n
let cell_one = v(xc0r0.q) - v(xc0r0.qb)
let cell_zero = v(xc1r0.q) - v(xc1r0.qb)
let sensed = v(sbl) - v(sblb)
meas tran vdd_end find v(sae) at=23n
let half = 0.5*vdd_end

meas tran write_one find cell_one at=9.5n
meas tran write_zero find cell_zero at=17.5n
let write_errors = 0
if write_one < 0.1
  let write_errors = write_errors + 1
end
if write_zero > -0.1
  let write_errors = write_errors + 1
end

meas tran dv_one find sensed when v(sae)=$&half rise=1
meas tran dv_zero find sensed when v(sae)=$&half rise=2
meas tran t_one trig v(sae) val=$&half rise=1 targ v(dout) val=$&half rise=1
meas tran t_zero trig v(sae) val=$&half rise=2 targ v(dout) val=$&half fall=1
meas tran read_one find v(dout) at=25.5n
meas tran read_zero find v(dout) at=33.5n
meas tran kept_one find cell_one at=25.5n
meas tran kept_zero find cell_zero at=33.5n
let read_errors = 0
if read_one < half
  let read_errors = read_errors + 1
end
if read_zero > half
  let read_errors = read_errors + 1
end
if kept_one < 0.1
  let read_errors = read_errors + 1
end
if kept_zero > -0.1
  let read_errors = read_errors + 1
end

let dv_sae_mv = 1000*min(dv_one, -dv_zero)
let t_dout_ns = 1e9*max(t_one, t_zero)
print dv_sae_mv t_dout_ns read_errors write_errors
.endc
.end

hakea slice_return: predischarge returns a written bitline to ground
.include ../cells/hakea_cell.spice
.include ../cells/hakea_colslice.spice
.include ../cells/hakea_sense.spice
.option method=gear reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvret vret_source 0 {vret}
rvret vret_source vret 1
vwloff wloff 0 0

* CONTROLS
* Column 0 is written with a 1 from 1.5 to 3.5 ns and with a 0 from 6.5 to 8.5 ns; each time the column
* is deselected and predischarge returns at 4 ns and 9 ns. Column 1 stays grounded. Every control comes
* through the decoder's 200 ohm driver with 0.1 ns edges.
vpdis0 pdis0_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd})
rpdis0 pdis0_source pdis0 200
vpdis1 pdis1_source 0 {vdd}
rpdis1 pdis1_source pdis1 200
vcsel0 csel0_source 0 pwl(0 0 1.1n 0 1.2n {vdd} 3.8n {vdd} 3.9n 0 6.1n 0 6.2n {vdd} 8.8n {vdd} 8.9n 0)
rcsel0 csel0_source csel0 200
vcsel1 csel1_source 0 0
rcsel1 csel1_source csel1 200
vwe we_source 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0 6.5n 0 6.6n {vdd} 8.5n {vdd} 8.6n 0)
rwe we_source we 200
vdin din_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rdin din_source din 200
vclampv clampv_source 0 0
rclampv clampv_source clampv 200
vsae sae_source 0 0
rsae sae_source sae 200

* COLUMNS
* Sixteen cells on each bitline, all with their wordlines low, and the bitline wire as in the array.
xc0r0 bl0 blb0 wloff vret vdd 0 hakea_cell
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
xc1r0 bl1 blb1 wloff vret vdd 0 hakea_cell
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
xwbl0 bl0 0 cparasitic c=8f
xwblb0 blb0 0 cparasitic c=8f
xwbl1 bl1 0 cparasitic c=8f
xwblb1 blb1 0 cparasitic c=8f

* DUT AND ITS NEXT STAGE
xcolumn bl0 blb0 bl1 blb1 pdis0 pdis1 csel0 csel1 we din clampv sbl sblb vddp 0 hakea_colslice
xsense sbl sblb sae dout vddp 0 hakea_sense
xcdout dout 0 cparasitic c=10f

.ic v(xc0r0.q)=0 v(xc0r0.qb)={vret} v(xc0r1.q)=0 v(xc0r1.qb)={vret} v(xc0r2.q)=0 v(xc0r2.qb)={vret} v(xc0r3.q)=0 v(xc0r3.qb)={vret}
.ic v(xc0r4.q)=0 v(xc0r4.qb)={vret} v(xc0r5.q)=0 v(xc0r5.qb)={vret} v(xc0r6.q)=0 v(xc0r6.qb)={vret} v(xc0r7.q)=0 v(xc0r7.qb)={vret}
.ic v(xc0r8.q)=0 v(xc0r8.qb)={vret} v(xc0r9.q)=0 v(xc0r9.qb)={vret} v(xc0r10.q)=0 v(xc0r10.qb)={vret} v(xc0r11.q)=0 v(xc0r11.qb)={vret}
.ic v(xc0r12.q)=0 v(xc0r12.qb)={vret} v(xc0r13.q)=0 v(xc0r13.qb)={vret} v(xc0r14.q)=0 v(xc0r14.qb)={vret} v(xc0r15.q)=0 v(xc0r15.qb)={vret}
.ic v(xc1r0.q)=0 v(xc1r0.qb)={vret} v(xc1r1.q)=0 v(xc1r1.qb)={vret} v(xc1r2.q)=0 v(xc1r2.qb)={vret} v(xc1r3.q)=0 v(xc1r3.qb)={vret}
.ic v(xc1r4.q)=0 v(xc1r4.qb)={vret} v(xc1r5.q)=0 v(xc1r5.qb)={vret} v(xc1r6.q)=0 v(xc1r6.qb)={vret} v(xc1r7.q)=0 v(xc1r7.qb)={vret}
.ic v(xc1r8.q)=0 v(xc1r8.qb)={vret} v(xc1r9.q)=0 v(xc1r9.qb)={vret} v(xc1r10.q)=0 v(xc1r10.qb)={vret} v(xc1r11.q)=0 v(xc1r11.qb)={vret}
.ic v(xc1r12.q)=0 v(xc1r12.qb)={vret} v(xc1r13.q)=0 v(xc1r13.qb)={vret} v(xc1r14.q)=0 v(xc1r14.qb)={vret} v(xc1r15.q)=0 v(xc1r15.qb)={vret}

.control
save pdis0 bl0 blb0
tran 10p 11n
meas tran vdd_end find v(pdis0) at=10n
let high = 0.9*vdd_end
let low = 0.1*vdd_end
let half = 0.5*vdd_end

* Both bitlines must have been written to 90 % before their return counts.
meas tran written_one find v(bl0) at=3.9n
meas tran written_zero find v(blb0) at=8.9n
meas tran t_one trig v(pdis0) val=$&half rise=1 targ v(bl0) val=$&low fall=1
meas tran t_zero trig v(pdis0) val=$&half rise=2 targ v(blb0) val=$&low fall=1
let write_errors = 0
if written_one < high
  let write_errors = write_errors + 1
end
if written_zero < high
  let write_errors = write_errors + 1
end
print write_errors
if write_errors = 0
  let return_ns = 1e9*max(t_one, t_zero)
  print return_ns
end
.endc
.end

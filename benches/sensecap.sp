hakea sensecap: capacitance of the sensed node with column 0 selected
.include ../cells/hakea_cell.spice
.include ../cells/hakea_colslice.spice
.include ../cells/hakea_sense.spice
.option method=gear reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
bvret 0 vret_regulated i=max(0, ({vret}-v(vret_regulated))*1)
cvret vret_regulated 0 100p
rvret vret_regulated vcell 1
vwloff wloff 0 0

* CONTROLS
* Column 0 is released and selected, column 1 stays grounded, and the sense amplifier stays off.
vpdis0 pdis0_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpdis0 pdis0_source pdis0 200
vpdis1 pdis1_source 0 {vdd}
rpdis1 pdis1_source pdis1 200
vcsel0 csel0_source 0 pwl(0 0 1n 0 1.1n {vdd})
rcsel0 csel0_source csel0 200
vcsel1 csel1_source 0 0
rcsel1 csel1_source csel1 200
vwe we_source 0 0
rwe we_source we 200
vdin din_source 0 0
rdin din_source din 200
vclampv clampv_source 0 0
rclampv clampv_source clampv 200
vsae sae_source 0 0
rsae sae_source sae 200

* TEST CURRENT
* 1 uA is the nominal cell's read current, so the junctions are charged over the same swing.
iinject 0 sbl pwl(0 0 3n 0 3.1n 1u)

* COLUMNS
xc0r0 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r1 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r2 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r3 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r4 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r5 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r6 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r7 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r8 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r9 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r10 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r11 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r12 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r13 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r14 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc0r15 bl0 blb0 wloff vcell vdd 0 hakea_cell
xc1r0 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r1 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r2 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r3 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r4 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r5 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r6 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r7 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r8 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r9 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r10 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r11 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r12 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r13 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r14 bl1 blb1 wloff vcell vdd 0 hakea_cell
xc1r15 bl1 blb1 wloff vcell vdd 0 hakea_cell
* bitline wire, as in the array
cwirebl0 bl0 0 8f
cwireblb0 blb0 0 8f
cwirebl1 bl1 0 8f
cwireblb1 blb1 0 8f

* PERIPHERY
xcolumn bl0 blb0 bl1 blb1 pdis0 pdis1 csel0 csel1 we din clampv sbl sblb vddp 0 hakea_colslice
xsense sbl sblb sae dout vddp 0 hakea_sense
cdout dout 0 10f

.ic v(xc0r0.q)=0 v(xc0r0.qb)={vret} v(xc0r1.q)=0 v(xc0r1.qb)={vret} v(xc0r2.q)=0 v(xc0r2.qb)={vret} v(xc0r3.q)=0 v(xc0r3.qb)={vret} v(xc0r4.q)=0 v(xc0r4.qb)={vret} v(xc0r5.q)=0 v(xc0r5.qb)={vret} v(xc0r6.q)=0 v(xc0r6.qb)={vret} v(xc0r7.q)=0 v(xc0r7.qb)={vret} v(xc0r8.q)=0 v(xc0r8.qb)={vret} v(xc0r9.q)=0 v(xc0r9.qb)={vret} v(xc0r10.q)=0 v(xc0r10.qb)={vret} v(xc0r11.q)=0 v(xc0r11.qb)={vret} v(xc0r12.q)=0 v(xc0r12.qb)={vret} v(xc0r13.q)=0 v(xc0r13.qb)={vret} v(xc0r14.q)=0 v(xc0r14.qb)={vret} v(xc0r15.q)=0 v(xc0r15.qb)={vret} v(xc1r0.q)=0 v(xc1r0.qb)={vret} v(xc1r1.q)=0 v(xc1r1.qb)={vret} v(xc1r2.q)=0 v(xc1r2.qb)={vret} v(xc1r3.q)=0 v(xc1r3.qb)={vret} v(xc1r4.q)=0 v(xc1r4.qb)={vret} v(xc1r5.q)=0 v(xc1r5.qb)={vret} v(xc1r6.q)=0 v(xc1r6.qb)={vret} v(xc1r7.q)=0 v(xc1r7.qb)={vret} v(xc1r8.q)=0 v(xc1r8.qb)={vret} v(xc1r9.q)=0 v(xc1r9.qb)={vret} v(xc1r10.q)=0 v(xc1r10.qb)={vret} v(xc1r11.q)=0 v(xc1r11.qb)={vret} v(xc1r12.q)=0 v(xc1r12.qb)={vret} v(xc1r13.q)=0 v(xc1r13.qb)={vret} v(xc1r14.q)=0 v(xc1r14.qb)={vret} v(xc1r15.q)=0 v(xc1r15.qb)={vret}

.control
save sbl
tran 10p 8n
* The slope over a fixed window after the test current starts: a threshold crossing would also catch the
* kick of csel through the drawn coupling, which comes first.
let v_start = -1
let v_end = -1
meas tran v_start find v(sbl) at=3.6n
meas tran v_end find v(sbl) at=4.6n
if v_end - v_start > 1m
  let c_sense_ff = 1e15 * 1e-6 * 1e-9 / (v_end - v_start)
  print c_sense_ff
else
  echo the sensed node did not rise under the test current
end
.endc
.end

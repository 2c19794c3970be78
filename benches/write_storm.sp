hakea write_storm: 1000 writes of the same value into one cell of a column, the other fifteen cells intact
.include ../cells/hakea_cell.spice
.include ../cells/hakea_supply.spice
.include ../cells/hakea_decoder.spice
.include ../cells/hakea_colslice.spice
.include ../cells/hakea_sense.spice
.option method=gear

* SUPPLIES
vvdd vdd 0 {vdd}
rheader vdd vddp 5
xdecouple vddp 0 cparasitic c=20p
bvret 0 vret i=max(0, ({vret}-v(vret))*1)
cvret vret 0 100p
* The supply block's VRET bleeder, which keeps VRET from rising when the raised bitline leaks into
* the high nodes. The regulator can only source.
xbleed vret vddp 0 0 sg13_hv_nmos w=0.3u l=3u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* DECODER OUTPUTS
* A write of 1 into row 0 every 20 ns from 20 ns on, 1000 in all. Every write raises bl0, the worst
* case for the cells that hold 0 on that side. The edges follow the decoder bench.
.param period=20n
vpdis0 pdis0_source 0 pulse({vdd} 0 20.9n 0.1n 0.1n 10.8n {period} 1000)
rpdis0 pdis0_source pdis0 200
vcsel0 csel0_source 0 pulse(0 {vdd} 21n 0.1n 0.1n 10.8n {period} 1000)
rcsel0 csel0_source csel0 200
vwrb wrb_source 0 pulse({vdd} 0 21.1n 0.1n 0.1n 9.4n {period} 1000)
rwrb wrb_source wrb0 200
vwe we_source 0 pulse(0 {vdd} 21.5n 0.1n 0.1n 9.9n {period} 1000)
rwe we_source we 200
vpdis1 pdis1_source 0 {vdd}
rpdis1 pdis1_source pdis1 200
vcsel1 csel1_source 0 0
rcsel1 csel1_source csel1 200
vdin din_source 0 {vdd}
rdin din_source din 200
vrdb rdb_source 0 {vdd}
rrdb rdb_source rdb 200
vidle idle_source 0 {vdd}
ridle idle_source idle 200
vsae sae_source 0 0
rsae sae_source sae 200
vclampv clampv_source 0 0
rclampv clampv_source clampv 200
vboost boost_source 0 0
rboost boost_source boost 200
vblock block_source 0 0
rblock block_source block 200

* ROW SUPPLIES
* Row 0 has its own switch, and one switch stands for the fifteen other rows.
xswitch0 vdd vret vcell0 boost block 0 hakea_rowswitch
xswitch_rest vdd vret vcellrest boost block 0 hakea_rowswitch

* READ RAIL
* No read happens here, so vwl carries only the generator's output capacitor. The generator itself
* would double the run time.
xvwl vwl 0 cap_cmim w=41u l=41u

* WORDLINE DRIVERS
* Each wordline carries the other seven cells of its word and the wire.
xdriver0 rdb wrb0 clampv wl0 vwl vddp 0 hakea_wldrv
xwordload0 wl0 0 cparasitic c=28f
xdriver1 idle idle clampv wl1 vwl vddp 0 hakea_wldrv
xwordload1 wl1 0 cparasitic c=28f
xdriver2 idle idle clampv wl2 vwl vddp 0 hakea_wldrv
xwordload2 wl2 0 cparasitic c=28f
xdriver3 idle idle clampv wl3 vwl vddp 0 hakea_wldrv
xwordload3 wl3 0 cparasitic c=28f
xdriver4 idle idle clampv wl4 vwl vddp 0 hakea_wldrv
xwordload4 wl4 0 cparasitic c=28f
xdriver5 idle idle clampv wl5 vwl vddp 0 hakea_wldrv
xwordload5 wl5 0 cparasitic c=28f
xdriver6 idle idle clampv wl6 vwl vddp 0 hakea_wldrv
xwordload6 wl6 0 cparasitic c=28f
xdriver7 idle idle clampv wl7 vwl vddp 0 hakea_wldrv
xwordload7 wl7 0 cparasitic c=28f
xdriver8 idle idle clampv wl8 vwl vddp 0 hakea_wldrv
xwordload8 wl8 0 cparasitic c=28f
xdriver9 idle idle clampv wl9 vwl vddp 0 hakea_wldrv
xwordload9 wl9 0 cparasitic c=28f
xdriver10 idle idle clampv wl10 vwl vddp 0 hakea_wldrv
xwordload10 wl10 0 cparasitic c=28f
xdriver11 idle idle clampv wl11 vwl vddp 0 hakea_wldrv
xwordload11 wl11 0 cparasitic c=28f
xdriver12 idle idle clampv wl12 vwl vddp 0 hakea_wldrv
xwordload12 wl12 0 cparasitic c=28f
xdriver13 idle idle clampv wl13 vwl vddp 0 hakea_wldrv
xwordload13 wl13 0 cparasitic c=28f
xdriver14 idle idle clampv wl14 vwl vddp 0 hakea_wldrv
xwordload14 wl14 0 cparasitic c=28f
xdriver15 idle idle clampv wl15 vwl vddp 0 hakea_wldrv
xwordload15 wl15 0 cparasitic c=28f

* COLUMN
* Odd rows hold 0 on the bl side and even rows hold 1.
xrow0 bl0 blb0 wl0 vcell0 vdd 0 hakea_cell
xrow1 bl0 blb0 wl1 vcellrest vdd 0 hakea_cell
xrow2 bl0 blb0 wl2 vcellrest vdd 0 hakea_cell
xrow3 bl0 blb0 wl3 vcellrest vdd 0 hakea_cell
xrow4 bl0 blb0 wl4 vcellrest vdd 0 hakea_cell
xrow5 bl0 blb0 wl5 vcellrest vdd 0 hakea_cell
xrow6 bl0 blb0 wl6 vcellrest vdd 0 hakea_cell
xrow7 bl0 blb0 wl7 vcellrest vdd 0 hakea_cell
xrow8 bl0 blb0 wl8 vcellrest vdd 0 hakea_cell
xrow9 bl0 blb0 wl9 vcellrest vdd 0 hakea_cell
xrow10 bl0 blb0 wl10 vcellrest vdd 0 hakea_cell
xrow11 bl0 blb0 wl11 vcellrest vdd 0 hakea_cell
xrow12 bl0 blb0 wl12 vcellrest vdd 0 hakea_cell
xrow13 bl0 blb0 wl13 vcellrest vdd 0 hakea_cell
xrow14 bl0 blb0 wl14 vcellrest vdd 0 hakea_cell
xrow15 bl0 blb0 wl15 vcellrest vdd 0 hakea_cell

* COLUMN SLICE AND SENSE AMPLIFIER
xslice bl0 blb0 bl1 blb1 pdis0 pdis1 csel0 csel1 we din clampv sbl sblb vddp 0 hakea_colslice
xsense sbl sblb sae dout vddp 0 hakea_sense
xload_bl1 bl1 0 cparasitic c=12f
xload_blb1 blb1 0 cparasitic c=12f
xload_dout dout 0 cparasitic c=10f

* WORST LOW NODE
* The highest low node of the fifteen unwritten cells
bworst worst 0 v=max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(xrow1.q), v(xrow2.qb)), v(xrow3.q)), v(xrow4.qb)), v(xrow5.q)), v(xrow6.qb)), v(xrow7.q)), v(xrow8.qb)), v(xrow9.q)), v(xrow10.qb)), v(xrow11.q)), v(xrow12.qb)), v(xrow13.q)), v(xrow14.qb)), v(xrow15.q))

.ic v(vcell0)={vret} v(vcellrest)={vret} v(bl0)=0 v(blb0)=0 v(vwl)=0
+ v(xrow0.q)=0 v(xrow0.qb)={vret}
+ v(xrow1.q)=0 v(xrow1.qb)={vret}
+ v(xrow2.q)={vret} v(xrow2.qb)=0
+ v(xrow3.q)=0 v(xrow3.qb)={vret}
+ v(xrow4.q)={vret} v(xrow4.qb)=0
+ v(xrow5.q)=0 v(xrow5.qb)={vret}
+ v(xrow6.q)={vret} v(xrow6.qb)=0
+ v(xrow7.q)=0 v(xrow7.qb)={vret}
+ v(xrow8.q)={vret} v(xrow8.qb)=0
+ v(xrow9.q)=0 v(xrow9.qb)={vret}
+ v(xrow10.q)={vret} v(xrow10.qb)=0
+ v(xrow11.q)=0 v(xrow11.qb)={vret}
+ v(xrow12.q)={vret} v(xrow12.qb)=0
+ v(xrow13.q)=0 v(xrow13.qb)={vret}
+ v(xrow14.q)={vret} v(xrow14.qb)=0
+ v(xrow15.q)=0 v(xrow15.qb)={vret}

.tran 0.1n 20.06u 0 2n
.save v(worst) v(bl0) v(xrow0.q) v(xrow1.q) v(xrow1.qb) v(xrow2.q) v(xrow2.qb) v(xrow3.q) v(xrow3.qb) v(xrow4.q) v(xrow4.qb) v(xrow5.q) v(xrow5.qb) v(xrow6.q) v(xrow6.qb) v(xrow7.q) v(xrow7.qb) v(xrow8.q) v(xrow8.qb) v(xrow9.q) v(xrow9.qb) v(xrow10.q) v(xrow10.qb) v(xrow11.q) v(xrow11.qb) v(xrow12.q) v(xrow12.qb) v(xrow13.q) v(xrow13.qb) v(xrow14.q) v(xrow14.qb) v(xrow15.q) v(xrow15.qb)

.control
run
let worst_low = -1
let unmeasured = 0
let flipped = 0
meas tran worst_low max v(worst) from=20n to=20.06u
meas tran bl_max max v(bl0) from=20n to=20.06u
meas tran written find v(xrow0.q) at=20.05u
meas tran low1 find v(xrow1.q) at=20.05u
meas tran high1 find v(xrow1.qb) at=20.05u
if low1 > high1
  let flipped = flipped + 1
end
meas tran low2 find v(xrow2.qb) at=20.05u
meas tran high2 find v(xrow2.q) at=20.05u
if low2 > high2
  let flipped = flipped + 1
end
meas tran low3 find v(xrow3.q) at=20.05u
meas tran high3 find v(xrow3.qb) at=20.05u
if low3 > high3
  let flipped = flipped + 1
end
meas tran low4 find v(xrow4.qb) at=20.05u
meas tran high4 find v(xrow4.q) at=20.05u
if low4 > high4
  let flipped = flipped + 1
end
meas tran low5 find v(xrow5.q) at=20.05u
meas tran high5 find v(xrow5.qb) at=20.05u
if low5 > high5
  let flipped = flipped + 1
end
meas tran low6 find v(xrow6.qb) at=20.05u
meas tran high6 find v(xrow6.q) at=20.05u
if low6 > high6
  let flipped = flipped + 1
end
meas tran low7 find v(xrow7.q) at=20.05u
meas tran high7 find v(xrow7.qb) at=20.05u
if low7 > high7
  let flipped = flipped + 1
end
meas tran low8 find v(xrow8.qb) at=20.05u
meas tran high8 find v(xrow8.q) at=20.05u
if low8 > high8
  let flipped = flipped + 1
end
meas tran low9 find v(xrow9.q) at=20.05u
meas tran high9 find v(xrow9.qb) at=20.05u
if low9 > high9
  let flipped = flipped + 1
end
meas tran low10 find v(xrow10.qb) at=20.05u
meas tran high10 find v(xrow10.q) at=20.05u
if low10 > high10
  let flipped = flipped + 1
end
meas tran low11 find v(xrow11.q) at=20.05u
meas tran high11 find v(xrow11.qb) at=20.05u
if low11 > high11
  let flipped = flipped + 1
end
meas tran low12 find v(xrow12.qb) at=20.05u
meas tran high12 find v(xrow12.q) at=20.05u
if low12 > high12
  let flipped = flipped + 1
end
meas tran low13 find v(xrow13.q) at=20.05u
meas tran high13 find v(xrow13.qb) at=20.05u
if low13 > high13
  let flipped = flipped + 1
end
meas tran low14 find v(xrow14.qb) at=20.05u
meas tran high14 find v(xrow14.q) at=20.05u
if low14 > high14
  let flipped = flipped + 1
end
meas tran low15 find v(xrow15.q) at=20.05u
meas tran high15 find v(xrow15.qb) at=20.05u
if low15 > high15
  let flipped = flipped + 1
end
if worst_low < -0.5
  let unmeasured = 1
end
if unmeasured > 0.5
  echo some measures failed, figures withheld
  print unmeasured
else
  let worst_low_mv = 1000*worst_low
  print worst_low_mv
  print flipped
  print bl_max
  print written
end
.endc
.end

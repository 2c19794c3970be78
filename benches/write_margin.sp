hakea write_margin: one write at VRET with the wordline at the full vddp, through the wordline driver and the column slice
.include ../cells/hakea_cell.spice
.include ../cells/hakea_supply.spice
.include ../cells/hakea_wlgen.spice
.include ../cells/hakea_decoder.spice
.include ../cells/hakea_colslice.spice
.include ../cells/hakea_sense.spice
.include trim_code.inc
.option method=gear reltol=1e-4

* SUPPLIES
* vddp is VDD less the header's drop
vvdd vdd 0 {vdd}
rheader vdd vddp 5
xdecouple vddp 0 cparasitic c=20p
bvret 0 vret i=max(0, ({vret}-v(vret))*1)
cvret vret 0 100p

* DECODER OUTPUTS
* A write of 1 into column 0 of row 0, clock rising at 20 ns and falling at 30 ns. The edges follow
* the decoder bench at sf: predischarge off, column on, wordline, write enable, then in reverse order
* after the falling edge.
vpdis0 pdis0_source 0 pwl(0 {vdd} 20.9n {vdd} 21n 0 31.8n 0 31.9n {vdd})
rpdis0 pdis0_source pdis0 200
vcsel0 csel0_source 0 pwl(0 0 21n 0 21.1n {vdd} 31.9n {vdd} 32n 0)
rcsel0 csel0_source csel0 200
vpdis1 pdis1_source 0 {vdd}
rpdis1 pdis1_source pdis1 200
vcsel1 csel1_source 0 0
rcsel1 csel1_source csel1 200
vwrb wrb_source 0 pwl(0 {vdd} 21.1n {vdd} 21.2n 0 30.6n 0 30.7n {vdd})
rwrb wrb_source wrb 200
vrdb rdb_source 0 {vdd}
rrdb rdb_source rdb 200
vwe we_source 0 pwl(0 0 21.5n 0 21.6n {vdd} 31.5n {vdd} 31.6n 0)
rwe we_source we 200
vdin din_source 0 pwl(0 0 19.4n 0 19.5n {vdd})
rdin din_source din 200
vidle idle_source 0 {vdd}
ridle idle_source idle 200
vsae sae_source 0 0
rsae sae_source sae 200
vclampv clampv_source 0 0
rclampv clampv_source clampv 200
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
vboost boost_source 0 0
rboost boost_source boost 200
vblock block_source 0 0
rblock block_source block 200

* ROW AND WORDLINE
xswitch vdd vret vcell boost block 0 hakea_rowswitch
xgenerator vddp en trim0 trim1 trim2 trim3 vwl 0 hakea_wlgen
xdriver rdb wrb clampv wl vwl vddp 0 hakea_wldrv
xcell bl0 blb0 wl vcell vdd 0 hakea_cell
* the other seven cells of the word and the wire
xwordload wl 0 cparasitic c=28f

* OTHER ROWS
* Fifteen cells of the column on idle wordlines, holding alternate values
xswitch_rest vdd vret vcellrest boost block 0 hakea_rowswitch
xdriver_rest idle idle clampv wlrest vwl vddp 0 hakea_wldrv
xrow1 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow2 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow3 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow4 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow5 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow6 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow7 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow8 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow9 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow10 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow11 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow12 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow13 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow14 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell
xrow15 bl0 blb0 wlrest vcellrest vdd 0 hakea_cell

* COLUMN SLICE AND SENSE AMPLIFIER
* Column 1 is idle and carries its bitline wire and cells as a load.
xslice bl0 blb0 bl1 blb1 pdis0 pdis1 csel0 csel1 we din clampv sbl sblb vddp 0 hakea_colslice
xsense sbl sblb sae dout vddp 0 hakea_sense
xload_bl1 bl1 0 cparasitic c=12f
xload_blb1 blb1 0 cparasitic c=12f
xload_dout dout 0 cparasitic c=10f

* START
* The cell under test holds 0 (q low) and is written to 1.
.ic v(xcell.q)=0 v(xcell.qb)={vret} v(vcell)={vret} v(vcellrest)={vret} v(bl0)=0 v(blb0)=0 v(wl)=0 v(wlrest)=0
+ v(xrow1.q)={vret} v(xrow1.qb)=0
+ v(xrow2.q)=0 v(xrow2.qb)={vret}
+ v(xrow3.q)={vret} v(xrow3.qb)=0
+ v(xrow4.q)=0 v(xrow4.qb)={vret}
+ v(xrow5.q)={vret} v(xrow5.qb)=0
+ v(xrow6.q)=0 v(xrow6.qb)={vret}
+ v(xrow7.q)={vret} v(xrow7.qb)=0
+ v(xrow8.q)=0 v(xrow8.qb)={vret}
+ v(xrow9.q)={vret} v(xrow9.qb)=0
+ v(xrow10.q)=0 v(xrow10.qb)={vret}
+ v(xrow11.q)={vret} v(xrow11.qb)=0
+ v(xrow12.q)=0 v(xrow12.qb)={vret}
+ v(xrow13.q)={vret} v(xrow13.qb)=0
+ v(xrow14.q)=0 v(xrow14.qb)={vret}
+ v(xrow15.q)={vret} v(xrow15.qb)=0

* step capped at 50 ps: 2.1 times fewer Newton iterations than 20 ps, flip time within 3 ps (sf)
.tran 10p 45n 0 50p
.save v(wl) v(vddp) v(xcell.q) v(xcell.qb) v(vcell)

.control
run
let t_wl_rise = -1
let t_wl_fall = -1
let t_flip = -1
let q_end = -1
let qb_end = -1
let unmeasured = 0
let half = 0.5*v(vddp)
meas tran t_wl_rise when v(wl)=half rise=1 from=20n
meas tran t_wl_fall when v(wl)=half fall=1 from=25n
meas tran t_flip when v(xcell.q)=v(xcell.qb) cross=1 from=20n
meas tran q_end find v(xcell.q) at=44n
meas tran qb_end find v(xcell.qb) at=44n
meas tran vret_end find v(vcell) at=44n
if t_wl_rise < 0 | t_wl_fall < 0 | q_end < -0.5 | qb_end < -0.5
  let unmeasured = 1
end
if unmeasured > 0.5
  echo some measures failed, figures withheld
  print unmeasured
else
  let pulse_ns = 1e9*(t_wl_fall - t_wl_rise)
  let held = (q_end gt 0.9*vret_end) and (qb_end lt 0.1*vret_end)
  if t_flip < 0 | held < 0.5
    let flip_fraction = 10
    let t_flip_ns = 1e9*(t_wl_fall - t_wl_rise)
  else
    let t_flip_ns = 1e9*(t_flip - t_wl_rise)
    let flip_fraction = t_flip_ns/pulse_ns
  end
  print t_flip_ns
  print pulse_ns
  print flip_fraction
  print held
end
.endc
.end

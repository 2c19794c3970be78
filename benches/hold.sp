hold: low storage node of one cell in retention, held by its row switch and the clamps
.include ../cells/hakea_cell.spice
.include ../cells/hakea_supply.spice
.option method=gear reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
bvret 0 vret i=max(0, ({vret}-v(vret))*1)
cvret vret 0 100p

* RETENTION CONTROLS
* block and clampv are at VDD and boost at ground, as the supply block holds them while ret is high
vblock block_source 0 {vdd}
rblock block_source block 200
vboost boost_source 0 0
rboost boost_source boost 200
vclampv clampv_source 0 {vdd}
rclampv clampv_source clampv 200

* CELL AND ROW SWITCH
xswitch vdd vret vcell boost block 0 hakea_rowswitch
xcell bl blb wl vcell vdd 0 hakea_cell

* CLAMPS
* bitline clamps as in the column slice, wordline clamp as in the wordline driver
xclamp_bl bl clampv 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xclamp_blb blb clampv 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xclamp_wl wl clampv 0 0 sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* the rest of the column and row
xload_bl bl 0 cparasitic c=12f
xload_blb blb 0 cparasitic c=12f
xload_wl wl 0 cparasitic c=10f
xload_vcell vcell 0 cparasitic c=30f

* START
* q stores 0 and starts at the 80 mV limit. It settles from above, so a sample whose balance lies
* above the limit stays above it, and one that settles late reads high rather than low.
.ic v(xcell.q)=0.08 v(xcell.qb)={vret} v(vcell)={vret} v(vret)={vret} v(bl)=0 v(blb)=0 v(wl)=0
+ v(xswitch.blockb)=0 v(xswitch.request)={vdd} v(xswitch.pret)=0 v(xswitch.pdd)={vdd}

* At -40 C the low node sees fA into about 2 fF and settles over some 0.5 s.
.tran 100u 3 0 20m
.save v(xcell.q)
.meas tran v_low find v(xcell.q) at=3
.meas tran v_low_mv param='1000*v_low'
.end

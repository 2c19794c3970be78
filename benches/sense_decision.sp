hakea sense_decision: StrongARM decision time with 20 mV on its input, both polarities
.include ../cells/hakea_sense.spice
.option method=gear reltol=1e-4
.param dv = 0.02

* SUPPLIES
vvddp vddp 0 {vdd}

* SENSED NODES
* Each input sees what the column gives it in a read: the bitline with its cells behind the 3 kohm mux
* (16 fF) and the slice's own junctions on the sensed node (4 fF). The 10 kohm source settles the
* bitline in well under the 1 ns left before SAE, so the sense amplifier sees the full 20 mV.
* sbl is raised for the first read and sblb for the second.
vbl bl_source 0 pwl(0 0 1n 0 3n {dv} 6n {dv} 7n 0)
rbl bl_source bl 10k
xcbl bl 0 cparasitic c=16f
rmux bl sbl 3k
xcsbl sbl 0 cparasitic c=4f
vblb blb_source 0 pwl(0 0 7n 0 9n {dv} 12n {dv} 13n 0)
rblb blb_source blb 10k
xcblb blb 0 cparasitic c=16f
rmuxb blb sblb 3k
xcsblb sblb 0 cparasitic c=4f

* SENSE ENABLE
* 50 ps edges through the decoder's 200 ohm driver
vsae sae_source 0 pwl(0 0 4n 0 4.05n {vdd} 5.5n {vdd} 5.55n 0 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0)
rsae sae_source sae 200

* DUT
xsense sbl sblb sae dout vddp 0 hakea_sense
xcdout dout 0 cparasitic c=10f

* The output latch starts holding a 0, so both reads flip it.
.ic v(xsense.hold)=0 v(xsense.holdb)={vdd} v(dout)=0

.control
save sae dout xsense.outa xsense.outb
tran 5p 13n
meas tran vdd_end find v(sae) at=5n
let half = 0.5*vdd_end
meas tran t_one trig v(sae) val=$&half rise=1 targ v(xsense.outb) val=$&half rise=1
meas tran t_zero trig v(sae) val=$&half rise=2 targ v(xsense.outa) val=$&half td=9.9n rise=1
meas tran t_dout_one trig v(sae) val=$&half rise=1 targ v(dout) val=$&half td=3.9n rise=1
meas tran t_dout_zero trig v(sae) val=$&half rise=2 targ v(dout) val=$&half td=9.9n fall=1
* The StrongARM's own outputs judge the decision at the end of each SAE pulse.
meas tran read_one find v(xsense.outb) at=5.45n
meas tran lost_one find v(xsense.outa) at=5.45n
meas tran read_zero find v(xsense.outa) at=11.45n
meas tran lost_zero find v(xsense.outb) at=11.45n
let decision_errors = 0
if read_one < lost_one
  let decision_errors = decision_errors + 1
end
if read_zero < lost_zero
  let decision_errors = decision_errors + 1
end
print decision_errors
if decision_errors = 0
  let decision_ns = 1e9*max(t_one, t_zero)
  let dout_ns = 1e9*max(t_dout_one, t_dout_zero)
  print decision_ns dout_ns
end
.endc
.end

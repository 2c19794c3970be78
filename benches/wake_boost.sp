wake_boost: wake-up from retention with row boost inputs at mid-rail until PORB releases the logic
.include ../cells/hakea_supply.spice
.option method=gear reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
bvret 0 vret_source i=max(0, ({vret}-v(vret_source))*1)
cvret vret_source 0 100p
vmret vret_source vret 0

* ALWAYS-ON INPUT
* Retention until 100 ns, then SLEEP falls for a wake-up.
vsleep sleep_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rsleep sleep_source sleep 200

* VDDP-SIDE INPUTS
* Until PORB releases the logic its outputs are undefined. boost1 sits at half of VDD, the worst level
* for the row's lv NMOS and hv PMOS together, and boost2 at half of vddp, as an output of a gate on
* the ramping supply would. Both fall to 0 once PORB passes a fifth of VDD, as the logic's reset
* state gives. The other inputs take their reset levels on vddp (clamp high, gate, READY and the
* other boosts low).
bheld held 0 v=1/(1+exp((v(porb)-{0.2*vdd})/0.005))
bboost_vdd boost_vdd 0 v={0.5*vdd}*v(held)
bboost_vddp boost_vddp 0 v=0.5*v(vddp)*v(held)
bclamp clamp_source 0 v=v(vddp)
rgate gate 0 200
rready ready_core 0 200
rclamp clamp_source clamp 200
rboost0 0 boost0 200
rboost1 boost_vdd boost1 200
rboost2 boost_vddp boost2 200
rboost3 0 boost3 200
rboost4 0 boost4 200
rboost5 0 boost5 200
rboost6 0 boost6 200
rboost7 0 boost7 200
rboost8 0 boost8 200
rboost9 0 boost9 200
rboost10 0 boost10 200
rboost11 0 boost11 200
rboost12 0 boost12 200
rboost13 0 boost13 200
rboost14 0 boost14 200
rboost15 0 boost15 200

* BLOCK
xsup vdd vret 0 vddp vcell0 vcell1 vcell2 vcell3 vcell4 vcell5 vcell6 vcell7 vcell8 vcell9 vcell10 vcell11 vcell12 vcell13 vcell14 vcell15
+ boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7 boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ sleep gate clamp ready_core ret clampv porb ready hakea_supply

* LOADS
* Each row is 30 fF and sinks 2 nA, a quarter of its cells' leakage at ff, 85 C, so that the VDD
* switches' off current finds a way to ground as it does in the array.
.param rowload=2n
c0 vcell0 0 30f
c1 vcell1 0 30f
c2 vcell2 0 30f
c3 vcell3 0 30f
c4 vcell4 0 30f
c5 vcell5 0 30f
c6 vcell6 0 30f
c7 vcell7 0 30f
c8 vcell8 0 30f
c9 vcell9 0 30f
c10 vcell10 0 30f
c11 vcell11 0 30f
c12 vcell12 0 30f
c13 vcell13 0 30f
c14 vcell14 0 30f
c15 vcell15 0 30f
i0 vcell0 0 {rowload}
i1 vcell1 0 {rowload}
i2 vcell2 0 {rowload}
i3 vcell3 0 {rowload}
i4 vcell4 0 {rowload}
i5 vcell5 0 {rowload}
i6 vcell6 0 {rowload}
i7 vcell7 0 {rowload}
i8 vcell8 0 {rowload}
i9 vcell9 0 {rowload}
i10 vcell10 0 {rowload}
i11 vcell11 0 {rowload}
i12 vcell12 0 {rowload}
i13 vcell13 0 {rowload}
i14 vcell14 0 {rowload}
i15 vcell15 0 {rowload}
* 32 wordline clamps with their series read pull-ups (64 fF each), 32 bitline clamps and wire, the
* logic's reset input, the READY pin
cclampv clampv 0 2.1p
cporb porb 0 10f
cready ready 0 10f
cret ret 0 5f
cgate gate 0 2f
cclamp clamp 0 2f
cready_core ready_core 0 2f
* periphery on vddp: 2 pF of decoupling and logic, 50 uA idle
cvddp vddp 0 2p
rvddp vddp 0 24k

* RETENTION STATE AT THE START
* The operating point fails at -40 C, so the run starts from the retention state with uic.
.ic v(ret)={vdd} v(xsup.hold)=0 v(xsup.hp)={vdd} v(xsup.setb)={vdd} v(xsup.retb)=0 v(xsup.hdrg)={vdd} v(vddp)=0
+ v(xsup.bad)={vdd} v(xsup.good)=0 v(xsup.settle)=0 v(xsup.porbn)={vdd} v(porb)=0 v(xsup.block)={vdd}
+ v(xsup.clampn)=0 v(clampv)={vdd} v(ready)=0 v(vret)={vret} v(vret_source)={vret} v(sleep)={vdd}
+ v(xsup.replica)=0 v(xsup.gs)={vdd} v(xsup.retb_block)=0
+ v(vcell0)={vret} v(vcell1)={vret} v(vcell2)={vret} v(vcell3)={vret} v(vcell4)={vret} v(vcell5)={vret} v(vcell6)={vret} v(vcell7)={vret} v(vcell8)={vret} v(vcell9)={vret} v(vcell10)={vret} v(vcell11)={vret} v(vcell12)={vret} v(vcell13)={vret} v(vcell14)={vret} v(vcell15)={vret}
+ v(xsup.xrow0.pdd)={vdd} v(xsup.xrow0.request)={vdd} v(xsup.xrow1.pdd)={vdd} v(xsup.xrow1.request)={vdd} v(xsup.xrow2.pdd)={vdd} v(xsup.xrow2.request)={vdd} v(xsup.xrow3.pdd)={vdd} v(xsup.xrow3.request)={vdd} v(xsup.xrow4.pdd)={vdd} v(xsup.xrow4.request)={vdd} v(xsup.xrow5.pdd)={vdd} v(xsup.xrow5.request)={vdd} v(xsup.xrow6.pdd)={vdd} v(xsup.xrow6.request)={vdd} v(xsup.xrow7.pdd)={vdd} v(xsup.xrow7.request)={vdd} v(xsup.xrow8.pdd)={vdd} v(xsup.xrow8.request)={vdd} v(xsup.xrow9.pdd)={vdd} v(xsup.xrow9.request)={vdd} v(xsup.xrow10.pdd)={vdd} v(xsup.xrow10.request)={vdd} v(xsup.xrow11.pdd)={vdd} v(xsup.xrow11.request)={vdd} v(xsup.xrow12.pdd)={vdd} v(xsup.xrow12.request)={vdd} v(xsup.xrow13.pdd)={vdd} v(xsup.xrow13.request)={vdd} v(xsup.xrow14.pdd)={vdd} v(xsup.xrow14.request)={vdd} v(xsup.xrow15.pdd)={vdd} v(xsup.xrow15.request)={vdd}
+ v(xsup.xrow0.pret)=0 v(xsup.xrow0.blockb)=0 v(xsup.xrow1.pret)=0 v(xsup.xrow1.blockb)=0 v(xsup.xrow2.pret)=0 v(xsup.xrow2.blockb)=0 v(xsup.xrow3.pret)=0 v(xsup.xrow3.blockb)=0 v(xsup.xrow4.pret)=0 v(xsup.xrow4.blockb)=0 v(xsup.xrow5.pret)=0 v(xsup.xrow5.blockb)=0 v(xsup.xrow6.pret)=0 v(xsup.xrow6.blockb)=0 v(xsup.xrow7.pret)=0 v(xsup.xrow7.blockb)=0 v(xsup.xrow8.pret)=0 v(xsup.xrow8.blockb)=0 v(xsup.xrow9.pret)=0 v(xsup.xrow9.blockb)=0 v(xsup.xrow10.pret)=0 v(xsup.xrow10.blockb)=0 v(xsup.xrow11.pret)=0 v(xsup.xrow11.blockb)=0 v(xsup.xrow12.pret)=0 v(xsup.xrow12.blockb)=0 v(xsup.xrow13.pret)=0 v(xsup.xrow13.blockb)=0 v(xsup.xrow14.pret)=0 v(xsup.xrow14.blockb)=0 v(xsup.xrow15.pret)=0 v(xsup.xrow15.blockb)=0

* WINDOWED SIGNALS
* locked is 1 from the fall of SLEEP until PORB releases the logic.
blocked locked 0 v=(time > 100n && v(porb) < {vdd/2}) ? 1 : 0
bvcell_locked vcell_locked 0 v=v(locked) > 0.5 ? max(v(vcell1), v(vcell2)) - v(vret) : 0
bvret_locked vret_locked 0 v=v(locked) > 0.5 ? v(vret) : 0
breverse_locked reverse_locked 0 v=v(locked) > 0.5 ? -i(vmret) : -1
* Current that leaves the block into VRET, which a regulator that only sources cannot take.
breverse_charge reverse_charge 0 v=v(locked) > 0.5 ? max(0, -i(vmret)) : 0
bpdd_locked pdd_locked 0 v=v(locked) > 0.5 ? min(v(xsup.xrow1.pdd), v(xsup.xrow2.pdd)) : {vdd}

.tran 0.05n 300n uic
.save v(vddp) v(porb) v(ret) v(sleep) v(boost1) v(boost2) v(vcell1) v(vcell2) v(vret) i(vmret)
+ v(xsup.xrow1.pdd) v(xsup.xrow2.pdd) v(locked) v(vcell_locked) v(vret_locked) v(reverse_locked) v(pdd_locked)
+ v(reverse_charge)

* WAKE-UP
.meas tran t_porb_s trig v(sleep) val={vdd/2} fall=1 targ v(porb) val={vdd/2} rise=1
.meas tran t_porb_ns param='1e9*t_porb_s'
.meas tran v_vddp_at_porb find v(vddp) when v(porb)={vdd/2} rise=1

* ROW SWITCHES BEFORE PORB
.meas tran vcell_max max v(vcell_locked) from=100n to=300n
.meas tran vcell_rise_mv param='1000*vcell_max'
* The start from .ic leaves VRET about 1 mV above its setting, which only the bleeder can take down,
* so the rise is taken from VRET's level as SLEEP falls.
.meas tran vret_start find v(vret) at=100n
.meas tran vret_max max v(vret_locked) from=100n to=300n
.meas tran vret_rise_mv param='1000*(vret_max - vret_start)'
.meas tran reverse_max max v(reverse_locked) from=100n to=300n
.meas tran vret_reverse_ua param='1e6*reverse_max'
.meas tran pdd_min_v min v(pdd_locked) from=100n to=300n
.meas tran q_reverse integ v(reverse_charge) from=100n to=300n
.meas tran q_reverse_fc param='1e15*q_reverse'
.end

supply: wake-up from retention with undefined vddp-side inputs, then power-down
.include ../cells/hakea_supply.spice
.option method=gear reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
bvret 0 vret_source i=max(0, ({vret}-v(vret_source))*1)
cvret vret_source 0 100p
vmret vret_source vret 0

* ALWAYS-ON INPUT
* Retention until 300 ns, SLEEP falls, then rises again at 700 ns for a power-down.
vsleep sleep_source 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 700n 0 700.1n {vdd})
rsleep sleep_source sleep 200

* VDDP-SIDE INPUTS
* valid follows vddp up to 95 % of VDD. Below it every vddp-side output is wrong or mid-level
* (gate, ready_core and the even boosts high, clamp low, the odd boosts at half vddp).
bvalid valid 0 v=1/(1+exp(-(v(vddp)-{0.95*vdd})/0.005))
* Logic levels after reset: the wake count ends at 500 ns, row 0 is boosted at 550 ns,
* and the power-down drops ready_core, raises clamp and then gate.
vgate_level gate_level 0 pwl(0 0 760n 0 760.1n 1)
vclamp_level clamp_level 0 pwl(0 1 500n 1 500.1n 0 740n 0 740.1n 1)
vready_level ready_level 0 pwl(0 0 500n 0 500.1n 1 720n 1 720.1n 0)
vboost_level boost_level 0 pwl(0 0 550n 0 550.1n 1 560n 1 560.1n 0)
bgate gate_source 0 v=v(vddp)*(v(valid)*v(gate_level)+1-v(valid))
bclamp clamp_source 0 v=v(vddp)*v(valid)*v(clamp_level)
bready ready_core_source 0 v=v(vddp)*(v(valid)*v(ready_level)+1-v(valid))
bboost_even boost_even 0 v=v(vddp)*(v(valid)*v(boost_level)+1-v(valid))
bboost_odd boost_odd 0 v=v(vddp)*0.5*(1-v(valid))
rgate gate_source gate 200
rclamp clamp_source clamp 200
rready ready_core_source ready_core 200
rboost0 boost_even boost0 200
rboost1 boost_odd boost1 200
rboost2 boost_even boost2 200
rboost3 boost_odd boost3 200
rboost4 boost_even boost4 200
rboost5 boost_odd boost5 200
rboost6 boost_even boost6 200
rboost7 boost_odd boost7 200
rboost8 boost_even boost8 200
rboost9 boost_odd boost9 200
rboost10 boost_even boost10 200
rboost11 boost_odd boost11 200
rboost12 boost_even boost12 200
rboost13 boost_odd boost13 200
rboost14 boost_even boost14 200
rboost15 boost_odd boost15 200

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
* periphery on vddp: 2 pF of decoupling and logic, 50 uA idle, a 1 mA read peak at 520 ns
cvddp vddp 0 2p
rvddp vddp 0 24k
ipeak vddp 0 pwl(0 0 520n 0 520.1n 1m 530n 1m 530.1n 0)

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
* locked is 1 while ret is high or porb is low, when the block alone must hold every output
blocked locked 0 v=(v(ret) > {vdd/2} || v(porb) < {vdd/2}) ? 1 : 0
bclamp_locked clamp_locked 0 v=v(locked) > 0.5 ? v(clampv) : {vdd}
bready_locked ready_locked 0 v=v(locked) > 0.5 ? v(ready) : 0
bvcell_locked vcell_locked 0 v=v(locked) > 0.5 ? max(v(vcell0), v(vcell1)) - v(vret) : 0

* step capped at 200 ps: a quarter of the CPU time of the 50 ps of TSTEP alone, with times within 25 ps,
* the locked-window levels within 0.1 mV and a row's returned charge within 2 % (slow)
.tran 0.05n 1000n 0 0.2n uic
.save v(vddp) v(porb) v(ret) v(clampv) v(clamp) v(ready) v(vcell0) v(gate) v(boost0) v(sleep) v(xsup.good)
+ v(clamp_locked) v(ready_locked) v(vcell_locked) i(vvdd) i(vmret) v(xsup.xrow0.blockb)

* RETENTION LEAKAGE
.meas tran i_vdd_ret avg i(vvdd) from=200n to=290n
.meas tran i_vret_ret avg i(vmret) from=200n to=290n
.meas tran i_retention_na param='1e9*(-i_vdd_ret + i_vret_ret - 16*rowload)'
.meas tran i_vdd_retention_na param='-1e9*i_vdd_ret'

* WAKE-UP
.meas tran t_ramp_ns trig v(sleep) val={vdd/2} fall=1 targ v(vddp) val={0.9*vdd} rise=1
.meas tran t_porb_s trig v(vddp) val={0.9*vdd} rise=1 targ v(porb) val={vdd/2} rise=1
.meas tran t_porb_ns param='1e9*t_porb_s'
.meas tran v_vddp_at_good find v(vddp) when v(xsup.good)={vdd/2} rise=1
.meas tran clamp_min_v min v(clamp_locked) from=50n to=1000n
.meas tran ready_glitch_v max v(ready_locked) from=50n to=1000n
.meas tran vcell_max_locked max v(vcell_locked) from=50n to=600n
.meas tran vcell_max_during_ramp_mv param='1000*vcell_max_locked'
.meas tran t_clamp_release_s trig v(clamp) val={vdd/2} td=490n fall=1 targ v(clampv) val={0.1*vdd} fall=1
.meas tran t_clamp_release_ns param='1e9*t_clamp_release_s'

* ACTIVE
.meas tran i_vret_active avg i(vmret) from=480n to=515n
.meas tran i_bleed_ua param='1e6*(i_vret_active - 16*rowload)'
.meas tran v_peak find v(vddp) at=529n
.meas tran header_drop_mv param='1000*(vdd - v_peak)'
.meas tran t_boost_s trig v(boost0) val={vdd/2} td=540n rise=1 targ v(vcell0) val={vret+0.9*(vdd-vret)} td=540n rise=1
.meas tran t_boost_ns param='1e9*t_boost_s'
.meas tran t_unboost_s trig v(boost0) val={vdd/2} td=540n fall=1 targ v(vcell0) val={vret+0.02} td=555n fall=1
.meas tran t_unboost_ns param='1e9*t_unboost_s'
.meas tran ready_high find v(ready) at=690n
* The eight even rows boost together, and the charge that each returns is taken against the bleeder's steady current.
.meas tran q_vret_boost integ i(vmret) from=545n to=625n
.meas tran q_return_row_fc param='1e15*(80e-9*i_vret_active - q_vret_boost)/8'

* POWER-DOWN
.meas tran t_ret_s trig v(gate) val={vdd/2} td=750n rise=1 targ v(ret) val={vdd/2} td=750n rise=1
.meas tran t_ret_ns param='1e9*t_ret_s'
.meas tran t_porb_fall_s trig v(ret) val={vdd/2} td=750n rise=1 targ v(porb) val={vdd/2} td=750n fall=1
.meas tran t_porb_fall_ns param='1e9*t_porb_fall_s'
.meas tran t_clamp_set_s trig v(clamp) val={vdd/2} td=730n rise=1 targ v(clampv) val={0.9*vdd} rise=1
.meas tran t_clamp_set_ns param='1e9*t_clamp_set_s'
.meas tran vcell_max_power_down max v(vcell_locked) from=700n to=1000n
.meas tran vcell_power_down_mv param='1000*vcell_max_power_down'
* Every row must be blocked before vddp falls to 95 % of VDD, where the vddp-side inputs turn undefined.
.meas tran t_blockb_s trig v(ret) val={vdd/2} td=750n rise=1 targ v(xsup.xrow0.blockb) val={0.1*vdd} td=750n fall=1
.meas tran t_blockb_ns param='1e9*t_blockb_s'
.meas tran t_undefined_s trig v(ret) val={vdd/2} td=750n rise=1 targ v(vddp) val={0.95*vdd} td=750n fall=1
.meas tran t_undefined_ns param='1e9*t_undefined_s'
.meas tran block_lead_ns param='t_undefined_ns - t_blockb_ns'
.end

.subckt hakea_rowswitch vdd vret vcell boost block vss
* Every node that holds a state in retention sits on VDD behind hv devices, because it has one device off
* with the full VDD across it (0.3/0.45 hv_pmos about 4 pA and 1/0.45 hv_nmos about 12 pA at ff, 85 C).
* The hv PMOS gives only 5.5 uA/um at ss, -40 C and 1.08 V (lv: 126 uA/um), so the rising boost edges are
* driven by lv devices in series with hv devices that block and blockb hold on while awake and off in
* retention, so the lv devices never see VDD there.

* BLOCK INVERSION
* blockb gates the static hv NMOS of both pull-downs, and their drains' swing coupled it down to 0.82 V
* with a 0.3 um pull-up (slow corner). The cap holds it, because a wider pull-up leaks in retention.
xbn blockb block vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xbp blockb block vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xcb blockb vss cap_cmim w=7u l=7u

* REQUEST
* boost comes from vddp, which is within 30 mV of VDD whenever block is low, so the hv_pmos below
* stays off at a high boost and this NAND is the level shifter.
xrn2 request blockb rs vss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
xrn1 rs boost vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp1 request boost vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xrp2 request blockb vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* VRET SWITCH GATE
* pret (VRET switch off when high) rises to VDD through the lv PMOS as soon as request falls. It falls only
* once pdd is back high, so the VRET switch never opens onto a boosted row.
xtn1 pret request ts vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtn2 ts pdd vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtp1 pret request vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtp2 pret pdd vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtp3 tp block vdd vdd sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=24.8u pd=24.8u
xtp4 pret request tp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* VDD SWITCH GATE
* The hv NMOS on pret is the break-before-make: it needs pret well above the lv PMOS's threshold, so
* the VRET switch is off before pdd can fall. A lower interlock let the VDD switch open onto a VRET
* switch still on once vcell passed VRET.
xdn0 pdd blockb ds0 vss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xdn1 ds0 pret ds1 vss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xdn2 ds1 boost vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdp1 pdd boost vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
xdp2 pdd blockb vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xdp3 pdd pret vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u

* SWITCHES
* 12 um takes the row (about 50 fF with the cells' high nodes) from VRET to VDD less 80 mV in 1.6 ns
* after boost at the slow corner. Off in retention with 0.47 V across it, it leaks about 0.15 nA at ff,
* 85 C (tables/off_current.txt gives 18 pA/um at 0.85 V).
xvdd vcell pdd vdd vdd sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=24.8u pd=24.8u
* n-well on VDD, because vcell sits at VDD during a boost
xvret vcell pret vret vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends hakea_rowswitch

.subckt hakea_supply vdd vret vss vddp vcell0 vcell1 vcell2 vcell3 vcell4 vcell5 vcell6 vcell7 vcell8 vcell9 vcell10 vcell11 vcell12 vcell13 vcell14 vcell15 boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7 boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15 sleep gate clamp ready_core ret clampv porb ready

* RETENTION LATCH
* ret = gate & sleep | ret & (sleep | porb). Once set, ret holds until PORB has fallen, even where SLEEP
* falls first, so vddp always passes the detector's falling trip and the logic wakes through its reset.
* A release on SLEEP alone left vddp between 0.35 and 0.6 V with PORB high and CLK running.
* hold (low while ret is held) also sits in the set NAND's stack, so once ret is held a floating gate
* input draws no current and can no longer act.
xhn1 hold ret hs vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xhn2 hs sleep vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xhn3 hs porb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xhp1 hold ret vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xhp2 hold sleep hp vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xhp3 hp porb vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xsn1 setb gate ss1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xsn2 ss1 sleep ss2 vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xsn3 ss2 hold vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xsp1 setb gate vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsp2 setb sleep vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsp3 setb hold vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xln1 ret setb ls vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xln2 ls hold vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xlp1 ret setb vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xlp2 ret hold vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xrin retb ret vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xrip retb ret vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* HEADER
* 640 um keeps the drop under 30 mV at 1 mA at typical (170 uA per 100 um at 30 mV). Off in retention it
* leaks about 5.9 nA at ff, 85 C and 1.32 V (0.92 nA per 100 um), the largest share of the block. 80
* fingers of 8 um with shared diffusions, as it will be drawn.
xhdr vddp hdrg vdd vdd sg13_hv_pmos w=640u l=0.45u ng=80 as=124p ad=121.6p ps=687u pd=670u
* The weak pull-down slews the header gate (about 1.5 pF), so vddp ramps over about 10 ns at typical
* (26 ns at the slow corner) and the inrush into the vddp decoupling stays limited.
* At a power-down the header turns off only once RET is set and the block replica has fallen. The logic's
* outputs turn undefined as vddp falls, so every row's blockb must have cut its request and pdd stacks first.
xgn hdrg retb vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
xgn2 hdrg replica vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xgp gs retb_block vdd vdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xgp2 hdrg replica gs vdd sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u
* VDDP DISCHARGE
* Takes vddp and its 10 pF of decoupling to ground once the header is off, so that PORB falls (173 ns
* after RET at the slow corner) and the logic is held in reset through retention. 0.5/1 um took over
* 250 ns once the decoupling was in. The header gate in the stack makes it wait for the rows, and RET
* turns it off at once on a wake-up and keeps it off through the power-up.
xdis vddp ret ds vss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xdis2 ds hdrg vss vss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u

* VDDP DECOUPLING
* The header alone, at about 30 ohm, cannot feed the charge that a clock edge of the logic or a write
* draws in a few hundred ps, so vddp carries 10 pF of MIM, which sits above the periphery's devices and
* has no gate leakage.
xdecap1 vddp vss cap_cmim w=41u l=41u
xdecap2 vddp vss cap_cmim w=41u l=41u
xdecap3 vddp vss cap_cmim w=41u l=41u
xdecap4 vddp vss cap_cmim w=41u l=41u

* VDDP DETECTOR
* Schmitt trigger from vddp, rising trip 0.81 to 0.94 V and falling trip 0.32 to 0.64 V over the corners.
* n2 and the feedback device n3 set the rising trip, p1 against the long p3 the falling one.
xwp1 sp vddp vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xwp2 bad vddp sp vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xwp3 sp bad vss vdd sg13_hv_pmos w=0.3u l=2u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xwn1 bad vddp sn vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xwn2 sn vddp vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xwn3 sn bad vdd vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xgdn good bad vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xgdp good bad vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u

* PORB DELAY
* settle rises through a long, narrow pull-up into about 15 fF, which delays porb by about 8 ns at
* typical (5 to 18 ns over the corners). A dip of vddp discharges it at once.
xdln settle bad vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xdlp settle bad vdd vdd sg13_hv_pmos w=0.3u l=0.7u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xdlc settle vss cap_cmim w=3u l=3u
xpn1 porbn good ps vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xpn2 ps settle vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xpp1 porbn good vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xpp2 porbn settle vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xpin porb porbn vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xpip porb porbn vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* ROW BLOCK
* block = ret | !porb, into 16 row inverters. block carries about 0.7 pF of row gates, so its pull-up
* on RET is wide and has an inverter of its own, which keeps the load off retb and the wake-up path.
xkbn retb_block ret vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xkbp retb_block ret vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xkn1 block retb ks vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xkn2 ks porb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xkp1 block retb_block vdd vdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xkp2 block porb vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* BLOCK REPLICA
* A row's block inverter with a larger cap, so that replica falls after every row's blockb.
xqn replica block vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xqp replica block vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xqc replica vss cap_cmim w=9u l=9u

* CLAMP
* clampv = ret | !porb | clamp. ret and porbn in the pull-up stack cut it while clamp floats.
xcp1 cs1 ret vdd vdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xcp2 cs2 porbn cs1 vdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xcp3 clampn clamp cs2 vdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xcn1 clampn ret vss vss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
xcn2 clampn porbn vss vss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
xcn3 clampn clamp vss vss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
* clampv carries about 2.1 pF: the 32 thick-oxide wordline clamps with their series read pull-ups
* (64 fF a driver), the 32 bitline clamps and the wire. A thick-oxide PMOS has little overdrive at
* 1.08 V and -40 C, so it is wide enough to bring clampv up well within the cycle before ret sets.
xcvn clampv clampn vss vss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xcvp clampv clampn vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* READY
* ready = ready_core & porb & !ret, VDD level into 10 fF
xyn1 readyn ready_core ys1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xyn2 ys1 porb ys2 vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xyn3 ys2 retb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xyp1 readyn ready_core vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xyp2 readyn porb vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xyp3 readyn retb vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xyon ready readyn vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
xyop ready readyn vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u

* VRET BLEEDER
* 2.1 uA at typical and 1.2 to 4.2 uA over the corners and supply ranges. Alternating reads at 50 MHz
* return the most against it at sf, 1.32 V and VRET 0.75 V (2.45 uA), where the macro still draws 0.25 uA
* from VRET. Its gate is vddp, so it is off in retention.
xbleed vret vddp vss vss sg13_hv_nmos w=0.3u l=3u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* ROW SWITCHES
xrow0 vdd vret vcell0 boost0 block vss hakea_rowswitch
xrow1 vdd vret vcell1 boost1 block vss hakea_rowswitch
xrow2 vdd vret vcell2 boost2 block vss hakea_rowswitch
xrow3 vdd vret vcell3 boost3 block vss hakea_rowswitch
xrow4 vdd vret vcell4 boost4 block vss hakea_rowswitch
xrow5 vdd vret vcell5 boost5 block vss hakea_rowswitch
xrow6 vdd vret vcell6 boost6 block vss hakea_rowswitch
xrow7 vdd vret vcell7 boost7 block vss hakea_rowswitch
xrow8 vdd vret vcell8 boost8 block vss hakea_rowswitch
xrow9 vdd vret vcell9 boost9 block vss hakea_rowswitch
xrow10 vdd vret vcell10 boost10 block vss hakea_rowswitch
xrow11 vdd vret vcell11 boost11 block vss hakea_rowswitch
xrow12 vdd vret vcell12 boost12 block vss hakea_rowswitch
xrow13 vdd vret vcell13 boost13 block vss hakea_rowswitch
xrow14 vdd vret vcell14 boost14 block vss hakea_rowswitch
xrow15 vdd vret vcell15 boost15 block vss hakea_rowswitch
.ends hakea_supply

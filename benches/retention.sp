hakea retention: VDD, VRET and pin current with the periphery gated, clock stopped and inputs static
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Every word is written first, because a cell that never was rests half-way with both pull-ups on.
* Cycles 10 to 41 write the checkerboard, SLEEP rises for cycle 42, the clock stops after cycle 53, and
* the currents are averaged over the last 200 ns of a further 1.2 us.
.param period=20n edge=0.1n first=10

* RETENTION LEVEL OF THE INPUTS
* pins=1 parks CLK, ADDR, DIN, CEN, WEN and TRIM at VDD once the clock has stopped, pins=0 at ground.
* High is the worst case for gate current into the unpowered periphery, and TRIM then sits at code 15
* with every bit high. --at code=-1 keeps the die's code instead.
.param pins=1
.param code={15*pins}
.param hold={(first+44)*period}

* Each pulse starts from the pin's retention level and rests there after its last pulse. With pins=1
* they are drawn as low pulses, so that the words are still written in the same order. Every pin keeps
* a grounded source of its own, because a source stacked on another slows KLU to a crawl.

* CLOCK
vclk clk_source 0 pulse({pins*vdd} {(1-pins)*vdd} {pins*period/2} {edge} {edge} {period/2-edge} {period} 54)
rclk clk_source clk 200

* ADDRESS
* One pass through the 32 words, cycles 10 to 41
vaddr0 addr0_source 0 pulse({pins*vdd} {(1-pins)*vdd} {(first-0.5+(1-pins)*1)*period} {edge} {edge} {period-edge} {2*period} 16)
vaddr1 addr1_source 0 pulse({pins*vdd} {(1-pins)*vdd} {(first-0.5+(1-pins)*2)*period} {edge} {edge} {2*period-edge} {4*period} 8)
vaddr2 addr2_source 0 pulse({pins*vdd} {(1-pins)*vdd} {(first-0.5+(1-pins)*4)*period} {edge} {edge} {4*period-edge} {8*period} 4)
vaddr3 addr3_source 0 pulse({pins*vdd} {(1-pins)*vdd} {(first-0.5+(1-pins)*8)*period} {edge} {edge} {8*period-edge} {16*period} 2)
vaddr4 addr4_source 0 pulse({pins*vdd} {(1-pins)*vdd} {(first-0.5+(1-pins)*16)*period} {edge} {edge} {16*period-edge} {32*period} 1)
raddr0 addr0_source addr0 200
raddr1 addr1_source addr1 200
raddr2 addr2_source addr2 200
raddr3 addr3_source addr3 200
raddr4 addr4_source addr4 200

* ENABLES AND SLEEP
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+31.5)*period} {vdd} {(first+31.5)*period+edge} 0 {hold} 0 {hold+edge} {pins*vdd})
vsleep sleep_source 0 pwl(0 0 {(first+31.5)*period} 0 {(first+31.5)*period+edge} {vdd})
rcen cen_source cen 200
rwen cen_source wen 200
rsleep sleep_source sleep 200

* DATA
vchecker din_source 0 pulse({pins*vdd} {(1-pins)*vdd} {(first-1.5+2*pins)*period} {edge} {edge} {2*period-edge} {4*period} {9-pins})
rdin0 din_source din0 200
rdin1 din_source din1 200
rdin2 din_source din2 200
rdin3 din_source din3 200
rdin4 din_source din4 200
rdin5 din_source din5 200
rdin6 din_source din6 200
rdin7 din_source din7 200

.control
save xmacro.vddp vddsource#branch vretsense#branch vclk#branch vaddr0#branch vaddr1#branch vaddr2#branch
+ vaddr3#branch vaddr4#branch vchecker#branch vcen#branch vsleep#branch vtrim0#branch vtrim1#branch
+ vtrim2#branch vtrim3#branch
tran 200p 2280n 0 200p uic

* SUPPLIES AND PINS
let unmeasured = 0
let i_vdd = 1
let i_vret = -1
let v_vddp = -1
meas tran i_vdd avg i(vddsource) from=2080n to=2280n
meas tran i_vret avg i(vretsense) from=2080n to=2280n
meas tran v_vddp find v(xmacro.vddp) at=2279n
if i_vdd > 0.5 | i_vret < -0.5 | v_vddp < -0.5
  let unmeasured = 1
end
let pin_clk = -i(vclk)
let pin_addr = -(i(vaddr0) + i(vaddr1) + i(vaddr2) + i(vaddr3) + i(vaddr4))
let pin_din = -i(vchecker)
let pin_cen_wen = -i(vcen)
let pin_sleep = -i(vsleep)
let pin_trim = -(i(vtrim0) + i(vtrim1) + i(vtrim2) + i(vtrim3))
* A low pin can only take back current that VDD or VRET has already delivered, so a pin counts
* only what it delivers.
foreach pin clk addr din cen_wen sleep trim
  let i_{$pin} = -1
  meas tran i_{$pin} avg pin_{$pin} from=2080n to=2280n
  let unmeasured = unmeasured + (i_{$pin} lt -0.5)
  let i_{$pin}_na = 1e9*i_{$pin}*(i_{$pin} gt 0)
end
let i_pins_na = i_clk_na + i_addr_na + i_din_na + i_cen_wen_na + i_sleep_na + i_trim_na
let i_vret_na = 1e9*i_vret
let i_vdd_na = -1e9*i_vdd
let i_per_bit_pa = 1000*(i_vret_na + i_vdd_na + i_pins_na)/256
let pins_per_bit_pa = 1000*i_pins_na/256
let vddp_mv = 1000*v_vddp

if unmeasured > 0.5
  echo some measures failed and the figures are withheld
  print unmeasured
else
  print i_per_bit_pa
  print pins_per_bit_pa
  print i_vret_na
  print i_vdd_na
  print i_pins_na
  print i_clk_na
  print i_addr_na
  print i_din_na
  print i_cen_wen_na
  print i_sleep_na
  print i_trim_na
  print vddp_mv

* CURRENT BY BLOCK
* Terminal currents of the devices at the end of the run. The kit's model gives PMOS currents with the
* NMOS sign, hence the minus signs.
  let array_vcell = 0
  let array_nwell = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let array_vcell = array_vcell - @n.xmacro.xcore.xarray.xcell_{$r}_{$c}.xleft.xpu.nsg13_hv_pmos[ise] - @n.xmacro.xcore.xarray.xcell_{$r}_{$c}.xright.xpu.nsg13_hv_pmos[ise]
      let array_nwell = array_nwell - @n.xmacro.xcore.xarray.xcell_{$r}_{$c}.xleft.xpu.nsg13_hv_pmos[ibe] - @n.xmacro.xcore.xarray.xcell_{$r}_{$c}.xright.xpu.nsg13_hv_pmos[ibe]
    end
  end
  let rows_vret = 0
  let rows_vdd = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let rows_vret = rows_vret - @n.xmacro.xcore.xsupply.xrow{$r}.xvret.nsg13_lv_pmos[ise]
    let rows_vdd = rows_vdd - @n.xmacro.xcore.xsupply.xrow{$r}.xvdd.nsg13_hv_pmos[ise]
  end
  let i_array_na = 1e9*(array_vcell + array_nwell)
  let i_rows_vret_na = 1e9*rows_vret
  let i_rows_vdd_na = 1e9*rows_vdd
  let i_header_na = -1e9*@n.xmacro.xcore.xsupply.xhdr.nsg13_hv_pmos[ise]
  let i_header_drain_na = 1e9*@n.xmacro.xcore.xsupply.xhdr.nsg13_hv_pmos[ide]
  let i_clampv_na = -1e9*@n.xmacro.xcore.xsupply.xcvp.nsg13_hv_pmos[ise]
  let i_supply_own_na = i_vret_na + i_vdd_na - i_array_na - i_header_na - i_clampv_na
  print i_array_na
  print i_rows_vret_na
  print i_rows_vdd_na
  print i_header_na
  print i_header_drain_na
  print i_clampv_na
  print i_supply_own_na

* WHAT FEEDS VDDP
* Gate current of the thin-oxide devices on the pins and on clampv, and the discharge device's current
* less the header's off current. The model gives a PMOS gate current with the NMOS sign as well.
  let dec_clk_gate = @n.xmacro.xcore.xdecoder.xcommon.xck0.xn.nsg13_lv_nmos[ige] - @n.xmacro.xcore.xdecoder.xcommon.xck0.xp.nsg13_lv_pmos[ige]
  let dec_clampv_gate = 0
  foreach gate xrdok xwrok
    let dec_clampv_gate = dec_clampv_gate + @n.xmacro.xcore.xdecoder.xcommon.{$gate}.xnc.nsg13_lv_nmos[ige] - @n.xmacro.xcore.xdecoder.xcommon.{$gate}.xpc.nsg13_lv_pmos[ige]
  end
  let gen_trim_gate = 0
  foreach bit 0 1 2 3
    let gen_trim_gate = gen_trim_gate + @n.xmacro.xcore.xgen.xt{$bit}n.nsg13_lv_nmos[ige] - @n.xmacro.xcore.xgen.xt{$bit}p.nsg13_lv_pmos[ige]
  end
  foreach pass 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let gen_trim_gate = gen_trim_gate + @n.xmacro.xcore.xgen.xs{$pass}bn.nsg13_lv_nmos[ige] - @n.xmacro.xcore.xgen.xs{$pass}ap.nsg13_lv_pmos[ige]
  end
  let i_dec_clk_gate_na = 1e9*dec_clk_gate
  let i_dec_clampv_gate_na = 1e9*dec_clampv_gate
  let i_gen_trim_gate_na = 1e9*gen_trim_gate
  let i_vddp_sink_na = 1e9*@n.xmacro.xcore.xsupply.xdis.nsg13_hv_nmos[ide]
  let i_vddp_other_na = i_vddp_sink_na - i_header_drain_na
  print i_dec_clk_gate_na
  print i_dec_clampv_gate_na
  print i_gen_trim_gate_na
  print i_vddp_sink_na
  print i_vddp_other_na
end
.endc
.end

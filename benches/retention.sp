hakea retention: VDD and VRET current with the periphery gated, clock stopped
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Every word is written first, because a cell that never was rests half-way with both pull-ups on.
* Cycles 10 to 41 write the checkerboard, SLEEP rises for cycle 42, the clock stops after cycle 53, and
* the currents are averaged over the last 200 ns of a further 1.2 us.
.param period=20n edge=0.1n first=10

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period} 54)
rclk clk_source clk 200

* ADDRESS
vaddr0 addr0_source 0 pulse(0 {vdd} {(first+0.5)*period} {edge} {edge} {period-edge} {2*period})
vaddr1 addr1_source 0 pulse(0 {vdd} {(first+1.5)*period} {edge} {edge} {2*period-edge} {4*period})
vaddr2 addr2_source 0 pulse(0 {vdd} {(first+3.5)*period} {edge} {edge} {4*period-edge} {8*period})
vaddr3 addr3_source 0 pulse(0 {vdd} {(first+7.5)*period} {edge} {edge} {8*period-edge} {16*period})
vaddr4 addr4_source 0 pulse(0 {vdd} {(first+15.5)*period} {edge} {edge} {16*period-edge} {32*period})
raddr0 addr0_source addr0 200
raddr1 addr1_source addr1 200
raddr2 addr2_source addr2 200
raddr3 addr3_source addr3 200
raddr4 addr4_source addr4 200

* ENABLES AND SLEEP
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+31.5)*period} {vdd} {(first+31.5)*period+edge} 0)
vsleep sleep_source 0 pwl(0 0 {(first+31.5)*period} 0 {(first+31.5)*period+edge} {vdd})
rcen cen_source cen 200
rwen cen_source wen 200
rsleep sleep_source sleep 200

* DATA
vchecker din_source 0 pulse(0 {vdd} {(first-1.5)*period} {edge} {edge} {2*period-edge} {4*period})
rdin0 din_source din0 200
rdin1 din_source din1 200
rdin2 din_source din2 200
rdin3 din_source din3 200
rdin4 din_source din4 200
rdin5 din_source din5 200
rdin6 din_source din6 200
rdin7 din_source din7 200

.control
save xmacro.vddp vddsource#branch vretsense#branch
tran 200p 2280n 0 200p uic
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
let i_per_bit_pa = 1e12*(i_vret - i_vdd)/256
let i_vret_na = 1e9*i_vret
let i_vdd_na = -1e9*i_vdd
let vddp_mv = 1000*v_vddp

if unmeasured > 0.5
  echo some measures failed and the figures are withheld
  print unmeasured
else
  print i_per_bit_pa
  print i_vret_na
  print i_vdd_na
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
  let i_clampv_na = -1e9*@n.xmacro.xcore.xsupply.xcvp.nsg13_hv_pmos[ise]
  let i_vddp_sink_na = 1e9*@n.xmacro.xcore.xsupply.xdis.nsg13_hv_nmos[ide]
  let i_supply_own_na = i_vret_na + i_vdd_na - i_array_na - i_header_na - i_clampv_na
  let i_trim_pins_na = -1e9*(@vtrim0[i] + @vtrim1[i] + @vtrim2[i] + @vtrim3[i])
  print i_array_na
  print i_rows_vret_na
  print i_rows_vdd_na
  print i_header_na
  print i_clampv_na
  print i_vddp_sink_na
  print i_supply_own_na
  print i_trim_pins_na
end
.endc
.end

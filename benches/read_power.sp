hakea read_power: supply power for alternating reads at 50 MHz
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Cycle 10 writes 0x5a to word 5 and cycle 11 writes 0xa5 to word 10. Cycles 12 to 23 read them in
* turn, so every output flips on every read, and the last ten cycles are averaged.
.param period=20n edge=0.1n first=10
.csparam period={period}
.csparam first={first}
.csparam supply={vdd}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200

* ACCESSES
vword_a word_a 0 pulse(0 {vdd} {(first-0.5)*period} {edge} {edge} {period-edge} {2*period})
vword_b word_b 0 pulse(0 {vdd} {(first+0.5)*period} {edge} {edge} {period-edge} {2*period})
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd})
vwen wen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+1.5)*period} {vdd} {(first+1.5)*period+edge} 0)
vsleep sleep_source 0 0
rcen cen_source cen 200
rwen wen_source wen 200
rsleep sleep_source sleep 200
vaddr4 addr4_source 0 0
raddr0 word_a addr0 200
raddr1 word_b addr1 200
raddr2 word_a addr2 200
raddr3 word_b addr3 200
raddr4 addr4_source addr4 200
rdin0 word_b din0 200
rdin1 word_a din1 200
rdin2 word_b din2 200
rdin3 word_a din3 200
rdin4 word_a din4 200
rdin5 word_b din5 200
rdin6 word_a din6 200
rdin7 word_b din7 200

.control
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd_source vret vddsource#branch vretsense#branch
tran 200p 480n 0 200p uic
let threshold = 0.5*supply
let unmeasured = 0

* READS
compose expected_a values 0 1 0 1 1 0 1 0
let read_errors = 0
let read = 0
while read < 12
  let moment = (first + 2 + read + 0.9)*period
  let bit = 0
  foreach pin dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
    let want = abs(expected_a[bit] - (read % 2))
    let sample = -1
    meas tran sample find v($pin) at=$&moment
    if sample < -0.5
      let unmeasured = unmeasured + 1
    else
      if abs((sample > threshold) - want) > 0.5
        let read_errors = read_errors + 1
      end
    end
    let bit = bit + 1
  end
  let read = read + 1
end

* POWER
let p_vdd = -v(vdd_source)*i(vddsource)
let p_vret = v(vret)*i(vretsense)
let e_vdd = -1
let e_vret = -1
meas tran e_vdd integ p_vdd from=280n to=480n
meas tran e_vret integ p_vret from=280n to=480n
if e_vdd < -0.5 | e_vret < -0.5
  let unmeasured = unmeasured + 1
end
let p_uw = 1e6*(e_vdd + e_vret)/200n
let p_vret_uw = 1e6*e_vret/200n

if unmeasured > 0.5
  echo some measures failed and the figures are withheld
  print unmeasured
else
  print read_errors
  print p_uw
  print p_vret_uw
end
.endc
.end

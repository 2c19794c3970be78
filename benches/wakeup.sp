hakea wakeup: release of SLEEP to the first correct read, reads requested every cycle
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Word 5 (0x5a) is taken in even cycles and word 10 (0xa5) in odd ones. Cycles 10 and 11 write them and
* cycle 12 reads one. SLEEP is high for cycles 13 to 42. From the release on, a read is requested in
* every cycle, and the macro ignores them until READY is high.
.param period=20n edge=0.1n first=10 release=43
.csparam period={period}
.csparam release={release}
.csparam supply={vdd}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200

* ACCESSES
vword_a word_a 0 pulse(0 {vdd} {(first-0.5)*period} {edge} {edge} {period-edge} {2*period})
vword_b word_b 0 pulse(0 {vdd} {(first+0.5)*period} {edge} {edge} {period-edge} {2*period})
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+2.5)*period} {vdd} {(first+2.5)*period+edge} 0
+ {(release-0.5)*period} 0 {(release-0.5)*period+edge} {vdd})
vwen wen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+1.5)*period} {vdd} {(first+1.5)*period+edge} 0)
vsleep sleep_source 0 pwl(0 0 {(first+2.5)*period} 0 {(first+2.5)*period+edge} {vdd}
+ {(release-0.5)*period} {vdd} {(release-0.5)*period+edge} 0)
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
save ready dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
tran 200p 1100n 0 200p uic
let threshold = 0.5*supply
let sleep_fall = (release - 0.5)*period + 0.05n
let unmeasured = 0

* FIRST CORRECT READ
* Word 10 is read in the release cycle, word 5 in the next, and so on, so a read that was made changes
* every output bit. A read is good where every bit is right 0.9 of a period after its edge and differs
* from its level at the edge, because a bit that kept the output latch's old level proves nothing. The
* first good read that is followed by another right one is taken.
compose expected_a values 0 1 0 1 1 0 1 0
let first_good = -1
let last_good = 0
let read = 0
while read < 12
  let edge_time = (release + read)*period
  let moment = edge_time + 0.9*period
  let right = 1
  let changed = 1
  let bit = 0
  foreach pin dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
    let want = abs(expected_a[bit] - ((read + 1) % 2))
    let sample = -1
    let held = -1
    meas tran sample find v($pin) at=$&moment
    meas tran held find v($pin) at=$&edge_time
    if sample < -0.5 | held < -0.5
      let unmeasured = unmeasured + 1
    end
    if abs((sample > threshold) - want) > 0.5
      let right = 0
    end
    if abs((sample > threshold) - (held > threshold)) < 0.5
      let changed = 0
    end
    let bit = bit + 1
  end
  if right * last_good > 0.5 & first_good < 0
    let first_good = read - 1
  end
  let last_good = right * changed
  let read = read + 1
end

* WAKE-UP TIME
* From the release of SLEEP to the last output crossing of the first good read.
if first_good > -0.5
  let read_edge = (release + first_good)*period + 0.05n
  let valid = 0
  foreach pin dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
    let crossing = -1
    meas tran crossing when v($pin)=$&threshold cross=1 from=$&read_edge
    if crossing < 0
      let unmeasured = unmeasured + 1
    end
    if crossing > valid
      let valid = crossing
    end
  end
  let t_wake_ns = 1e9*(valid - sleep_fall)
  if unmeasured > 0.5
    echo some measures failed and the figures are withheld
    print unmeasured
  else
    print t_wake_ns
  end
else
  echo no correct read after the release of SLEEP
end
let ready_rise = -1
meas tran ready_rise when v(ready)=$&threshold rise=1 from=$&sleep_fall
if ready_rise > 0
  let t_ready_ns = 1e9*(ready_rise - sleep_fall)
  print t_ready_ns
end
.endc
.end

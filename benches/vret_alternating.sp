hakea vret_alternating: alternating reads, then writes, with VRET from a regulator that only sources
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Cycles 10 and 11 write 0x5a to word 5 and 0xa5 to word 10. Cycles 12 to 34 read them in turn, so a
* row is boosted and returns its charge to VRET in every cycle. Cycle 35 is idle, and cycles 36 to 41
* write the two words with the opposite data each time, so every write flips eight cells at the
* retention level. Cycles 42 to 45 read back 0xa5 from word 5 and 0x5a from word 10.
* Every checked read must change every bit of DOUT, so that a read that leaves DOUT alone fails. The
* idle cycle makes the last read before the writes 0x5a, and the read of cycle 12 only sets DOUT.
.param period=20n edge=0.1n first=10 writes=36
.csparam period={period}
.csparam first={first}
.csparam writes={writes}
.csparam supply={vdd}
.csparam retention={vret}
.csparam proc={proc}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200

* ACCESSES
* Word 5 is taken at even edges and word 10 at odd ones. data_a is high at edges 1 and 2 of every four
* and data_b at edges 3 and 0, which gives the first writes and the flipping writes from cycle 36.
vword_a word_a 0 pulse(0 {vdd} {(first-0.5)*period} {edge} {edge} {period-edge} {2*period})
vword_b word_b 0 pulse(0 {vdd} {(first+0.5)*period} {edge} {edge} {period-edge} {2*period})
vdata_a data_a 0 pulse(0 {vdd} {0.5*period} {edge} {edge} {2*period-edge} {4*period})
vdata_b data_b 0 pulse(0 {vdd} {2.5*period} {edge} {edge} {2*period-edge} {4*period})
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(writes-1.5)*period} {vdd} {(writes-1.5)*period+edge} 0
+ {(writes-0.5)*period} 0 {(writes-0.5)*period+edge} {vdd})
vwen wen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+1.5)*period} {vdd} {(first+1.5)*period+edge} 0
+ {(writes-0.5)*period} 0 {(writes-0.5)*period+edge} {vdd}
+ {(writes+5.5)*period} {vdd} {(writes+5.5)*period+edge} 0)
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
rdin0 data_b din0 200
rdin1 data_a din1 200
rdin2 data_b din2 200
rdin3 data_a din3 200
rdin4 data_a din4 200
rdin5 data_b din5 200
rdin6 data_a din6 200
rdin7 data_b din7 200

.control
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vret vretsense#branch
* The fast corner caps the step at 100 ps, as the pattern does, because 200 ps stopped a read there at
* the sense enable.
if proc = 2
  tran 100p 920n 0 100p uic
else
  tran 200p 920n 0 200p uic
end
let threshold = 0.5*supply
let unmeasured = 0

* VRET
* The net current into the macro is taken over the last twenty reads and over the six writes. It is
* positive while the macro is a load, which a regulator that only sources can hold.
let reads_to = (writes - 1)*period
let reads_from = reads_to - 20*period
let writes_from = writes*period
let writes_to = (writes + 6)*period
let powered = first*period
let vret_max_v = -1
let vret_min_v = -1
let i_reads = -1
let i_writes = -1
meas tran vret_max_v max v(vret) from=$&powered to=920n
meas tran vret_min_v min v(vret) from=$&powered to=920n
meas tran i_reads avg i(vretsense) from=$&reads_from to=$&reads_to
meas tran i_writes avg i(vretsense) from=$&writes_from to=$&writes_to
if vret_max_v < -0.5 | vret_min_v < -0.5 | i_reads < -0.5 | i_writes < -0.5
  let unmeasured = unmeasured + 1
end
let vret_reads_start = -1
let vret_reads_end = -1
meas tran vret_reads_start find v(vret) at=$&reads_from
meas tran vret_reads_end find v(vret) at=$&reads_to
if vret_reads_start < -0.5 | vret_reads_end < -0.5
  let unmeasured = unmeasured + 1
end

* READS
* DOUT is also sampled 1 ns before each checked read's edge, and a read counts as unchanged where any
* bit keeps its level.
compose expected_a values 0 1 0 1 1 0 1 0
let bit_errors = 0
let unchanged_reads = 0
let reads_checked = 0
let cycle = first + 3
while cycle < writes + 10
  if cycle < (writes - 1) | cycle > (writes + 5)
    let moment = (cycle + 0.9)*period
    let before = cycle*period - 1e-9
    let flipped = 0
    if cycle > writes
      let flipped = 1
    end
    let kept = 0
    let bit = 0
    foreach pin dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
      let want = abs(expected_a[bit] - abs((cycle % 2) - flipped))
      let sample = -1
      let previous = -1
      meas tran sample find v($pin) at=$&moment
      meas tran previous find v($pin) at=$&before
      if sample < -0.5 | previous < -0.5
        let unmeasured = unmeasured + 1
      else
        if abs((sample > threshold) - want) > 0.5
          let bit_errors = bit_errors + 1
        end
        if abs((sample > threshold) - (previous > threshold)) < 0.5
          let kept = kept + 1
        end
      end
      let bit = bit + 1
    end
    if kept > 0.5
      let unchanged_reads = unchanged_reads + 1
    end
    let reads_checked = reads_checked + 1
  end
  let cycle = cycle + 1
end

if unmeasured > 0.5
  echo some measures failed and the figures are withheld
  print unmeasured
else
  let i_vret_reads_ua = 1e6*i_reads
  let i_vret_writes_ua = 1e6*i_writes
  let vret_rise_mv = 1000*(vret_max_v - retention)
  let vret_drift_mv = 1000*(vret_reads_end - vret_reads_start)
  print vret_max_v
  print vret_min_v
  print vret_rise_mv
  print vret_drift_mv
  print i_vret_reads_ua
  print i_vret_writes_ua
  print bit_errors
  print unchanged_reads
  print reads_checked
end
.endc
.end

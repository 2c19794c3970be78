hakea sleep_withdrawn: SLEEP withdrawn at the clock edge at which the sequencer raises GATE, then reads
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Cycles 10 and 11 write 0x5a to word 5 and 0xa5 to word 10. SLEEP rises half a period before edge 13.
* The synchronizer passes it at edge 14, and the sequencer drops READY at edge 15, clamps and disables
* the generator at edge 16 and raises GATE at edge 17. SLEEP falls skew after edge 17, and a read is
* requested in every cycle from edge 17: word 5 at even edges, word 10 at odd ones, so that each read
* changes every bit of DOUT.
.param period=20n edge=0.1n first=10 sleep_edge=13 gate_edge=17
* GATE crosses half of VDD 0.25 ns after the clock edge at typical and 0.35 ns at the slow corner. With
* these skews SLEEP crosses it at the pin 4 ps and about 0 ps after GATE. The other corners take the
* typical skew.
.param skew={proc == 1 ? 0.3n : 0.2n}
.csparam period={period}
.csparam gate_edge={gate_edge}
.csparam skew={skew}
.csparam supply={vdd}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200

* ACCESSES
vword_a word_a 0 pulse(0 {vdd} {(first-0.5)*period} {edge} {edge} {period-edge} {2*period})
vword_b word_b 0 pulse(0 {vdd} {(first+0.5)*period} {edge} {edge} {period-edge} {2*period})
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+1.5)*period} {vdd} {(first+1.5)*period+edge} 0
+ {(gate_edge-0.5)*period} 0 {(gate_edge-0.5)*period+edge} {vdd})
vwen wen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+1.5)*period} {vdd} {(first+1.5)*period+edge} 0)
vsleep sleep_source 0 pwl(0 0 {(sleep_edge-0.5)*period} 0 {(sleep_edge-0.5)*period+edge} {vdd}
+ {gate_edge*period+skew} {vdd} {gate_edge*period+skew+edge} 0)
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
save ready sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 xmacro.gate xmacro.vddp xmacro.porb
+ xmacro.xcore.ret
* The step is capped at 100 ps. With 200 ps the run stopped with "timestep too small" where vddp sags
* and ramps again (skew 60 ns at typical, 416.9 ns) and at a read after the rearm count (skew 0.2 ns at
* typical, 664.0 ns). A late withdrawal wakes through PORB and the wake count, so the run goes on to
* 800 ns for the reads after it.
tran 100p 800n 0 100p uic
let threshold = 0.5*supply
let unmeasured = 0
let gate_clock = gate_edge*period
let stop = 800n

* RACE AT THE RETENTION LATCH
* Both crossings are taken from one period before the edge, so that GATE's rise and SLEEP's fall are
* found even when SLEEP leads.
let from = gate_clock - period
let gate_rise = -1
let sleep_fall = -1
meas tran gate_rise when v(xmacro.gate)=$&threshold rise=1 from=$&from
meas tran sleep_fall when v(sleep)=$&threshold fall=1 from=$&from
if gate_rise < 0 | sleep_fall < 0
  let unmeasured = unmeasured + 1
end
let ret_max_v = -1
let vddp_min_v = -1
let vddp_at_sleep_v = -1
meas tran ret_max_v max v(xmacro.xcore.ret) from=$&from to=$&stop
meas tran vddp_min_v min v(xmacro.vddp) from=$&from to=$&stop
meas tran vddp_at_sleep_v find v(xmacro.vddp) at=$&sleep_fall
if ret_max_v < -0.5 | vddp_min_v < -0.5 | vddp_at_sleep_v < -0.5
  let unmeasured = unmeasured + 1
end

* RESET
* Where PORB falls, the logic wakes through its reset, and READY may rise only after the fifth edge from
* PORB's return (two synchronizer edges and the wake count). Otherwise it wakes through the rearm count,
* after the eighth edge from the fall of SLEEP. The first edge is taken from 1 ns before the crossing,
* in case the flops see the input change a little earlier.
let porb_fall = -1
let porb_rise = -1
meas tran porb_fall when v(xmacro.porb)=$&threshold fall=1 from=$&gate_rise
let porb_fell = 0
let release = (ceil((sleep_fall - 1n)/period) + 7)*period
if porb_fall > 0
  let porb_fell = 1
  meas tran porb_rise when v(xmacro.porb)=$&threshold rise=1 from=$&porb_fall
  let release = stop
  if porb_rise > 0
    let release = (ceil((porb_rise - 1n)/period) + 4)*period
  end
end
let unreset_dip = 0
if vddp_min_v < 0.9*supply & porb_fell < 0.5
  let unreset_dip = 1
end

* READY
* The first rise after GATE must come after the release, and nothing before it may reach a tenth of VDD.
let ready_rise = -1
let ready_early_v = -1
meas tran ready_rise when v(ready)=$&threshold rise=1 from=$&gate_rise
let early_to = release
if early_to > stop
  let early_to = stop
end
meas tran ready_early_v max v(ready) from=$&gate_rise to=$&early_to
if ready_early_v < -0.5
  let unmeasured = unmeasured + 1
end
let ready_ok = 0
if ready_rise > release
  let ready_ok = 1
end

* READS
* A read counts where READY is high just before its edge, and is sampled 0.9 of a period after it. DOUT
* is also sampled just before the edge, and only a read that changed every bit counts as checked, so
* that a read which kept the last output cannot pass. Every read with READY high is checked for errors.
compose expected_a values 0 1 0 1 1 0 1 0
let bit_errors = 0
let reads_checked = 0
let reads_unchanged = 0
let cycle = gate_edge
while cycle < 40
  let before = cycle*period - 1n
  let level = -1
  meas tran level find v(ready) at=$&before
  if level < -0.5
    let unmeasured = unmeasured + 1
  end
  if level > threshold
    let moment = (cycle + 0.9)*period
    let bit = 0
    let kept = 0
    foreach pin dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
      let want = abs(expected_a[bit] - (cycle % 2))
      let sample = -1
      let prior = -1
      meas tran sample find v($pin) at=$&moment
      meas tran prior find v($pin) at=$&before
      if sample < -0.5 | prior < -0.5
        let unmeasured = unmeasured + 1
      else
        if abs((sample > threshold) - want) > 0.5
          let bit_errors = bit_errors + 1
        end
        if abs((sample > threshold) - (prior > threshold)) < 0.5
          let kept = kept + 1
        end
      end
      let bit = bit + 1
    end
    if kept > 0.5
      let reads_unchanged = reads_unchanged + 1
      echo read at edge $&cycle kept $&kept bits of the output before it and is not counted
    else
      let reads_checked = reads_checked + 1
    end
  end
  let cycle = cycle + 1
end

if unmeasured > 0.5
  echo some measures failed and the figures are withheld
  print unmeasured
else
  let t_gate_ns = 1e9*(gate_rise - gate_clock)
  let sleep_after_gate_ns = 1e9*(sleep_fall - gate_rise)
  print t_gate_ns
  print sleep_after_gate_ns
  print ret_max_v
  print vddp_min_v
  print vddp_at_sleep_v
  print porb_fell
  if porb_fell > 0.5
    let t_porb_fall_ns = 1e9*(porb_fall - gate_rise)
    print t_porb_fall_ns
  end
  print unreset_dip
  print ready_early_v
  print ready_ok
  if ready_ok > 0.5
    let t_ready_ns = 1e9*(ready_rise - sleep_fall)
    print t_ready_ns
  end
  print reads_checked
  print reads_unchanged
  print bit_errors
end
.endc
.end

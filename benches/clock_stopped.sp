hakea clock_stopped: CLK held low from one cycle after SLEEP rises, then restarted, retention and read-back
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Cycles 10 and 11 write 0x5a to word 5 and 0xa5 to word 10. SLEEP rises half a period before edge 13,
* and CLK falls after edge 13 and stays low until edge 29, 310 ns later. The sequencer needs three more
* edges after the SLEEP synchronizer to raise GATE, so none of it happens while CLK is stopped. SLEEP
* falls before edge 41, twelve cycles after CLK returns, and from then on a read is requested in every
* cycle: word 5 at even edges, word 10 at odd ones.
.param period=20n edge=0.1n first=10 stop=13 restart=29 release=41
.csparam period={period}
.csparam stop={stop}
.csparam restart={restart}
.csparam release={release}
.csparam supply={vdd}

* CLOCK
* Edges 0 to 13 are written out, and the cycle from edge 29 repeats to the end of the run.
vclk clk_source 0 pwl(0 0 0.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd}
+ 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd}
+ 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0
+ 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd}
+ 210.1n 0 220n 0 220.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd}
+ 270n {vdd} 270.1n 0 580n 0 580.1n {vdd} 590n {vdd} 590.1n 0 600n 0) r=580n
rclk clk_source clk 200

* ACCESSES
vword_a word_a 0 pulse(0 {vdd} {(first-0.5)*period} {edge} {edge} {period-edge} {2*period})
vword_b word_b 0 pulse(0 {vdd} {(first+0.5)*period} {edge} {edge} {period-edge} {2*period})
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+1.5)*period} {vdd} {(first+1.5)*period+edge} 0
+ {(release-0.5)*period} 0 {(release-0.5)*period+edge} {vdd})
vwen wen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+1.5)*period} {vdd} {(first+1.5)*period+edge} 0)
vsleep sleep_source 0 pwl(0 0 {(stop-0.5)*period} 0 {(stop-0.5)*period+edge} {vdd}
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
save ready dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 xmacro.vddp xmacro.porb xmacro.xcore.ret
tran 200p 1100n 0 200p uic
let threshold = 0.5*supply
let unmeasured = 0
let stop_from = (stop + 1)*period
let stop_to = (restart - 0.5)*period
let restart_edge = restart*period + 0.05n
let sleep_fall = (release - 0.5)*period + 0.05n

* WHILE CLK IS STOPPED
let ready_stop_min_v = -1
let vddp_stop_min_v = -1
let ret_stop_max_v = -1
meas tran ready_stop_min_v min v(ready) from=$&stop_from to=$&stop_to
meas tran vddp_stop_min_v min v(xmacro.vddp) from=$&stop_from to=$&stop_to
meas tran ret_stop_max_v max v(xmacro.xcore.ret) from=$&stop_from to=$&stop_to
if ready_stop_min_v < -0.5 | vddp_stop_min_v < -0.5 | ret_stop_max_v < -0.5
  let unmeasured = unmeasured + 1
end

* AFTER CLK RETURNS
let ret_rise = -1
let porb_fall = -1
let vddp_sleep_min_v = -1
meas tran ret_rise when v(xmacro.xcore.ret)=$&threshold rise=1 from=$&restart_edge
meas tran porb_fall when v(xmacro.porb)=$&threshold fall=1 from=$&restart_edge
meas tran vddp_sleep_min_v min v(xmacro.vddp) from=$&restart_edge to=$&sleep_fall
if vddp_sleep_min_v < -0.5
  let unmeasured = unmeasured + 1
end
let retention_entered = 0
if ret_rise > 0 & porb_fall > 0 & porb_fall < sleep_fall
  let retention_entered = 1
end

* WAKE-UP
let ready_rise = -1
meas tran ready_rise when v(ready)=$&threshold rise=1 from=$&sleep_fall
let ready_ok = 0
if ready_rise > 0
  let ready_ok = 1
end

* READ-BACK
* A read counts where READY is high just before its edge, and is sampled 0.9 of a period after it. Words 5
* and 10 hold complements, so a read that was made changes every output bit. DOUT is also sampled at the
* edge, and a read whose bits did not all change is not counted as checked, because it could have passed
* on the output latch's old value.
compose expected_a values 0 1 0 1 1 0 1 0
let bit_errors = 0
let reads_checked = 0
let reads_unchanged = 0
let cycle = release
while cycle < 54
  let before = cycle*period - 1n
  let level = -1
  meas tran level find v(ready) at=$&before
  if level < -0.5
    let unmeasured = unmeasured + 1
  end
  if level > threshold
    let edge_time = cycle*period
    let moment = (cycle + 0.9)*period
    let unchanged = 0
    let bit = 0
    foreach pin dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
      let want = abs(expected_a[bit] - (cycle % 2))
      let sample = -1
      let held = -1
      meas tran sample find v($pin) at=$&moment
      meas tran held find v($pin) at=$&edge_time
      if sample < -0.5 | held < -0.5
        let unmeasured = unmeasured + 1
      else
        if abs((sample > threshold) - want) > 0.5
          let bit_errors = bit_errors + 1
        end
        if abs((sample > threshold) - (held > threshold)) < 0.5
          let unchanged = 1
        end
      end
      let bit = bit + 1
    end
    if unchanged > 0.5
      let reads_unchanged = reads_unchanged + 1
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
  print ready_stop_min_v
  print vddp_stop_min_v
  print ret_stop_max_v
  print retention_entered
  if retention_entered > 0.5
    let t_ret_after_restart_ns = 1e9*(ret_rise - restart_edge)
    let t_porb_after_restart_ns = 1e9*(porb_fall - restart_edge)
    print t_ret_after_restart_ns
    print t_porb_after_restart_ns
  end
  print vddp_sleep_min_v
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

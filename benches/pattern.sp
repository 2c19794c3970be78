hakea pattern: checkerboard and its inverse written and read back in one half of the words at 50 MHz
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* The deck takes the sixteen words of one half, words 0 to 15 with half=0 and 16 to 31 with half=1, so
* that the two halves run side by side (benches/pattern.py). Cycles 0 to 9 power the macro up. The first
* pass writes the half's words in cycles 10 to 25 and reads them back in cycles 26 to 41, and the second
* pass does the same with the inverse in cycles 42 to 73. The other half rests as it powered up.
.param period=20n edge=0.1n first=10 half=0
.csparam period={period}
.csparam first={first}
.csparam supply={vdd}
.csparam proc={proc}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200

* ADDRESS
* A binary count from cycle 10 on ADDR0 to ADDR3, so that every 16 cycles walk the half's words in order,
* and ADDR4 held at the half. Pins change half a period before the rising edge that takes them.
vaddr0 addr0_source 0 pulse(0 {vdd} {(first+0.5)*period} {edge} {edge} {period-edge} {2*period})
vaddr1 addr1_source 0 pulse(0 {vdd} {(first+1.5)*period} {edge} {edge} {2*period-edge} {4*period})
vaddr2 addr2_source 0 pulse(0 {vdd} {(first+3.5)*period} {edge} {edge} {4*period-edge} {8*period})
vaddr3 addr3_source 0 pulse(0 {vdd} {(first+7.5)*period} {edge} {edge} {8*period-edge} {16*period})
vaddr4 addr4_source 0 {half*vdd}
raddr0 addr0_source addr0 200
raddr1 addr1_source addr1 200
raddr2 addr2_source addr2 200
raddr3 addr3_source addr3 200
raddr4 addr4_source addr4 200

* ENABLES
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+63.5)*period} {vdd} {(first+63.5)*period+edge} 0)
vwen wen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+15.5)*period} {vdd} {(first+15.5)*period+edge} 0
+ {(first+31.5)*period} 0 {(first+31.5)*period+edge} {vdd}
+ {(first+47.5)*period} {vdd} {(first+47.5)*period+edge} 0)
vsleep sleep_source 0 0
rcen cen_source cen 200
rwen wen_source wen 200
rsleep sleep_source sleep 200

* DATA
* The two words of a row sit on alternate columns of one physical row, so a physical checkerboard is
* whole words of ones and zeros, 1 0 0 1 in address order, the same in either half. The second pass
* writes the inverse. One grounded source carries it, because a source in series with another made the
* KLU solver lose convergence.
* In address order 7 of the 16 reads of a pass follow a read of the same value, where a read that left
* DOUT as it was would pass. pattern_walk.sp flips every bit at every read and rereads eight words a
* pass, outside CI, because it does not fit in CI's time (design notes, Review of the built macro).
vdin din_source 0 pwl(0 0 {(first-1.5)*period} 0 {(first-1.5)*period+edge} {vdd}
+ {(first+0.5)*period} {vdd} {(first+0.5)*period+edge} 0 {(first+2.5)*period} 0 {(first+2.5)*period+edge} {vdd}
+ {(first+4.5)*period} {vdd} {(first+4.5)*period+edge} 0 {(first+6.5)*period} 0 {(first+6.5)*period+edge} {vdd}
+ {(first+8.5)*period} {vdd} {(first+8.5)*period+edge} 0 {(first+10.5)*period} 0 {(first+10.5)*period+edge} {vdd}
+ {(first+12.5)*period} {vdd} {(first+12.5)*period+edge} 0 {(first+14.5)*period} 0 {(first+14.5)*period+edge} {vdd}
+ {(first+16.5)*period} {vdd} {(first+16.5)*period+edge} 0
+ {(first+32.5)*period} 0 {(first+32.5)*period+edge} {vdd} {(first+34.5)*period} {vdd} {(first+34.5)*period+edge} 0
+ {(first+36.5)*period} 0 {(first+36.5)*period+edge} {vdd} {(first+38.5)*period} {vdd} {(first+38.5)*period+edge} 0
+ {(first+40.5)*period} 0 {(first+40.5)*period+edge} {vdd} {(first+42.5)*period} {vdd} {(first+42.5)*period+edge} 0
+ {(first+44.5)*period} 0 {(first+44.5)*period+edge} {vdd} {(first+46.5)*period} {vdd} {(first+46.5)*period+edge} 0)
rdin0 din_source din0 200
rdin1 din_source din1 200
rdin2 din_source din2 200
rdin3 din_source din3 200
rdin4 din_source din4 200
rdin5 din_source din5 200
rdin6 din_source din6 200
rdin7 din_source din7 200

.control
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
* At the fast and slow corners (proc 2 and 1) the step is capped at 100 ps. With 200 ps the pattern stopped
* with "timestep too small" at fast at the sense enable of a read (1463.6 ns), and at slow in the power-up
* as the periphery supply reached 1 V (35.7 ns); with 100 ps both ran through (design notes, Simulation
* time and transient stops).
if proc = 2 | proc = 1
  tran 100p 1520n 0 100p uic
else
  tran 200p 1520n 0 200p uic
end

* READ CHECK
* Each read is sampled 0.9 of a period after its rising edge. A failed measure keeps the vector's old
* value, so every sample starts at -1 and is counted as unmeasured if it stays there.
compose expected values 1 0 0 1
let threshold = 0.5*supply
let bit_errors = 0
let unmeasured = 0
let pass = 0
while pass < 2
  let word = 0
  while word < 16
    let moment = (first + 16 + 32*pass + word + 0.9)*period
    let want = abs(expected[word % 4] - pass)
    foreach pin dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
      let sample = -1
      meas tran sample find v($pin) at=$&moment
      if sample < -0.5
        let unmeasured = unmeasured + 1
      else
        if abs((sample > threshold) - want) > 0.5
          let bit_errors = bit_errors + 1
        end
      end
    end
    let word = word + 1
  end
  let pass = pass + 1
end

if unmeasured > 0.5
  echo some samples failed and the figures are withheld
  print unmeasured
else
  print bit_errors
end
.endc
.end

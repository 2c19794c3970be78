hakea pattern: checkerboard and its inverse written and read back in all 32 words at 50 MHz
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Cycles 0 to 9 power the macro up. The first pass writes words 0 to 31 in cycles 10 to 41 and reads them
* back in cycles 42 to 73, and the second pass does the same with the inverse in cycles 74 to 137.
.param period=20n edge=0.1n first=10
.csparam period={period}
.csparam first={first}
.csparam supply={vdd}
.csparam proc={proc}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200

* ADDRESS
* A binary count from cycle 10, so that every 32 cycles walk the words in order. Pins change half a
* period before the rising edge that takes them.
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

* ENABLES
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+127.5)*period} {vdd} {(first+127.5)*period+edge} 0)
vwen wen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+31.5)*period} {vdd} {(first+31.5)*period+edge} 0
+ {(first+63.5)*period} 0 {(first+63.5)*period+edge} {vdd}
+ {(first+95.5)*period} {vdd} {(first+95.5)*period+edge} 0)
vsleep sleep_source 0 0
rcen cen_source cen 200
rwen wen_source wen 200
rsleep sleep_source sleep 200

* DATA
* The two words of a row sit on alternate columns of one physical row, so a physical checkerboard is
* whole words of ones and zeros, 1 0 0 1 in address order. The second pass writes the inverse, which
* shifts the pattern by two cycles at 1.47 us. One grounded source carries it, because a source in
* series with another made the KLU solver lose convergence.
* In address order 15 of the 32 reads of a pass follow a read of the same value, where a read that left
* DOUT as it was would pass. pattern_walk.sp flips every bit at every read and rereads eight words a
* pass, outside CI, because it does not fit in CI's time (design notes, Review of the built macro).
vdin din_source 0 pwl(0 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 250n 0 250.1n {vdd} 290n {vdd} 290.1n 0
+ 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0 410n 0 410.1n {vdd} 450n {vdd} 450.1n 0 490n 0 490.1n {vdd}
+ 530n {vdd} 530.1n 0 570n 0 570.1n {vdd} 610n {vdd} 610.1n 0 650n 0 650.1n {vdd} 690n {vdd} 690.1n 0 730n 0
+ 730.1n {vdd} 770n {vdd} 770.1n 0 810n 0 810.1n {vdd} 850n {vdd} 850.1n 0 1490n 0 1490.1n {vdd} 1530n {vdd}
+ 1530.1n 0 1570n 0 1570.1n {vdd} 1610n {vdd} 1610.1n 0 1650n 0 1650.1n {vdd} 1690n {vdd} 1690.1n 0 1730n 0
+ 1730.1n {vdd} 1770n {vdd} 1770.1n 0 1810n 0 1810.1n {vdd} 1850n {vdd} 1850.1n 0 1890n 0 1890.1n {vdd}
+ 1930n {vdd} 1930.1n 0 1970n 0 1970.1n {vdd} 2010n {vdd} 2010.1n 0 2050n 0 2050.1n {vdd} 2090n {vdd}
+ 2090.1n 0)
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
  tran 100p 2800n 0 100p uic
else
  tran 200p 2800n 0 200p uic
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
  while word < 32
    let moment = (first + 32 + 64*pass + word + 0.9)*period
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

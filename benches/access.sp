hakea access: clock to valid output on reads that flip every bit
.include ../cells/hakea.spice
.include trim_code.inc
.include macro.inc
.option method=gear klu trtol=2

* Word 5 (row 2, odd) holds 0x5a and word 10 (row 5, even) 0xa5, which differ in every address bit but
* addr4 and in every data bit. Cycle 10 writes word 5, cycle 11 word 10, and cycles 12 to 14 read
* 5, 10 and 5, so the last two reads flip every output.
.param period=20n edge=0.1n first=10
.csparam period={period}
.csparam first={first}
.csparam supply={vdd}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200

* ACCESSES
* word_a is high in the cycles that take word 5, word_b in those that take word 10.
vword_a word_a 0 pulse(0 {vdd} {(first-0.5)*period} {edge} {edge} {period-edge} {2*period})
vword_b word_b 0 pulse(0 {vdd} {(first+0.5)*period} {edge} {edge} {period-edge} {2*period})
vcen cen_source 0 pwl(0 0 {(first-0.5)*period} 0 {(first-0.5)*period+edge} {vdd}
+ {(first+4.5)*period} {vdd} {(first+4.5)*period+edge} 0)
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
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
tran 100p 320n 0 200p uic
let threshold = 0.5*supply
let unmeasured = 0

* READS
* Each read is sampled 0.9 of a period after its rising edge; every sample starts at -1 because a
* failed measure keeps the old value.
compose expected_a values 0 1 0 1 1 0 1 0
let read_errors = 0
let read = 0
while read < 3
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

* ACCESS TIME
* The second and third reads flip every output, so each DOUT crosses once after its clock edge.
let t_access_ns = 0
let read = 1
while read < 3
  let from = (first + 2 + read)*period - 1n
  let edge_time = -1
  meas tran edge_time when v(clk)=$&threshold rise=1 from=$&from
  if edge_time < 0
    let unmeasured = unmeasured + 1
  end
  foreach pin dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
    let crossing = -1
    meas tran crossing when v($pin)=$&threshold cross=1 from=$&edge_time
    if crossing < 0
      let unmeasured = unmeasured + 1
    end
    if 1e9*(crossing - edge_time) > t_access_ns
      let t_access_ns = 1e9*(crossing - edge_time)
    end
  end
  let read = read + 1
end

if unmeasured > 0.5
  echo some measures failed and the figures are withheld
  print unmeasured
else
  print read_errors
  print t_access_ns
end
.endc
.end

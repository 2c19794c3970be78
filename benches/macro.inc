* Supplies, trim pins and output loads shared by the whole-macro testbenches. The deck that includes this
* file drives clk, cen, wen, addr0 to addr4, din0 to din7 and sleep, and includes trim_code.inc first.

* SUPPLIES
* VDD comes from the chip's grid: about 0.2 ohm back to the pads, and the decoupling that sits along the
* macro's edge.
vddsource vdd_source 0 pwl(0 0 10n {vdd})
rvdd vdd_source vdd 0.2
cvdd vdd 0 200p
* VRET comes from a regulator that can only source current, with its own output capacitor.
bvret 0 vret_regulated i=max(0, ({vret}*min(1, time/10n) - v(vret_regulated))*1)
cvret vret_regulated 0 100p
vretsense vret_regulated vret 0

* TRIM
vtrim0 trim0_source 0 {trim0*vdd}
vtrim1 trim1_source 0 {trim1*vdd}
vtrim2 trim2_source 0 {trim2*vdd}
vtrim3 trim3_source 0 {trim3*vdd}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* MACRO AND LOADS
xmacro clk cen wen addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 trim0 trim1 trim2 trim3 sleep ready vdd vret 0 hakea
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cready ready 0 10f

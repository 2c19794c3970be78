# hakea-retain

hakea-retain is a 256-bit semi-static SRAM hard macro for IHP SG13G2. It keeps a duty-cycled radio's packet and
channel state at a retention supply (VRET) while the rest of the chip sleeps, and its main figure is retention leakage
per bit.

The array holds 16 rows of 16 dual-threshold 4T cells: two thick-oxide PMOS pull-ups and two LV NMOS access devices,
with no pull-downs. Bitlines are grounded while the array is idle, so the access device's leakage holds the low node
against the far smaller leakage of the pull-up. A read lifts the selected row's cell supply from VRET to VDD and drives
the word's wordline to an underdriven, trimmed level (VWL), so the read cannot flip the cell. A write stays at the
retention level with the wordline at the full periphery supply. A selective decoder raises only the accessed word's
wordline. In retention the periphery is gated off by a header, every bitline and wordline is clamped to ground and
only a few thick-oxide gates on VDD stay powered.

```
            VDD   VRET                                TRIM[3:0]
             |     |                                      |
   +---------+-----+----------+            +--------------+---------+
   | supply: header, RET latch, |  VDDP     | underdrive generator   |
   | PORB, clamps, row switches |---------->| rppd string, follower  |
   +-------------+--------------+           +-----------+------------+
                 | VCELL[15:0]                           | VWL
   +-------------+--------------+           +-----------+------------+
   | 16 x 16 array of 4T cells   |<--WL-----| selective decoder,      |
   |  (two words per row)        |          | wordline drivers, timer |
   +-------------+--------------+           +-----------+------------+
                 | BL/BLB[15:0]                          | PDIS CSEL WE SAE
   +-------------+--------------------------------------+------------+
   | 8 column slices (predischarge, mux, write driver) + 8 StrongARMs |
   +-------------------------------+----------------------------------+
                                   | DOUT[7:0]
   hakea_ctrl (synthesized, on VDDP): input registers, access request, power sequencer
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), from
one whole `signoff run signoff/hakea.toml` (`make check` in CI on a clean clone), with the die's code 3 at every
corner. The specification's limits are in `signoff/hakea.limits.toml`; the rows still open are listed with their reasons in
`signoff/pending`.

| Row | Limit | Figure | Corner of the run | Status |
|---|---|---|---|---|
| function_typical (pattern.bit_errors) | 0 | 0 bit errors | typical | met |
| function_corners (pattern.bit_errors) | 0 | 0 bit errors at typical, slow and sf; no figure at fast and fs, where ngspice stops part-way | every corner | open |
| read_access (access.t_access_ns) | 5 ns | 5.04 ns at -40 C, 5.84 ns at 85 C | slow | open |
| read_margin (read_margin.rnm_mv, sigma/mean) | 0.2 | 0.20 typical, 0.28 slow, 0.18 fast, 0.11 sf, 2.10 fs (mean -11.6 mV), 200 samples each | every corner | open |
| hold_low_node (hold.v_low_mv) | 80 mV | 26 mV worst at sf, 1.4 mV at fs; up to 228 mV at slow (200 samples each) | every corner | open |
| retention_leakage (retention.i_per_bit_pa) | 500 pA | 617 pA (99 nA from VRET, 58 nA from VDD) | fast | open |
| wake_up (wakeup.t_wake_ns) | 200 ns | 155 ns | slow | met |
| read_power (read_power.p_uw) | 250 uW | 165 uW | typical | met |
| wlgen_startup (wlgen.t_settle_ns) | 100 ns | 36 ns worst | every corner | met |
| wlgen_droop (wlgen.droop_mv) | 20 mV | 9.3 mV worst | every corner | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL and mapped netlist | met |
| trim_window, model_bitline, flow rows | | not built | | open |

The access device's off current decides the retention budget. `make tables` prints it first: 427 pA for
sg13_lv_nmos 0.15/0.13 and 406 pA for 0.3/0.13 at ff, 85 C, VGS 0 and VDS 0.85 V, so 256 of the chosen device take
104 nA, more than the 95 nA that the budget gave them.

Rows of our own, met at every corner run: sensed-node capacitance 21.1 fF against a 27 fF budget (typical), generator
steps of 25.6 to 32.7 mV, read and write sequences of the decoder in order, no unselected wordline above 1.6 mV, the
read wordline no higher than VWL, and the clamps and READY held during a wake-up with undefined logic outputs. The
generator spans 448 to 907 mV at typical, 491 to 910 mV at fs and 512 to 929 mV at slow (wlrange).

## Use

| Command | What it does |
|---|---|
| `make typ` | every bench once at the typical corner through `signoff sim` |
| `make check` | builds the logic netlist and runs `signoff run` on each configuration in `signoff/` (the test command of CI) |
| `make corners` | every bench at the five corners |
| `make mc SEEDS=200` | read margin and hold with mismatch at the five corners |
| `make tables` | device tables in `tables/` |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Open items are listed in `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, provided by the machine; it runs the benches and judges each row |
| ngspice 45 with the kit's OSDI models | every bench |
| Yosys with read_slang | maps `hakea_ctrl` to the kit's standard cells |
| Icarus Verilog | logic testbenches, on the RTL and on the mapped netlist with the kit's cell models |
| Python 3 with NumPy | netlist and deck generators, device tables, read-margin post-processing |
| GNU make | the targets above |

The IHP SG13G2 kit is expected under `$PDK_ROOT/ihp-sg13g2`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | in | clock, rising edge, 50 MHz; must run for 8 cycles after each edge of SLEEP |
| CEN, WEN | in | access enable, write enable (active high); ignored while READY is low |
| ADDR[4:0] | in | word address; ADDR[4:1] selects the row, ADDR[0] the even or odd word |
| DIN[7:0] | in | write data |
| DOUT[7:0] | out | read data; undefined while READY is low |
| TRIM[3:0] | in | underdrive code; see below |
| SLEEP | in | retention request, driven from the always-on domain at all times |
| READY | out | accesses are accepted; low in retention and during wake-up |
| VDD | supply | 1.08 to 1.32 V, always on |
| VRET | supply | 0.75 to 0.85 V; the macro draws about 2 uA from it while the periphery is on, so a regulator that only sources stays in regulation |
| VSS | ground | |

TRIM must be valid and static from before SLEEP falls until READY has fallen at the next power-down. At the first
power-up it must be valid before VDD is good. The generator settles to a new code only within its 100 ns start-up, so a
code that changes during wake-up would leave the first reads at the wrong wordline level.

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

Figures are from the runs named in the last column, all under `signoff sim` on this machine with one ngspice thread a
run, or, where the row says so, the clean-clone run of `.ci/run`. "Schematic" means the blocks' schematics with
junction areas and estimated wire loads; the column slice and the sense amplifier are their extracted layouts
(capacitance only) wherever the macro is simulated. The die's code per process is the one that `make trim` picks on
the model at 27 C, 1.2 V and VRET 0.8 V (typical 6, slow 7, fast 6, sf 8, fs 4, `benches/trim_code.inc`,
`tables/trim.csv`); `doc/datasheet.rst` holds every row at every corner from the last signoff run. The
specification's limits are in `signoff/hakea.limits.toml`, and every row still open is in `signoff/pending` with its
reason and attempts.

| Row | Limit | Where the specification sets it | Figure | Met | Run |
|---|---|---|---|---|---|
| function_typical | 0 bit errors | typical | 0 | yes | pattern, typical, code 6, clean-clone CI run and build/sim-pat-newcodes |
| function_corners | 0 bit errors | every corner | 0 at typical, slow, fast, sf and fs | yes | pattern at all five in the clean-clone CI run (`.ci/run`, build/signoff/hakea) with the trim's codes; typical, fast and fs also build/sim-pat-newcodes |
| read_access | 5 ns | slow, 1.08 V, -40 and 85 C, extracted periphery | 6.66 ns at -40 C, 8.68 ns at 85 C (code 7) | no | access, slow, build/fin/access-slow |
| read_margin | sigma/mean 0.2 | 200 samples, every corner, die's code | typical 0.218, slow 1.128, fast 0.170, sf 0.155, fs 0.532 (codes 6, 7, 6, 8, 4) | no (typical, slow, fs) | read_margin, 200 samples each, clean-clone CI run |
| read_margin_mean | above 0 | 200 samples, every corner | typical 183.6, slow 31.3, fast 254.4, sf 240.6, fs 67.3 mV | yes | as read_margin |
| hold_low_node | 80 mV | 200 samples, every corner | typical 0.10, slow 227.6 (230.2 with CI's samples), fast 0.13, sf 26.0, fs 1.37 mV | no (slow) | hold, 200 samples each |
| retention_leakage | 500 pA a bit | fast, 85 C, VRET 0.85 V, VDD 1.32 V | 443.8 pA | yes | retention, fast, build/ret-fast |
| wake_up | 200 ns | slow | 156.4 ns | yes | wakeup, slow, build/fin/wakeup-slow |
| read_power | 250 uW | typical, 1.2 V, 27 C, alternating reads at 50 MHz | 197.2 uW | yes | read_power, typical, code 6, clean-clone CI run |
| wlgen_startup | 100 ns | every corner | typical 44.6, slow 62.3, fast 34.8, sf 55.7, fs 46.4 ns | yes | wlgen, clean-clone CI run |
| wlgen_droop | 20 mV | every corner | typical 10.5, slow 11.6, fast 9.1, sf 9.4, fs 10.4 mV | yes | wlgen, clean-clone CI run |
| logic_bench | 0 failures | RTL and mapped netlist | 0 | yes | logic_bench (Icarus), make check |
| logic_reset | 0 unknown outputs | after reset | 0 | yes | logic_reset (Icarus), make check |
| trim_window | at least 0 codes | 40 combinations: each corner at -40 and 85 C, 1.08 and 1.32 V, VRET 0.75 and 0.85 V | 0 to 2 at 1.32 V; at 1.08 V -1 to -5 at typical, slow, sf and fs, 0 and 1 at fast (16 of 40 below 0) | no | trim, clean-clone CI run |
| model_bitline | 15 % | every corner | typical 10.2, slow 13.5, fast 4.7, sf 2.3, fs 10.9 % (model against the read-path deck) | yes | model, clean-clone CI run and build/sim-model |
| flow_violations / flow_setup_slack / flow_hold_slack | 0 / at least 0 ns / at least 0 ns | slow and fast, 5 % derate | 0 / -0.240 ns (slow; fast 0.126) / 0.123 ns | yes / no / yes | flow, clean-clone CI run and build/sim-flow |
| read_margin_stretch (stretch) | sigma/mean 0.1667 | 200 samples, every corner | as read_margin | no (slow, fs) | as read_margin |
| retention_leakage_stretch (stretch) | 200 pA a bit | fast | 443.8 pA | no | as retention_leakage |

Rows of our own, all met at every corner run: the drawn StrongARM decides with 20 mV on its input in 0.394 ns at
slow (limit 0.4 ns) and the drawn slice returns a written bitline to ground in 0.340 ns at slow (limit 0.5 ns), both
extracted (`signoff run signoff/hakea_column.toml`, which also gives zero DRC errors and an LVS match on both
leaves); the sensed node carries 25.0 fF with the drawn leaves against a 27 fF budget (sensecap, typical); the
read path under mismatch reads 200 samples at slow with no wrong read and no flip, 17.6 mV worst differential at
SAE (readpath_mismatch, build/rpm-slow); a write at VRET flips the cell 0.37 to 0.40 ns into a 9.6 ns wordline pulse in 200
samples at sf (write_margin); 1000 writes into one column at fast leave the other cells' low nodes at 53 mV at most
(write_storm); the generator's step, the decoder's sequences and levels, and the clamps and READY during a wake-up
with undefined logic outputs; with two rows' boost inputs at mid-rail through a wake-up, at most 0.055 fC reaches
VRET and the rows stay within 0.83 mV of it before PORB (wake_boost, five corners).

The mode changes of the design review ran on the whole macro outside CI (`make modes`, design notes, Mode changes):
CLK stopped one cycle after SLEEP for 310 ns, then the words read back with no wrong bit (clock_stopped, typical);
SLEEP withdrawn as GATE rises and at later skews, READY back after 101 to 162 ns and no wrong bit (sleep_withdrawn,
typical and slow); alternating reads then writes from a VRET regulator that only sources, VRET at most 0.27 mV
above its setting and no wrong bit (vret_alternating, fast).

## Use

| Command | What it does |
|---|---|
| `make typ` | every macro and block bench once at the typical corner through `signoff sim`; the whole-macro pattern alone takes about 70 minutes on one thread, so this takes over an hour |
| `make check` | builds the logic netlist and the column layout, runs the scripts' tests and the kit-rule check, and `signoff run` on each configuration in `signoff/` (the test command of CI) |
| `make corners` | every bench at the five corners, without mismatch |
| `make mc SEEDS=200` | read margin and hold with mismatch at the five corners |
| `make layout` | draws the column periphery with gdstk, checks LU.b and the wide-metal spacing on it, and runs DRC, LVS and extraction (`signoff run signoff/hakea_column.toml`) |
| `make picture` | the PNG of the drawn column periphery in `doc/` (needs `$PYTHON_EXE` with KLayout) |
| `make model` | the read-path model (`python3 -m model`) at the five corners, with its block benches |
| `make trim` | the production trim on the model at 27 C, 1.2 V and VRET 0.8 V for each process; writes `benches/trim_code.inc` and `tables/trim.csv`, then runs the critical-path deck at the chosen codes at tt, ss and ff (CI runs it and fails if the committed codes differ) |
| `make plots` | the datasheet's PNGs in `doc/`, from the last signoff run and `tables/` |
| `make datasheet` | `doc/datasheet.rst` from the last signoff run (after `make check`); runs `make plots` first |
| `make retention_temperature` | outside CI: retention current at fast at -40, 27 and 85 C, about 30 minutes a run; writes `tables/retention_temperature.txt` |
| `make window` | outside CI: the read window of every code at the five corners on the critical-path deck; writes `tables/window.txt` |
| `make crossings` | outside CI: the block benches at the crossings of the specification's ranges (`signoff/extra/`) |
| `make tables` | device tables in `tables/` |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Open items are listed in `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, provided by the machine; it runs the benches, DRC, LVS and extraction, and judges each row |
| ngspice 45 with the kit's OSDI models | every bench |
| Yosys with read_slang | maps `hakea_ctrl` to the kit's standard cells |
| Icarus Verilog | logic testbenches, on the RTL and on the mapped netlist with the kit's cell models |
| Magic, netgen and KLayout | extraction, LVS and DRC inside signoff |
| Python 3 with NumPy, gdstk 1.0.3 and matplotlib 3.11.2 | the read-path model and trim, layout drawing, netlist and deck generators, device tables, the read-window map, read-margin post-processing, the datasheet and its plots |
| OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2) | places, builds the clock tree and routes `hakea_ctrl` (`scripts/flow.sh`), and times it at the slow and fast Liberty corners |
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

# hakea-retain

hakea-retain is a 256-bit semi-static SRAM hard macro for IHP SG13G2. It keeps a duty-cycled radio's packet and
channel state at a retention supply (VRET) while the rest of the chip sleeps, and its main figure is retention leakage
per bit.

The array holds 16 rows of 16 dual-threshold 4T cells: two thick-oxide PMOS pull-ups and two LV NMOS access devices,
with no pull-downs. Bitlines are grounded while the array is idle, so the access device's leakage holds the low node
against the far smaller leakage of the pull-up. A read lifts the selected row's cell supply from VRET to VDD and drives
the word's wordline to an underdriven, trimmed level (VWL), so the read cannot flip the cell. A write stays at the
retention level with the wordline at the full periphery supply. A selective decoder raises only the accessed word's
wordline. In retention the periphery is gated off by a header and every bitline and wordline is clamped to ground.
The supply block's thick-oxide gates stay powered from VDD, and TRIM and the clamp line reach the periphery only
through thick-oxide gates. CLK, ADDR, DIN, CEN, WEN and SLEEP still meet thin-oxide inputs of the unpowered logic,
which draw gate current while an input is held high (Pins in retention).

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

Every figure lives in one place. `doc/datasheet.rst` holds each row at every corner from the last signoff run (the
clean-clone CI run, `build/signoff/hakea`), `signoff/pending` holds every open row with its best figure and attempts,
and the design notes hold the figures of runs outside CI (mode changes, crossings of the ranges, attempts). The table
below gives only where each row stands. The specification's limits are in `signoff/hakea.limits.toml`. "Schematic"
means the blocks' schematics with junction areas and estimated wire loads; the column slice and the sense amplifier
are their extracted layouts (capacitance only) wherever the macro is simulated. The die's code per process is the one
that `make trim` picks on the model at 27 C, 1.2 V and VRET 0.8 V (`benches/trim_code.inc`, `tables/trim.csv`).

| Row | Limit | Where the specification sets it | Met |
|---|---|---|---|
| function_typical | 0 bit errors | typical | yes, reads in address order; the walked pattern outside CI (pending, pattern_walk) |
| function_corners | 0 bit errors | every corner | yes, reads in address order; as function_typical |
| read_access | 5 ns | slow, 1.08 V, -40 and 85 C, extracted periphery | no |
| read_margin | sigma/mean 0.2 | 200 samples, every corner, die's code | no (slow, fs) |
| read_margin_mean | above 0 | 200 samples, every corner | yes |
| hold_low_node | 80 mV | 200 samples, every corner | no (slow) |
| retention_leakage | 500 pA a bit, pins counted | fast, 85 C, VRET 0.85 V, VDD 1.32 V | yes |
| wake_up | 200 ns | slow | yes |
| read_power | 250 uW | typical, 1.2 V, 27 C, alternating reads at 50 MHz | yes |
| wlgen_startup | 100 ns | every corner, at the die's code | yes |
| wlgen_droop | 20 mV | every corner | yes |
| logic_bench | 0 failures | RTL and mapped netlist | yes |
| logic_reset | 0 unknown outputs | after reset | yes |
| trim_window | at least 0 codes | 40 combinations of corner, temperature, VDD and VRET | no |
| model_bitline | 15 % | every corner | yes |
| flow_violations / flow_setup_slack / flow_hold_slack | 0 / at least 0 ns / at least 0 ns | slow and fast, 5 % derate | yes / no / yes |
| read_margin_stretch (stretch) | sigma/mean 0.1667 | 200 samples, every corner | no (slow, fs) |
| retention_leakage_stretch (stretch) | 200 pA a bit | fast | no |

Rows of our own are in the datasheet too: the sensed node's capacitance, the read path under mismatch at the five
corners, the StrongARM's input offset with every device's mismatch, the write margin and write storm, the generator's
step, the decoder's sequences and levels, the clamps, READY and the rows during a wake-up and a power-down, and the
boost inputs at mid-rail through a wake-up.
`signoff run signoff/hakea_column.toml` judges the drawn StrongARM's decision time and the drawn slice's bitline
return, extracted, with zero DRC errors and an LVS match on both leaves.

The mode changes of the design review (CLK stopped, SLEEP withdrawn at every stage of a power-down, alternating reads
and writes on a VRET regulator that only sources) run on the whole macro outside CI (`make modes`). Their figures are
in the design notes under Mode changes and Review of the built macro.

## Use

Every target below first runs `scripts/setup.sh`, which installs what a fresh machine lacks: GNU time from Debian,
and numpy, gdstk 1.0.3 and matplotlib 3.11.2 from the Python registry (with `sudo` where the user is not root). On a
machine without make, run `scripts/setup.sh` once by hand. `make check` is the test command of CI (`.ci/run`).

| Command | What it does |
|---|---|
| `make typ` | the checkerboard and its inverse written and read back on the whole macro at typical, every read flipping every output bit and the first eight words of each pass read twice (pattern_walk through `signoff sim`, in `build/typ`); about 95 minutes on one ngspice thread |
| `make function` | outside CI: the same at the five corners side by side; the fast corner had not finished after two hours beside other runs |
| `make function_mismatch` | outside CI: the address-order pattern on the whole macro with every device's mismatch drawn, three dies at typical and three at fast, 70 to 100 minutes a run |
| `make check` | builds the logic netlist and the column layout, runs the scripts' tests and the kit-rule check, and `signoff run` on each configuration in `signoff/` (the test command of CI) |
| `make corners` | every bench at the five corners, without mismatch |
| `make mc SEEDS=200` | read margin and hold with mismatch at the five corners |
| `make layout` | draws the column periphery with gdstk, checks LU.b and the wide-metal spacing on it, and runs DRC, LVS and extraction (`signoff run signoff/hakea_column.toml`) |
| `make picture` | the PNG of the drawn column periphery in `doc/` (needs `$PYTHON_EXE` with KLayout) |
| `make model` | the read-path model (`python3 -m model`) at the five corners, with its block benches |
| `make trim` | the production trim on the model at 27 C, 1.2 V and VRET 0.8 V for each process; writes `benches/trim_code.inc` and `tables/trim.csv` where they change (`make trim_codes`), then runs the critical-path deck at the chosen codes at tt, ss and ff |
| `make trim_codes` | the trim without the critical-path runs; CI runs it beside `make check` and fails if the committed codes differ |
| `make plots` | the datasheet's PNGs in `doc/`, from the last signoff run and `tables/` |
| `make datasheet` | `doc/datasheet.rst` from the last signoff run (after `make check`); runs `make plots` first |
| `make retention_temperature` | outside CI: retention current at fast at -40, 27 and 85 C, about 30 minutes a run; writes `tables/retention_temperature.txt` |
| `make window` | outside CI: the read window of every code at the five corners on the critical-path deck; writes `tables/window.txt` |
| `make crossings` | outside CI: the block benches at the crossings of the specification's ranges (`signoff/extra/`), and the supply bench at every corner and crossing of VDD and VRET |
| `make modes` | outside CI: the mode changes on the whole macro (CLK stopped, SLEEP withdrawn at every stage of a power-down, alternating reads and writes on VRET), 20 to 35 minutes a run |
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

TRIM may change only while SLEEP is high, from the second rising edge of CLK after READY has fallen, and only if READY
has stayed low since it fell. That edge is the one at which the periphery is gated. A read requested at the edge where
READY falls is still accepted and runs in the next cycle on the generator, which is disabled only at the edge after
it. TRIM must be valid and static again before SLEEP falls, and at the first power-up before VDD is good. The generator
settles to a new code only within its 100 ns start-up at the die's code, and at slow the top codes take longer, so a
code that changes during wake-up would leave the first reads at the wrong wordline level.

## Pins in retention

Every input must be static in retention. The retention row counts the current that each input delivers (datasheet,
retention_leakage), with every input held at VDD and TRIM at code 15, which is the worst case. Held there, the pins add
42.0 pA a bit, and held low they add almost nothing (retention, fast corner, 85 C, VDD 1.32 V, VRET 0.85 V,
build/ret-fast and build/ret-fast-low, one run each).

| Pin | Level in retention | Current held at VDD | Current held at ground |
|---|---|---|---|
| SLEEP | high | 0.10 nA | |
| TRIM[3:0] | the die's code, static | under 1 pA (code 15) | 0 |
| CLK | stopped, high or low | 7.15 nA | 0 |
| ADDR[4:0], DIN[7:0] | static | 0.21 nA each | 0 |
| CEN, WEN | static | 0.80 nA together | 0.02 nA |

A CLK stopped low saves 7.15 nA (27.9 pA a bit) against one stopped high.

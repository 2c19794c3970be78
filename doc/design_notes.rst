Design notes
============

Figures name the bench, corner and run folder that gave them. The datasheet holds every row at every corner from the
last signoff run (Rows of the specification, Rows of the design), and the open items (``signoff/pending``) hold the
best figure and the attempts of every row that is still open.

The design
----------

Cell and array
~~~~~~~~~~~~~~

The array is 16 rows of 16 cells, 32 words of 8 bits. The even word of a row takes the even columns and the odd word
the odd ones, so every word has its own wordline and bit b of either word lies in column pair 2b and 2b + 1. Every row
has its own cell supply, VCELL. ``cells/gen_array.py`` writes the array with estimated wire loads.

Each half of the cell is a thick-oxide PMOS pull-up from the row's VCELL, with its n-well on VDD, and an LV NMOS
access device to the bitline. There is no pull-down. Idle bitlines sit at ground, held by the predischarge while the
periphery is up and by the clamps in retention, so the access device's off current holds the low node at ground
against the far smaller off current of the pull-up above it. A row sits at VRET except while it is read. A read
lifts the row's VCELL to VDD and raises the word's wordline to the underdrive level VWL, and the access device on the
high node charges its bitline from ground. A write leaves the row at VRET, drives the wordline to VDDP and lifts the
bitline on the side to be written high to VDDP.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W/L (um)
     - Set by
   * - pull-up
     - sg13_hv_pmos, n-well on VDD
     - 1/0.8
     - hold ratio at sf and 85 C, on current for the boosted read
   * - access device
     - sg13_lv_nmos
     - 0.3/0.13
     - retention leakage at ff and 85 C, read current at ss
   * - wire loads
     - cparasitic
     - 8 fF a bitline, 10 fF a wordline, 10 fF a VCELL
     - estimated runs across the array

The pull-up keeps the on current of the first 0.5/0.45 um device (6.5 against 6.6 uA at 1.2 V) and leaks about a third
as much, and the worst low node at sf is 26 mV in 200 samples (hold, sf). At the slow corner the kit's fixed 1e-15 S
across every device lifts the low node above its 80 mV limit, and no pull-up or stack that was tried closes it without
a cost at sf or fs (Failures and fixes, Retention, hold and write). The access devices carry most of the retention
current (Failures and fixes, Retention budget).

Supply block
~~~~~~~~~~~~

The supply block sits on VDD, which stays up in retention, and is built of thick-oxide devices but for a few lv
devices in the row switches. While the macro is awake the header joins VDDP to VDD, the VDDP detector holds PORB high,
the bleeder sinks the charge that boosted rows return into VRET, and each row switch holds its row at VRET until the
decoder's boost input lifts it to VDD.

A power-down ends with GATE and SLEEP high together, which sets the RET latch (ret = gate & sleep | ret & (sleep |
porb)). RET cuts every row's boost path, and once a replica of the row block has fallen the header turns off and the
discharge stack turns on, VDDP falls through the detector's falling trip, and PORB resets the logic. RET then holds until SLEEP and PORB are both low, so a power-down once started always ends
with the logic in reset, even where SLEEP falls first. When SLEEP falls in retention RET clears, the header ramps
VDDP, and PORB rises once VDDP has passed the detector's rising trip and the PORB delay has run. While RET is high or
PORB is low, the always-on gates hold the clamps on (clampv = ret | !porb | clamp), cut every row switch's boost path
(block = ret | !porb) and hold READY low (ready = ready_core & porb & !ret), whatever the logic's outputs do while VDDP
ramps.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (W/L in um, thick oxide unless named lv)
     - Set by
   * - header
     - PMOS 640/0.45 as 80 fingers of 8 um; gate driver NMOS 1.5/0.45 on RET and 0.6/0.45 on the replica in
       parallel, PMOS 8/0.45 on RET and 16/0.45 on the replica in series
     - drop at the periphery's current, off current in retention; the header turns off only after the rows
   * - block replica
     - a row's blockb inverter (PMOS 2/0.45, NMOS 0.3/0.45) with a cap_cmim of 9 x 9 um
     - falls after every row's blockb, whose cap is 7 x 7 um
   * - VDDP decoupling
     - four cap_cmim of 41 x 41 um, 10 pF
     - charge of a clock edge of the logic
   * - VDDP discharge
     - two NMOS 8/0.45 in series, gates on RET and on the header gate
     - fall of PORB after RET; off through the power-up
   * - VDDP detector
     - Schmitt trigger of PMOS 2/0.45, 1/0.45 and 0.3/2 and NMOS 0.5/0.45, 0.5/0.45 and 1/0.45
     - rising and falling trips
   * - PORB delay
     - PMOS 0.3/0.7 into a cap_cmim of 3 x 3 um
     - PORB after VDDP is good
   * - RET latch
     - NAND gates of NMOS 0.6/0.45 and PMOS 0.3/0.45 to 1/0.45
     - hold in the set stack, so a floating GATE draws no current once RET is held
   * - row block, READY gate
     - NAND2 of 1/0.45; NAND3 of NMOS 0.6/0.45 and PMOS 0.3/0.45 with an inverter of 0.6 and 1.5
     - 16 row inverters; READY at VDD level into 10 fF
   * - clamp driver
     - NOR3 of PMOS 8/0.45 and NMOS 3/0.45, inverter of PMOS 40/0.45 and NMOS 24/0.45 in four fingers each
     - about 2.1 pF on clampv at 1.08 V and -40 C
   * - VRET bleeder
     - NMOS 0.3/3, gate on VDDP
     - charge that boosted rows return
   * - row switch, one a row
     - VDD switch PMOS 12/0.45 on pdd; VRET switch lv PMOS 1/0.13 on pret, n-well on VDD; lv NMOS 1/0.13 and
       3/0.13 on boost and lv PMOS 3/0.13 on request, each in series with thick-oxide devices held on by block or
       blockb while awake;
       blockb inverter of PMOS 2/0.45 and NMOS 0.3/0.45 with a cap_cmim of 7 x 7 um
     - boost edge at ss and -40 C, break-before-make

With its 0.3/0.7 um pull-up the PORB delay is 4.8 to 18 ns over the corners (first cut). The discharge stack brings
PORB down 80 / 173 / 50 / 115 / 109 ns after RET at typical / slow / fast / sf / fs (supply, five corners,
build/final-supply-\*). No row rises more than 0.26 mV above VRET during a power-down at the five
corners, nor more than 0.46 mV at the crossings of the supply ranges (power_down_rows_held; Failures and fixes, Review
of the built macro). It is on only in
retention, so it costs nothing while the periphery is powered. The clamp driver raises clampv in 12.4 ns and
releases it in 12.3 ns at slow (supply, slow). With lv devices on its rising edges the row switch takes BOOST to
VDD - 80 mV in 1.60 ns at slow (one switch with 16 cells), and a boost returns 18.2 / 23.7 / 43.5 / 19.8 fC into VRET
at slow / fs / fast / sf (standalone switch runs). The bleeder carries 3.14 uA at ff, 85 C and 1.32 V (supply, fast,
build/modes/supply-fast). The detector's falling trip is low at cold (Failures and fixes, Supply block), and the row
boost is part of the read_access miss (Failures and fixes, Read path, Row boost slow).

Underdrive generator
~~~~~~~~~~~~~~~~~~~~

The generator runs on VDDP while GEN_EN is high and drives VWL, the level of every read wordline. A string of rppd
resistors carries about 10 uA and sets sixteen taps at fixed fractions of VDDP, one unit of 3.2 kohm (32 mV at 1.2 V)
a code. A tree of transmission gates takes the tap that TRIM[3:0] names to the gate of an LV PMOS source follower
whose n-well is on VWL, so VWL sits one VSG above the tap and code 0 lands near the follower's own VSG. The follower's
4.5 uA bias mirrors a 3 uA reference. A start-up charger adds about 40 uA while the follower carries less than a third
of its bias, and a 2.5 pF MIM capacitor holds VWL while a wordline charges from it. With GEN_EN low the string's foot,
the reference and the charger are cut and VWL is pulled to ground. TRIM stays at its code through retention, so each
bit meets a thick-oxide inverter on VDDP first, whose NMOS holds the thin-oxide gates after it at ground while VDDP is
off.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (W/L in um)
   * - tap string
     - rppd 0.5 wide: 136.9 at the top, fifteen units of 5.95, 2.65 at the bottom; foot switch lv NMOS 2/0.13
   * - TRIM inputs
     - thick-oxide inverter on VDDP (NMOS 0.5/0.45, PMOS 1/0.45), then lv inverter (0.3/0.13, 0.6/0.13), per bit
   * - tap select
     - four levels of transmission gates, lv NMOS and PMOS 1/0.13
   * - reference and bias
     - diode lv PMOS 4/1 over rppd 0.5/453 (3 uA); bias lv PMOS 6/1 (4.5 uA)
   * - follower
     - lv PMOS 64/0.25 as eight fingers of 8 um
   * - start-up charger
     - NMOS mirror 3/1 and 1/1, threshold PMOS 0.7/1, charger PMOS 1/0.5
   * - output
     - cap_cmim of 41 x 41 um (2.5 pF), pull-down lv NMOS 1/0.13

The follower at 64 um and 4.5 uA leaves a floor of 416 mV at fs and -40 C, and it is drawn as fingers of 8 um because
a single wide device is modelled with a far higher threshold (Failures and fixes, Read window). The start-up holds its
100 ns at the die's codes, and at slow the top codes (14 and 15) fail it. The generator's start-up, droop and step are
rows, and their figures are in the datasheet.

Decoder, wordline drivers and sense timer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decoder runs on VDDP from the registered address and the rd and wr requests of the sequencer. The request gates
take clampv as a third input, so no enable rises while the clamps are on. clampv sits at VDD through retention, so it
enters through a thick-oxide inverter on VDDP (NMOS 0.3/0.45, PMOS 1/0.45), which holds the thin-oxide gates after it
at ground while VDDP is off. Predecode is one NOR from the registers,
and each row's select and each word's parity settle before the delayed clock clkd, which rises once the registered
address has settled (0.4 ns budget). From clkd, a read sends the boost to the addressed row's switch at once and
raises the read wordline enable four delay stages later, so that VCELL is up first. A write raises the write wordline
one stage after clkd and the write enable three stages after that. The addressed column's predischarge is released
and its select raised from clkd until five stages after clkd falls. Every wordline enable is also gated by the
buffered CLK, so at the falling edge every wordline falls first, then the boost, then the columns and SAE.

Each word's driver takes the read level from VWL through an LV PMOS and, beside it, an LV NMOS that carries the first
part of the rise at the low codes, where the PMOS, in a well on VDDP, has little overdrive. The NMOS's gate is raised
to VDDP through a thick-oxide PMOS on clampv and released by clampv too, so the clamp only has to beat the PMOS. A
write pulls the wordline to VDDP through a PMOS of its own. A thick-oxide clamp on clampv holds every wordline at
ground while the clamps are on.

The sense timer is a replica of the cell's read current. Eight access devices, drawn as in the cell with their gates
on VWL, discharge a MIM capacitor from VDDP once the read wordline enable rises, and SAE fires when the node has fallen
below the trip of a detector with a weak PMOS. That trip sits near the NMOS threshold, so the node falls further, and
the cells develop more swing, where the threshold is low and VDD high, which is where the StrongARM's offset is
largest. The timer's precharge follows the column phase, so SAE falls with the columns, after the boost.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (W/L in um)
   * - delay stage
     - two lv inverters of 0.3 and 0.6 at L 0.3 (to clkd), 0.25 (write and column taps) or 0.4 (read wordline, four
       stages)
   * - predecode
     - NOR2 of NMOS 1 and PMOS 4
   * - word enables
     - NAND2 of NMOS 2 and PMOS 1.5 (read), 1 and 1 (write)
   * - read pull-up
     - lv PMOS 6/0.13 and lv NMOS 8/0.13 from VWL; the NMOS's gate from a thick-oxide PMOS 12/0.4 on clampv in series
       with an lv PMOS 1.2/0.13, released by lv NMOS 0.3/0.13 and thick-oxide NMOS 0.3/0.45 on clampv
   * - write pull-up
     - lv PMOS 1.5/0.13 from VDDP
   * - pull-down
     - two lv NMOS 1/0.13 in series
   * - clamp
     - thick-oxide NMOS 32/0.45 on clampv, four fingers
   * - sense timer
     - eight lv NMOS 0.3/0.13 on VWL, enable lv NMOS 2/0.13, precharge lv PMOS 1/0.13, cap_cmim of 5.6 x 5.6 um,
       detector lv NMOS 0.6/0.13 and lv PMOS 0.3/0.3
   * - SAE driver
     - lv inverter of NMOS 1.5 and PMOS 3 into eight sense amplifiers (5.68 fF each at slow, schematic) and the wire

With the 8 um NMOS the read wordline rises in 0.18 ns at typical and 0.49 ns at slow (code 3). The clamp at VGS
1.08 V and sf holds a wordline at 73 mV against a write pull-up that is wrongly on and at 103 mV against the read PMOS
at the top code, under 0.1 and 0.2 V. With the read wordline four stages behind the boost, VCELL is 137 mV below VDD
at -40 C and 52 mV at 85 C when the wordline crosses half of VWL (critpath, slow, code 7), and 48 mV at fs. The timer
sets 61.3, 62.0, 63.1, 64.3 and 64.5 mV at SAE at typical, slow, fast, sf and fs, SAE 2.89, 3.61, 1.97, 4.91 and
3.37 ns after the read wordline enable (readpath_mismatch, nominal, build/rpm-D56). With a plain inverter and a
6 um cap the swing was 56.6, 61.2, 53.8, 58.9 and 62.8 mV, so the detector adds 17 % at fast for 0.06 ns at slow.
With the precharge on the column phase, SAE falls 0.61 to 0.98 ns after the boost at the five corners (decoder,
build/blk-D56).

Column slice
~~~~~~~~~~~~

Each of the eight slices serves two columns, bit b of the even and of the odd word, and joins the addressed one to
the sensed nodes sbl and sblb of its sense amplifier. Between accesses pdis holds every bitline at ground. An access
releases the addressed column's predischarge and raises its select for the column phase. In a read the cell's current
charges the bitline and the sensed node through the mux's NMOS. In a write WE turns on the drivers: a PMOS lifts the
side to be written high to VDDP through the transmission gate and an NMOS holds the other side at ground. The sensed
nodes are grounded while both columns are deselected, and in retention clampv holds every bitline at ground through
thick-oxide clamps.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (W/L in um)
   * - predischarge
     - lv NMOS 0.3/0.13 on each bitline, gate pdis
   * - retention clamps
     - thick-oxide NMOS 0.3/0.45 on each bitline, gate clampv
   * - 2:1 mux
     - transmission gates of lv NMOS and PMOS 0.4/0.13, select inverters of 0.3 and 0.6
   * - sensed-node reset
     - lv NMOS 0.3/0.13 on sbl and sblb, from a NOR of csel0 and csel1
   * - write driver
     - lv PMOS 1/0.13 to VDDP and lv NMOS 0.5/0.13 to ground on each sensed node, from NAND2 gates of 0.6

The slice and the sense amplifier are drawn at a column pitch of 3.2 um, estimated from the 4T cell, and the macro
benches simulate both as extracted layouts (Failures and fixes, Column layout). The sensed node carries 25.32 fF with
the drawn leaves against the read budget's 27 fF (sensecap, typical, build/fin-loads).

Sense amplifier
~~~~~~~~~~~~~~~

Each bit has a PMOS-input StrongARM on VDDP, with the sensed nodes, near ground during a read, on the gates of its
pair. While SAE is low the tail is off and the reset devices hold outa, outb, mida and midb at ground, and a NAND latch
behind two equal inverters keeps the last result on DOUT. SAE turns the tail on, the pair steers its current into mida
and midb and the cross-coupled latch regenerates. outb wins when sbl is above sblb, and DOUT goes to 1.

The inputs sit near ground, so the pair runs at a VSG near VDD, where its gm/ID is about 2, and it divides the offset
of the latch devices by little. Its gate is part of the sensed node (about 1.2 fF per um of width while SAE is low),
so the pair cannot grow much. Two NMOS gate capacitors hold mida and midb down once they pass the NMOS threshold,
which keeps the pair integrating longer before the latch takes over. The threshold is lowest at ff and 85 C, where
the offset is largest, and highest at ss and -40 C, where the decision time is tightest. The inverters in front of
the output latch give outa and outb the same load whatever the last result was.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (W/L in um, all lv)
   * - enable inverter
     - NMOS 1/0.13, PMOS 2/0.13
   * - tail
     - PMOS 6/0.13
   * - input pair
     - PMOS 3/0.2 a side as two 1.5 um fingers, placed A B B A
   * - middle-node capacitors
     - NMOS 1/1 on mida and midb, source and drain at ground
   * - latch
     - PMOS 1.5/0.13, NMOS 0.6/0.13
   * - reset
     - NMOS 0.3/0.13 on outa, outb, mida and midb
   * - output buffers
     - inverters of NMOS 0.3/0.13 and PMOS 0.6/0.13 on outa and outb
   * - output latch
     - two NAND gates: input PMOS 0.8/0.13, feedback PMOS 0.4/0.13, series NMOS 0.6/0.13
   * - output driver
     - PMOS 1.6/0.13, NMOS 0.8/0.13, into 10 fF

The input offset with every device's mismatch is the row sense_offset (datasheet), the drawn sense amplifier's
decision time and SAE to DOUT are given with the leaves' own rows (Failures and fixes, Column layout), and the design
of the offset is under Failures and fixes, Sense offset under mismatch.

Sequencer
~~~~~~~~~

``hakea_ctrl`` holds the input registers, the access request and the power sequencer. It runs on VDDP, is mapped to
the kit's standard cells, and is simulated as transistors in every whole-macro deck. PORB clears a two-stage reset
synchronizer, and SLEEP enters a two-stage synchronizer of its own. A request is registered only while READY is high
(ready_core): rd or wr follow CEN and WEN, and the address and data are loaded with them. The outputs are registered
from the next state.

.. list-table::
   :header-rows: 1

   * - State
     - gen_en, clamp, gate, ready_core
     - Next state
   * - WAKE (after reset)
     - 1, 1, 0, 0
     - ACTIVE after WAKE_CYCLES (3)
   * - ACTIVE
     - 1, 0, 0, 1
     - DRAIN once SLEEP is synchronized high
   * - DRAIN
     - 1, 0, 0, 0
     - PARK if SLEEP is still high, else ACTIVE
   * - PARK
     - 0, 1, 0, 0
     - GATED if SLEEP is still high, else REARM
   * - GATED
     - 0, 1, 1, 0
     - REARM once SLEEP is synchronized low; PORB resets the logic once RET has set
   * - REARM
     - 1, 1, 0, 0
     - ACTIVE after REARM_CYCLES (5)

A SLEEP that rises before edge 13 passes the synchronizer at edge 14, READY falls at edge 15, the generator is
disabled at edge 16 and GATE rises at edge 17. After PORB rises the reset synchronizer releases at the second edge and
WAKE counts three cycles. REARM counts five, because it re-enables the generator without a reset and the generator
needs 100 ns to settle. CLK must run for 8 cycles after each edge of SLEEP. The wake-up time and the
logic rows are in the datasheet, Rows of the specification.

Read-path model and production trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model (``python3 -m model``, ``model/``) predicts the read at one corner from block benches that it runs itself
under the signoff header and netlist, so that every parameter comes from the same corner as the figure that it is
judged against. ``make model`` runs it at the five corners, and CI runs it as the command bench ``model`` for the row
model_bitline.

.. list-table::
   :header-rows: 1

   * - Part
     - Block bench (deck in the run folder)
     - What the model takes from it
   * - Generator
     - ``levels``: sixteen generators at their operating point
     - the wordline level of each code
   * - Sense timer
     - ``timers``: sixteen replica timers on those levels
     - delay from the read wordline enable to SAE at each code
   * - Decoder
     - ``decoder``: the whole decoder with the wordline rail held at one code
     - clock to wordline and clock to SAE
   * - Access device
     - ``access``: a half cell with its storage node held, over wordline, node and bitline
     - the read current table
   * - Pull-up
     - ``pull_up``: a half cell over gate and node voltage
     - the refill of the storage nodes
   * - Boosted row
     - ``boost``: the row switch lifting a row loaded as in the read-path deck, wordline low
     - the cell supply and both storage nodes against time, and the low node's capacitance from a 0.2 uA
       probe held for as long as the read develops
   * - Column
     - ``sensecap``: the project's bench
     - the sensed node's capacitance, and the kick that the column select leaves on both sensed nodes
   * - Mismatch
     - ``mismatch``: 24 draws each of the half cell's read current and of the butterfly at every code's level
       (the corner's header with the kit's mismatch sections)
     - sigma of the access device's threshold, and the read noise margin's mean and sigma at each code
   * - Sense offset
     - ``offset1`` to ``offset24``: the project's sense_offset bench on the drawn sense amplifier, one seed each
     - mean and sigma of the StrongARM's input offset
   * - Retention
     - ``hold``: a half cell in retention with its low node swept
     - the leakage into the low node from the pull-up side and out through the access device
   * - Comparison
     - ``readpath``: the project's read-path deck at the die's code
     - the transistors' differential at SAE, and SAE to output

The equations are in ``model/equations.py``. The two storage nodes follow the boosted row's trajectories less the
charge that the read takes out of them, the pull-ups give back the difference that the lower node voltage makes, and
each bitline integrates its access device's current from where the column select left it. The access device's
threshold shift acts as a shift of its wordline. The hold node is where the pull-up side's leakage meets the access
device's, each written with the kit's 1e-15 S term beside its channel current. For every code the model gives the
access time, the chance that an access device reads wrong (its differential at SAE under the StrongARM's offset, with
the mean offset counted against the read), the chance that a cell flips (read noise margin below zero), and the yield
of a 256-bit die that reads every bit through both access devices and flips none.

``make trim`` runs the model at 27 C, 1.2 V and VRET 0.8 V for each process (the corners of
``signoff/extra/trim.toml``), picks the code midway between the lowest code that reads within 5 ns with a 256-bit die
yield of 99 % and the highest code that leaves every cell intact (a flip no likelier than a read margin 5 sigma under
its mean, the specification's margin), and writes ``benches/trim_code.inc`` and ``tables/trim.csv``. Where the two
edges cross, the lowest code that reads is taken, since the macro must read. It then runs the critical-path deck at
the chosen codes at trim_tt, trim_ss and trim_ff. The die's codes are typical 6, slow 7, fast 6, sf 8 and fs 4, and
every deck that needs a code takes its corner's from ``benches/trim_code.inc``. The model's error at each corner is
the row model_bitline in the datasheet, and the trim's edges and confirmation runs are under Failures and fixes, Model
and production trim.

Flow
~~~~

``scripts/flow.sh`` places and routes ``hakea_ctrl`` in the kit's stock OpenROAD flow (platform ihp-sg13g2) and
then times the routed block at the slow and the fast Liberty corner, one corner loaded at a time, with the flow's
extracted parasitics and a 5 % derate. The flow starts from the mapped netlist of ``make rtl``, after the script
has checked that it holds the same cells as the netlist that the transistor benches simulate, so the routed
logic is the simulated logic plus the flow's clock tree, buffers and resizing. It works in the signoff run folder,
or in ``build/flow`` when run by hand.

The constraints are in ``flow/constraint.sdc``. CLK runs at 50 MHz, and every port budget counts from the CLK
pin, because the decoder and the chip see CLK there and not through the block's tree.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
     - Reason
   * - cen, wen, addr, din
     - arrive at most 18 ns after CLK, held 0 ns
     - registered on the next rising edge
   * - addr_q, rd, wr
     - settled 0.4 ns after CLK
     - the decoder's delayed clock samples them
   * - din_q
     - settled 1.0 ns after CLK
     - the write drivers take it with WE, 1.7 ns after CLK at slow (decoder bench)
   * - gen_en, clamp, gate, ready_core
     - settled 10 ns after CLK
     - the supply block and the generator respond within the clock's high phase
   * - sleep, porb
     - 2 ns to the first synchronizer stage, no hold check
     - asynchronous, each enters a two-stage synchronizer

Settings that mattered:

- ``CORNERS = slow fast`` with ``HOLD_SLACK_MARGIN`` and ``SETUP_SLACK_MARGIN`` of 50 ps, so that the repair
  sees both corners.
- ``SKIP_CTS_REPAIR_TIMING`` with ``flow/post_cts.tcl``, which reads the constraints again with the clock
  propagated before the repair, so that the output budgets include the tree.
- Clusters of at most 8 sinks (Liberty's fanout limit), a buffer distance of 100 um, Metal1 to Metal5 tracks on
  the cells' 0.48 by 0.42 um grid and a global-routing layer adjustment of 0.3.
- Fill without decap cells, and a fixed router seed.

Whole-macro benches, the supply model and simulation time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole-macro decks are hand-written testbenches on a shared include (``benches/macro.inc``) that models the chip's
supply. VDD comes through 0.2 ohm with 200 pF of decoupling beside the macro, and VRET from a regulator that only
sources, with 100 pF at its output. The trim pins are driven at the corner's code from ``benches/trim_code.inc``
through 1 kohm, and DOUT and READY each carry 10 fF. Every other pin is driven through 200 ohm of its own from a
grounded source with 0.1 ns edges, and pins that carry the same waveform share the source. The logic is the mapped
netlist as transistors, and the column slice and sense amplifier are their extracted layouts. Every deck runs with
gear, KLU and trtol 2 and caps the step at 200 ps. The pattern and pattern_walk cap it at 100 ps at the fast and slow
corners, vret_alternating at the fast corner, and sleep_withdrawn at every skew. Reads are checked in the control
section, where every sample starts at -1 and a run with an unmeasured sample withholds its figures.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it runs
   * - pattern
     - power-up, then the checkerboard and its inverse written and read back over the 32 words in address order,
       2.8 us, DOUT checked 0.9 of a period after each read (the function rows in CI); the same deck as
       pattern_die with every device's mismatch drawn, three dies at typical and three at fast (outside CI,
       ``make function_mismatch``)
   * - pattern_walk
     - power-up, then two passes of the checkerboard and its inverse over the 32 words, 3.1 us. Each pass writes
       every word, reads them back and reads the first eight again. Words go in the order 0 1 3 2 4 5 7 6 (1 0 2 3 5
       4 in the inverse pass), so every read flips every output bit, and DOUT is checked at the read's edge and 0.9
       of a period after it (outside CI, ``make typ`` and ``make function``)
   * - access
     - clock to valid output on reads that flip every bit
   * - wakeup
     - release of SLEEP to the first read that is correct and changed every output bit, reads requested every
       cycle; the time is taken from that read's own crossings
   * - read_power
     - supply power for alternating reads at 50 MHz
   * - retention
     - VDD and VRET current with the periphery gated, after every word is written, with every pin held still
       (at VDD and TRIM at code 15 unless pins=0); the pins' own current is counted in i_per_bit_pa
   * - clock_stopped, sleep_withdrawn, vret_alternating
     - the mode changes of the design review, outside CI (``make modes``, Failures and fixes, Mode changes)

A step limit of 200 ps carries the power-up and trtol 2 the sense enable at typical, sf and fs; the pattern needed
100 ps at the fast corner for a sense enable and at the slow corner for the power-up. The pattern is the longest run
of CI. The cost of each lever is in the table under Failures and fixes, Simulation time and transient stops, and the
time of a whole CI run under Clean-clone CI with the model, the trim and the flow.

Failures and fixes
------------------

Each note gives the failure, its cause, the fix and the run, in the order in which the failures were met. Where a later
change replaced a fix, the note says what it became.

Cell and array
~~~~~~~~~~~~~~

- **Low node above 80 mV at sf with a 0.5/0.45 pull-up.** The hold bench (sf, 200 samples) found 2 low nodes above
  the limit, 108 mV worst, because the pull-up's off current at sf and 85 C came within a factor of a few of the access
  device's. The pull-up is now 1.0/0.8, and its figures at sf are under The design, Cell and array.
- **Low node above 80 mV at the slow corner.** At -40 C the access device's off current at 50 mV is about 0.3 fA, less
  than the fixed 1e-15 S drain-source conductance that the kit's PSP103 build adds to every device (its ``GMIN``
  define, untouched by ``.option gmin``). The pull-up's share of it, about 0.7 fA from VCELL, lifts the low node to 106
  to 216 mV (hold, slow, 5 samples). A wider or longer access device would break the retention-leakage row at ff. Not
  fixed; the row stays open with this analysis, and the attempts are under Retention, hold and write.
- **Butterfly collapsed at code 8.** At 0.69 V on the wordline the 0.3/0.13 access device outdrives the pull-up about
  ten times with grounded bitlines, so the read noise margin was about zero at every corner (read_margin, typical, 200
  samples, mean -14 mV). The typical code became 3 (0.53 V), which gave 80 mV at SAE in 2 ns (readpath, typical).
  The typical code is now 6, set by make trim (The design, Read-path model and production trim).

Supply block
~~~~~~~~~~~~

- **Boost too slow.** Three HV gates in series, each with a slow HV PMOS rising edge, gave 1.7 ns from BOOST to 90 % of
  VCELL. BOOST now enters a 3-input NAND that drives the VDD switch's gate, with a wider VRET-switch pull-up and a
  10 um switch: 1.1 ns at typical and 2.0 ns at slow, still over the 0.5 ns budget. The switch later became 12 um
  with lv devices on its rising edges and the pret interlock (Read window, Boost too slow, and the wordline rose
  before the row was boosted, and No break-before-make with pret lifted from boost).
- **PORB 38 ns after VDDP was good.** The 0.3/4 delay pull-up was too weak. It is now 0.3/0.7, and the delay is
  under The design, Supply block.
- **PORB's falling trip is low at cold.** The VDDP detector trips at 0.32 V falling at -40 C (0.64 V at the other
  end), so a dip of VDDP to 0.5 V at cold would not reset the logic. Not fixed. RET now holds until PORB has fallen,
  so a power-down always takes VDDP below the trip, but a dip while the macro is awake is still missed at cold.
- **Operating point failed at -40 C in the supply bench,** so RET never set and VDDP was up from the start. The bench
  now starts from a full retention state given by ``.ic`` with ``uic``.
- **Hold bench kicked at the first step with ``uic``.** The low node jumped to 0.58 V and never recovered at cold. The
  hold bench now takes a normal operating point with ``.ic``.

Generator and decoder
~~~~~~~~~~~~~~~~~~~~~

- **Generator droop of 19.9 mV with 1.5 pF.** The wordline with its driver's junctions and gate coupling is 45 to
  55 fF, not 36 fF. The cap_cmim is now 2.5 pF: 6 to 9 mV over the corners (wlgen). The present generator's droop
  is the row wlgen_droop (the datasheet, Rows of the specification).
- **Generator settling of 150 to 200 ns on the bias alone.** A start-up charger of about 40 uA now stays on while the
  follower carries less than a third of its bias, sensed through an NMOS mirror: 17 to 36 ns (wlgen, five corners).
  The start-up grew with the wider follower (Read window, Generator floor above the disturb edge at fs), and the
  present figures are the row wlgen_startup (the datasheet, Rows of the specification).
- **Top code settling in 139 ns at slow.** The 0.3 um pass gates of the tap tree are weak at mid-rail. At 1 um the top
  code settles in the time given under The design, Underdrive generator.
- **Wordline rise of 0.74 ns at typical.** The read PMOS sits in a well on VDDP, so its body effect leaves little
  overdrive at the low codes. An 8 um NMOS pass device now sits beside it, and the rise is under The design,
  Decoder, wordline drivers and sense timer.
- **A wrongly-on read path held the wordline at 0.56 V against the clamp at sf.** The NMOS pass device outdrove the
  3 um clamp. CLAMPV now also turns off the NMOS's gate, and the clamp became 4 um. It is now a 32 um thick-oxide
  device (Retention, hold and write, Thin gates at VDD through retention).
- **First decoder far too slow** (boost 1.59 ns, SAE 5.4 ns at typical). The 0.5 um timer stages and the gate depth
  were to blame. Predecode is now one gate from the registers, row and parity are decoded before the clock, and the
  delay chains were retuned: boost 1.05 ns and SAE 3.9 ns at slow (decoder). SAE now comes from the replica timer
  (Read window, Fixed sense delay stretched 0.85 ns from -40 to 85 C).
- **Spurious boost when CLAMPV fell with CLK high and RD high.** The decoder bench now releases CLAMPV with CLK low.
  In the macro CLAMP falls just after a rising edge, with CLK high, but RD and WR are low on that edge because a
  request is only registered once READY is high. Not yet shown in a whole-macro run.

Read path
~~~~~~~~~

- **Read margin spread.** At 200 samples sigma of the margin is 24 to 40 mV, so sigma/mean is 0.28 at slow and 2.1 at
  fs with one code. A wider pull-up raised the nominal margin at fs (58 to 127 mV at 0.55 V with 1 um) but costs hold
  ratio. Not fixed here. Per-corner codes followed, first from the read-window map and now from make trim, and the
  generator's floor was lowered (Read window); the row is still open (``signoff/pending``).
- **The generator's level rises at cold** (code 4: 0.560 V at typical, 0.619 V at slow, 0.599 V at fs). It helps the
  slow read and hurts fs. Not fixed, and the wider follower made the spread larger (Read window, Generator floor
  above the disturb edge at fs).
- **Row boost slow.** The rise of VCELL given under Supply block, Boost too slow, misses its 0.5 ns because every
  gate of the row switch is thick-oxide on VDD. It is part of the read_access miss. lv devices on the rising edges
  came later (Read window, Boost too slow, and the wordline rose before the row was boosted).
- **SAE to DOUT 0.8 to 0.9 ns at slow** against 0.7 ns. The StrongARM takes about 350 ps to resolve 40 mV at -40 C.
  Wider latch and output devices gained 30 ps only. The drawn sense amplifier's figure is under Column layout.
- **Kickback.** SAE lifts both sensed nodes by about 170 mV in common mode at slow. The differential is kept (43 to
  44 mV, readpath).

Whole macro and benches
~~~~~~~~~~~~~~~~~~~~~~~

- **Retention current of a half-initialized array.** The first retention run wrote only two words and gave 881 pA per
  bit, most of it through the cells' n-wells. A cell that was never written starts with both nodes at ground and,
  with no mismatch, settles half-way (both nodes near 0.78 V) with both pull-ups on. Initial conditions at time zero
  do not help, because the high node discharges into VCELL while VRET ramps. The bench now writes every word before
  SLEEP, and gives 617 pA per bit (fast). The thick-oxide clamps and the stronger VDDP discharge device changed
  the figure since (Retention budget).
- **Retention current over budget.** Of the 158 nA at fast, about 95 nA is the access devices' off current and about
  45 nA is gate leakage of the LV clamp devices, whose gates sit at VDD in retention (about 0.37 nA per um of width at
  ff and 85 C). Thick-oxide clamps were the fix (Retention, hold and write, Thin gates at VDD through retention),
  and the row is now met (the datasheet, Rows of the specification).
- **Co-simulated logic made the pattern slower.** ngspice cuts the truncation tolerance from 7 to 1 whenever XSPICE
  devices are present, which more than doubled the time points, and the co-simulated pattern also stopped with
  "timestep too small" at the slow corner. The pattern keeps the logic as transistors. A second try with trtol set
  back to 7 explicitly is in the table of the next section.
- **The pattern takes about 70 minutes.** The whole macro is 4,465 PSP devices, and every model evaluation costs
  about 6 us, so one Newton iteration takes some 26 ms. The 2.8 us pattern at typical ran for 70 minutes with four
  other runs beside it, and 67 minutes at slow in CI, far past the 15 minutes that the plan allowed. The bench has a
  120-minute allowance, and one CI run took 70 minutes and 6.7 CPU-hours. The next section has what was measured
  since. The pattern now runs 3.1 us, with the first eight words of each pass read twice (The design, Whole-macro
  benches, the supply model and simulation time).
- **"Timestep too small" at fs and fast.** The pattern stops 964 ns in at fs and 2343 ns in at fast, during the
  reads, with the trouble at node vdd. The cause and the cure are in the next section.
- **Whole-macro transient at 4.5 minutes per 40 ns.** ngspice caps the internal step at TSTEP when no TMAX is given,
  and the decks asked for 20 ps. With a 100 to 200 ps cap the step follows the truncation error, and the first 40 ns
  took 41 s. The decks now cap the step at 200 ps, and at 100 ps where a stop called for it (The design,
  Whole-macro benches, the supply model and simulation time).
- **A failed measure read as a pass.** A ``meas`` that fails in a control section keeps the vector's old value, so a
  deck whose samples fell outside the run still printed ``read_errors = 0``. Every sample now starts at -1, is counted
  if it stays there, and the figures are withheld when any measure failed.
- **Yosys write_spice gave the wrong pin order.** It takes the port order of the Liberty cells (``CLK D Q RESET_B``)
  and leaves out the supplies, while the kit's SPICE cells are ``Q CLK D RESET_B VDD VSS``. The logic netlist is
  written by ``scripts/netlist_spice.py`` in the kit's SPICE order instead.

Simulation time and transient stops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks and their supply model are described under The design, Whole-macro benches, the supply model and simulation
time. Each lever was measured on the first 460 ns of the pattern at typical (power-up and 13 writes), one ngspice
thread each, side by side with other runs on the same machine. Time points and Newton iterations do not depend on the
load of the machine; the CPU seconds carry a few per cent of spread.

.. list-table::
   :header-rows: 1

   * - Deck and options
     - Time points
     - Iterations
     - CPU (s)
     - Against the first
   * - first-cut deck, Sparse, gear, TMAX 200 ps
     - 4162
     - 15302
     - 572
     - 1.00
   * - the same with KLU
     - 4162
     - 15302
     - 466
     - 1.23
   * - KLU, decoupling on VDD (200 pF) and VDDP (10 pF)
     - 3824
     - 13889
     - 411
     - 1.39
   * - the same, TMAX 1 ns
     - 2451
     - 11099
     - 325
     - 1.76
   * - the same, trapezoidal
     - 1762
     - 9505
     - 278
     - 2.06
   * - hakea_ctrl through d_cosim (Icarus), trtol 7 set explicitly, trapezoidal, TMAX 1 ns
     - 4347
     - 17078
     - 355
     - 1.61
   * - hand-written deck, gear, KLU, TMAX 1 ns, trtol 15
     - 1813
     - 9292
     - 259
     - 2.21
   * - the same, trtol 7, reltol 2e-3
     - 1829
     - 9230
     - 257
     - 2.23
   * - the same, reltol 1e-3, TMAX 200 ps
     - 3802
     - 13949
     - 406
     - 1.41
   * - the same, trtol 2 (the decks' setting)
     - 5802
     - 20194
     - 583
     - 0.98
   * - the same, TMAX 1 ns, trtol 1
     - 6200
     - 23088
     - 664
     - 0.86
   * - the same, TMAX 1 ns, reltol 1e-4
     - 7075
     - 27225
     - 778
     - 0.74

A write cycle costs about 100 time points at TMAX 1 ns: 40 to 45 around each clock edge, where the decoder's
clock phases, the delay chains and the registers switch one after another, and one a nanosecond between. The
d_cosim logic cost 1.28 times the same run with the logic as transistors, because every bridge event is a
breakpoint. Only the settings that carry every run through (below) count, so the decks run at about the first
cut's cost, and the 15-minute aim for a whole-macro run is not met.

- **CI over its time budget.** The CI run of the design before the sense timer's precharge change (below, Corner
  crossings) took 73 minutes wall and 8.6 CPU-hours on the CI machine (its own report: 4403 s, and 514 minutes of
  user time in its children). The five pattern runs take about 70 CPU-minutes each, so they alone are some 6
  CPU-hours. The aims of 15 minutes a whole-macro run, 2 CPU-hours for CI and a 2-core CI machine within 120
  minutes are not met; ``make typ`` includes the pattern at typical and so takes over an hour. The levers that
  the table shows (TMAX 1 ns, trtol 7) roughly halve the cost but stop the runs at the events below. With the
  timer change and the fast corner's 100 ps cap, ``.ci/run`` on a clean clone with an empty HOME on this
  machine (8 cores) took 81 minutes wall (4856 s) and 8.6 CPU-hours (515 minutes user and 1.2 minutes system
  time in its children), the five patterns running side by side for most of it. The latest clean-clone run is
  under Clean-clone CI with the model, the trim and the flow.
- **"Timestep too small" is a Newton divergence on a long step into an event.** The stops came at two kinds of
  event: the periphery supply ramping through 0.2 to 0.6 V at power-up, when the decoder's delay chains and the
  registers come alive in weak inversion, and the sense enable, when the StrongARMs regenerate. Bisecting the
  fast corner's power-up stop (14.4 ns in) showed it needs the supply block with either hakea_ctrl or the
  decoder's clock chains; with every other block replaced by resistive stand-ins it ran through, and no single
  device of the chains was to blame. ngspice names node vdd only because it is the first node of the list;
  with ngdebug set, KLU reports the matrix singular at a different internal node each time (numerical rank 102
  of some 19,000).
- **A rejected step does not recover.** Once the Newton iteration of a 1 ns step has diverged, the step is cut by
  eight at a time down to 1e-21 s and fails at every size, while a run that never took the long step goes through the
  same instant with 125 ps steps. So the cure is to keep the first attempt from diverging. A step limit of 200 ps
  carried the power-up at all five corners (500 ps stops at slow, 1 ns at fast, slow, sf and fs) until the sense
  amplifier's redesign (below), and trtol 2 carries the sense enable, where the pattern stopped 924 to 965 ns in at
  slow and sf and 2163 to 2604 ns in at fast and typical with trtol 7. reltol 1e-4, the kit's advice, also works and
  costs 1.9 times as much.
- **The fast corner stopped again after the sense timer's change.** With the timer's precharge on the column phase
  (Corner crossings, decoder_read_order) the pattern at fast stopped with "timestep too small" 3.6 ns after the clock
  edge of the read of word 31 (1463.6 ns), at the sense enable, where the same deck had run through at fast in CI
  before the change; typical, slow, sf and fs ran through with 0 bit errors (build/fin/pattern-\*). Five copies of the
  stopped run at fast, one thread each with four others beside them: rshunt 1e12 stopped later (2583.6 ns, 40,506
  points, 3883 s); the Sparse solver ran through with 0 bit errors (44,141 points, 4838 s); KLU with TMAX 100 ps ran
  through with 0 bit errors (54,543 points, 4715 s). The pattern deck now caps the step at 100 ps at the fast corner
  only (proc 2), where the step limit is the tighter setting; it takes about 1.2 times the points of a 200 ps run (the
  rshunt copy had 40,506 points by 2583.6 ns). The other corners keep 200 ps, with which they ran through. trtol 1
  with 200 ps also ran through with 0 bit errors (55,908 points, 5131 s); a sixth copy with reltol 1e-4 was stopped
  unfinished after 86 CPU-minutes to free the cores.
- **The slow corner stopped in the power-up after the sense amplifier's redesign.** With the StrongARM of The design,
  Sense amplifier and the timer's detector, the pattern at slow stopped with "timestep too small" at 35.7 ns, where
  it had run through with 200 ps before; typical, sf and fs ran through with 0 bit errors and fast, at 100 ps, too
  (clean-clone CI, and a signoff run of the same commit on a clean clone). At that moment VDDP passes 1 V, the
  generator's start-up charger is switching and the eight output latches, which power up with both inputs high, are
  still resolving together (hold at 0.62 V and holdb at 0.38 V). Copies of the first 40 ns ran through with 100 ps,
  with the old extracted sense amplifier, with the old timer, with the schematic sense amplifier, and with either
  feedback PMOS of the output latch widened from 0.4 to 0.8 um, so the stop is numerical and not one block's
  fault; with the widened PMOS the latch still resolved to the same side, so a skew of that size does not set its
  power-up state. The pattern decks now cap the step at 100 ps at slow as at fast: the whole run at slow then had 0 bit
  errors (41,449 points, 4798 CPU-seconds, one thread beside seven to ten other runs, a copy of the
  signoff run's deck, outside the project's build folder).
- **The walked pattern over CI's time.** With the reads walked so that every read flips every bit and the
  rereads (Review of the built macro), CI on a clean clone did not finish within its 120 minutes. At the fast
  corner, with gear and the 100 ps cap, the walked pattern had not finished after 120 minutes of one thread
  beside eight to twelve other runs, where slow finished with 0 wrong bits in 111 minutes (build/pc/pattern).
  Over the first 1.1 us at the fast corner a write cycle costs about 1,130 Newton iterations and a read cycle
  about 1,490, against 970 a cycle for the power-up (stops at 200 and 840 ns in a copy of the run). The same
  window on the tree before the supply, generator and decoder changes of the review took 65,328 iterations
  against 65,218, so those changes did not add to the cost. The levers were measured on the first 1.1 us of
  the fast corner's walked pattern (power-up, the 32 writes and 13 reads), one ngspice thread each, side by side with
  other runs, so the ratio is given in Newton iterations, which do not depend on the load:

  .. list-table::
     :header-rows: 1

     * - Options (fast corner, first 1.1 us)
       - Accepted points
       - Iterations
       - CPU (s)
       - Against the first, in iterations
     * - gear, trtol 2, 100 ps cap (the deck's setting before)
       - 17,234
       - 65,218
       - 2563
       - 1.00
     * - gear, trtol 4, 100 ps
       - 14,839
       - 53,133
       - 2145
       - 1.23
     * - gear, trtol 2, 200 ps
       - 12,884
       - 57,202
       - 2243
       - 1.14
     * - trapezoidal, trtol 2, 100 ps
       - 14,534
       - 52,402
       - 2132
       - 1.24
     * - trapezoidal, trtol 2, 200 ps (the deck's setting now)
       - 10,063
       - 43,818
       - 1553
       - 1.49
     * - gear, trtol 4, 200 ps
       - stopped with "timestep too small" at 883.3 ns, the sense enable of the third read
       -
       -
       -
     * - trapezoidal, trtol 4, 100 ps
       - stopped at 843.2 ns, the sense enable of the first read
       -
       -
       -

  Whole runs of the walked pattern with the trapezoidal rule and a 200 ps cap at the five corners stopped with
  "timestep too small" at 846.1 ns at slow (the sense enable of the first read) and at 1503.1 ns at fast (a
  reread), and typical, sf and fs were stopped unfinished after about 45 CPU-minutes to free the cores for CI
  (build/val). No lever that was tried both runs through and brings the fast corner within CI's time, so the
  function rows in CI keep the address-order deck (``benches/pattern.sp``) and the walked deck runs outside CI
  (``make function``). The open part is a row of the pending list (pattern_walk).
- **A controlled source in the stimulus slowed the run more than ten times.** With one E or B element driving
  the eight DIN pins, 20 ns of the power-up took over 100 s against 14 s, and a voltage source in series with
  another made KLU stop 16 ps in, where Sparse ran through. Every pin is now driven from a grounded source.
- **Gear, not trapezoidal.** The trapezoidal rule took 30 % fewer points but stopped in the power-up at 17 to
  22 ns, with TMAX 1 ns and 2 ns. With a 200 ps cap it carried the power-up but stopped at sense enables (below,
  The walked pattern over CI's time).
- **Decoupling on the periphery supply.** VDDP had no capacitor of its own, so a clock edge of the logic drew
  its charge through the 640 um header alone. With 10 pF of MIM there and the supply model's 200 pF on VDD the
  point count fell by 8 %; the decoupling did not on its own end the stops.
- **PORB fell late once VDDP had its decoupling.** The 0.5/1 um discharge device took more than 250 ns after RET
  to bring the 10 pF of VDDP below the detector's falling trip at slow and fs, past the supply bench's window
  (block benches at the crossings, slow_cold_high; supply, slow and fs). The device is now 4/0.45 um, and its
  figures are under The design, Supply block.
- **The charge tolerance cuts the iterations by 1.6, but the pattern stops with it.** ngspice's truncation test takes
  chgtol (1e-14 C unless set) as the floor under a device's charge, and most of the macro's nodes hold a few
  femtocoulombs. Copies of the signoff run's decks, outside the project's build folder (/tmp/lv), one ngspice thread
  each beside five to seven other runs:

  .. list-table::
     :header-rows: 1

     * - Deck, window and options
       - Accepted points
       - Iterations
       - CPU (s)
       - Against the default, in iterations
       - Read access
     * - pattern, fast, first 1 us, the deck's options (chgtol 1e-14)
       - 15,508
       - 58,034
       - 3342
       - 1.00
       -
     * - the same, chgtol 1e-13
       - 10,922
       - 36,007
       - 2038
       - 1.61
       -
     * - the same, chgtol 1e-13, abstol 1e-10 and vntol 1e-4
       - 10,926
       - 35,133
       - 2013
       - 1.65
       -
     * - access, slow, -40 C, the deck's options (chgtol 1e-14)
       - 3216
       - 14,367
       - 759
       - 1.00
       - 6.738 ns
     * - the same, chgtol 2e-14
       - 2645
       - 11,582
       - 676
       - 1.24
       - 6.763 ns
     * - the same, chgtol 4e-14
       - 2225
       - 10,129
       - 587
       - 1.42
       - 6.821 ns
     * - the same, chgtol 1e-13
       - 1940
       - 9348
       - 525
       - 1.54
       - 6.905 ns
     * - the same, chgtol 1e-12
       - stopped with "timestep too small" at 290.7 ns
       -
       -
       -
       -

  On the pattern's first microsecond, abstol 1e-10, vntol 1e-5 and vntol 1e-4 alone, and abstol 1e-10 with vntol 1e-5,
  had not finished after about 2820 CPU-seconds, when they were stopped, so each costs more than chgtol 1e-13. Whole
  patterns with chgtol 1e-13 and the deck's step caps (``signoff sim`` on a copy of the tree, five corners side by
  side, build/lv5 of a worktree since removed) stopped with "timestep too small" at every corner: typical at 864.8 ns,
  sf at 1007.7 ns and fs at 190.9 ns with 200 ps, slow at 1326.5 ns and fast at 2183.6 ns with 100 ps. Copies at
  typical, sf and fs with 1e-13 and 100 ps were stopped unfinished after 24 CPU-minutes to free the cores for CI. With
  chgtol 4e-14 and 200 ps, fs stopped at 25.8 ns, and again at 25.8 ns with the Newton limit of a time point (itl4)
  raised from 10 to 40. So the decks keep the default, and a looser tolerance would not suit the timing decks in any
  case, because the access deck read 2.5 % later at 1e-13. In the transient loop of a public ngspice source
  (``dctran.c``), a step whose Newton iteration fails is retried at an eighth of its size with no return to the last
  accepted solution as the starting point, which would fit a stop that fails at every smaller step. The source of the
  installed ngspice was not read.
- **CI past its 120 minutes on the CI machine.** The design that finished CI here in 98 minutes (Clean-clone CI
  with the model, the trim and the flow) ran past CI's 120 minutes on the CI machine, which had taken it in 91
  minutes once. Two things set the time: one run of the pattern at fast of about 85 minutes, beside which the
  rest could only wait, and the CPU time of the whole, 11.4 CPU-hours on 8 cores, after ``make trim`` in series.
  Costs measured on this machine on 28 December, with 8 to 12 runs side by side (``signoff sim`` in folders outside
  the project; CPU seconds of one run): wakeup at slow 1456, retention at fast about 2350, read_power at typical
  1014, access at slow 555 a temperature end, write_storm at fast about 800, trim at slow 1213 for its eight
  combinations, the model at slow 130, ``make trim`` 914 (218 s wall); one sample of read_margin 2.2, hold 0.3,
  readpath_mismatch 3.2, sense_offset 1.6 and write_margin 9.2 at slow. The whole-macro decks take 30 to 40 CPU-seconds
  a 20 ns cycle whatever the cycle does (the power-up of the pattern at fast: 9,764 Newton iterations in 323 s, alone
  on the machine), so the five patterns' 700 cycles are most of CI. The changes:

  - ``make trim_codes`` runs beside ``make check`` in CI, and the trim rewrites ``benches/trim_code.inc`` and
    ``tables/trim.csv`` only where their text changes, in one step, so that the signoff run reads the committed
    codes throughout; the critical-path confirmation at three corners stays in ``make trim`` and out of CI.
  - The trim window bench stops at the nearer edge (Failures and fixes, Model and production trim), which saves the
    walk down to the lower edge where the upper one is nearer.
  - Step caps on three block decks that had the 20 or 50 ps of TSTEP: decoder 100 ps (17,473 against 9,858 Newton
    iterations at slow, edges within 4 ps, levels within 0.1 mV), supply 200 ps (141 against 36 CPU-seconds at slow,
    times within 25 ps, the locked-window levels within 0.1 mV and a row's returned charge within 2 %),
    write_margin 50 ps (5,104 against 2,377 iterations at sf, flip time within 3 ps); the decoder and supply rows
    held at the five corners with the caps (``signoff sim``). A 100 ps cap on readpath_mismatch gave only 1.2 times
    fewer iterations (1,461 against 1,220 at fast) and was left out.

  Tried and not kept: the pattern in two halves side by side. The deck took 16 words with ADDR4 held (76 cycles
  against 140), and a command bench ran both halves on one thread each and added their wrong bits. Both halves read
  right at the five corners (0 bit errors), in 3600 to 4150 s wall and 49 to 58 CPU-minutes a half beside seven to
  eleven other runs (typical 53, slow 56, fast 58, sf 49, fs 50). By the cycles the halves cost 1.06 times the whole
  deck (a second power-up), but the ten pattern runs put 13 runs on 8 cores for most of CI, and each half cost 0.7
  times the whole slow deck's 4798 CPU-seconds of another day, so the CPU that CI is bound by would have grown by
  more than the longest run shrank. The halves also left each half's words unread in the other run, so a write
  that disturbed a word of the other half would have gone unseen. The deck stays whole.

Corner crossings
~~~~~~~~~~~~~~~~

The block benches ran once, outside CI, at the crossings of the specification's ranges that the locked corners do
not reach (``make crossings``, ``signoff/extra/crossings.toml`` and ``column_crossings.toml``, without mismatch, the
die's code of the process). The locked slow corner is already slow, cold and at low supply. Figures are schematic
except the two drawn leaves' rows, which are extracted. The supply row was rerun after the VDDP discharge change
(build/crossings/supply2), and the two drawn leaves' rows after the sense amplifier was redrawn
(build/crossings-column, slice_return unchanged); the rest is from build/crossings and was run with the first
StrongARM.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold_high (ss, 1.32 V, -40 C)
     - fast_hot_low (ff, 1.08 V, 85 C)
     - slow_passives_low (ss, res and cap bcs)
     - fast_passives_high (ff, res and cap wcs)
   * - wlgen_startup (100 ns)
     - 43.6
     - 41.9
     - 51.8
     - 41.7
   * - wlgen_droop (20 mV)
     - 12.9
     - 7.4
     - 13.9
     - 6.5
   * - sense_node_cap (27 fF)
     - 25.1
     - 25.0
     - 25.1
     - 24.9
   * - read_path_errors (0)
     - 0
     - 0
     - 0
     - 0
   * - decoder_read_order (1)
     - 1
     - **0**
     - 1
     - **0**
   * - wake_clamps_held (1.0 V), wake_ready_low (0.1 V)
     - 1.32, 0.001
     - 1.08, 0.001
     - 1.08, 0.001
     - 1.32, 0.001
   * - hold_low_node (80 mV, nominal cell)
     - **179.6**
     - 0.04
     - **155.7**
     - 0.03
   * - read noise margin, nominal cell (mV)
     - 121.5
     - 285.8
     - 45.7
     - 385.4
   * - write_margin (flip within 0.5 of the pulse, cell held)
     - 0.042
     - 0.046
     - **not held**
     - 0.043
   * - write_storm (80 mV)
     - 0.12
     - 49.5
     - 0.09
     - 53.1
   * - sense_decision (0.4 ns, extracted)
     - 0.215
     - 0.223
     - 0.344
     - 0.167
   * - slice_return (0.5 ns, extracted)
     - 0.220
     - 0.214
     - 0.310
     - 0.178

- **decoder_read_order at ff and 85 C.** At both fast crossings SAE fell 0.10 ns before the row boost did (90.76
  against 90.87 ns in the decoder bench), where the row wants it after. The same miss came at typical, fast and sf on
  the locked corners in CI, by 0.02 to 0.09 ns. The sense timer's precharge followed the read wordline enable, so the
  timer reset, and SAE fell, as soon as the wordline closed. The precharge now follows the column phase, and SAE falls
  with the columns, after the boost at the five corners (figures under The design, Decoder, wordline drivers and sense
  timer) and 0.61 and 0.80 ns after it at the two fast crossings (decoder, build/crossings2), so the row is met at
  every corner and crossing. The table keeps the figures from before the change.
- **Hold at cold.** Both slow crossings repeat the slow corner's hold miss (the kit model's 1e-15 S floor at
  -40 C); nothing new.
- **A write at VRET 0.75 V and -40 C leaves the written high node low.** At slow_passives_low, and at the locked
  slow and fs corners (write_margin, nominal, build/sim3-wm), the cell flips within 0.45 ns but its high node is at
  0.52 V (slow) and 0.64 V (fs) when the bench ends 10 ns after the wordline, short of the bench's 90 % of VRET: the
  hv pull-up at 0.75 V is in weak inversion at -40 C. The cell keeps its state, and the next boosted read restores
  it. The write_margin row is judged at sf, where it is met; the slow-corner case is listed.
- **PORB at the slow crossings.** Before the VDDP discharge change, PORB did not fall within the supply bench at
  slow_cold_high and slow_passives_low (see Simulation time and transient stops).

Column layout
~~~~~~~~~~~~~

The column slice (``hakea_colslice``) and the sense amplifier (``hakea_sense``) are drawn by
``layout/draw_column.py`` with gdstk. ``hakea_column`` places the sense amplifier under the slice, so ``sbl`` and
``sblb`` meet at the common edge on Metal2 (x = 2.69 and 3.71 um). The GDS goes to ``build/layout`` and is never
committed; the picture of ``hakea_column`` beside these notes is drawn from it by ``scripts/layout_png.py`` with
KLayout's layout view.

*Pitch.* No array layout exists yet, so the column pitch comes from an estimate of the 4T cell. Its widest row is
the cross-coupled pair of 1/0.8 um sg13_hv_pmos pull-ups sharing their VCELL source: 0.34 um for each drain
contact, 0.8 um for each gate and 0.38 um for the shared source, 2.66 um of active in all, and 0.21 um to the
mirrored neighbour inside the row's common n-well, about 2.9 um. The two 0.3/0.13 um access devices and the two
bitlines on Metal2 (0.41 um pitch) fit within that width. We take a column pitch of 3.2 um, so each leaf is 6.4 um
wide. The slice takes the bitlines at x = 0.77, 2.43, 3.97 and 5.63 um (``bl0``, ``blb0``, ``bl1``, ``blb1``).

*Sense amplifier.* The StrongARM is a hand-placed core, mirror-symmetric about the middle of the leaf with a and b
exchanged, so that ``mida`` and ``midb`` and ``outa`` and ``outb`` see the same wiring. From the top:

- The input rows and the n-tap, then the input pair, A B B A in three strips: a 3 um tail finger, a tail-tied dummy
  and an A finger, the two B fingers, an A finger, a dummy and the other tail finger. Every A drain faces a B drain,
  and the tail is joined on Metal3.
- A channel with the ``mida`` and ``midb`` buses, and under it the two 1/1 um gate capacitors and the middle-node
  resets in a hole of the n-well. vss reaches them on a Metal3 line down the middle, between the ``mida`` and
  ``midb`` drops.
- The latch PMOS in the middle, with ``outa`` and ``outb`` on the outer drains, and the two buffer PMOS at the
  edges, each on the poly of its buffer NMOS.
- A 1.4 um gap with both cross-couplings on Metal1, at two heights. The first redraw bridged ``outb`` on Metal2 as
  the old core did, where it ran beside the ``saeb`` risers and made the read of a 1 about 35 ps slower at slow.
- The latch NMOS, the output resets and the buffer NMOS as one strip, then the vss rail.

The sense-enable inverter, the two NAND gates of the output latch and the output driver lie in a PMOS row and an
NMOS row under the core. ``saeb`` rises on Metal2 at both edges of the leaf. Sizes are the schematic's; the tail
(two 3 um fingers) and the input pair are drawn as fingers, which LVS merges.

*Column slice.* The write logic (the ``din`` inverter, the two write NANDs, the write-data and select inverters and
the ``idle`` NOR) keeps the row generator of the first layout, as a block at the bottom of the slice whose nine
outputs leave on Metal4 at its top. Everything that touches the sensed node is hand-placed above it, from the bottom:
the write pull-downs and sensed-node resets as one strip that shares ``sbl`` and ``sblb``, the write pull-ups, the
PMOS mux, the NMOS mux, predischarge and the thick-oxide clamps. The bitlines are straight Metal2 lines from the
array edge to the predischarge and mux, with a 1.1 um jog above the mux (``blb0`` and ``blb1`` jog on Metal3).
``sbl`` and ``sblb`` cross the write logic on Metal5, 3.7 um apart, because their coupling adds to both sensed
nodes.

*Checks.* ``signoff run signoff/hakea_column.toml`` (build/signoff/hakea_column) passes. It gives zero DRC errors in
the kit's deck on both leaves, an LVS match on both, and catches the planted layout fault (the outer A finger
contacted on the ``sblb`` row). ``scripts/kit_rules.py`` finds LU.b and the wide-metal spacing rules held on both
leaves and on the column. The slice is 6.40 by 30.59 um and the sense amplifier 6.40 by 16.87 um, against 13.05 um
for the amplifier before the sense offset was redesigned and 37.5 um for the first layout.

*Sensed node.* With a 1 uA current into ``sbl`` and the slope taken between 3.6 and 4.6 ns, the sensecap circuit
gives 25.0 fF with the drawn leaves against 20.2 fF with their schematics (typical, one run each,
build/sim-sensecap-compact and build/sim-sensecap-schematic), against the read budget's 27 fF. The first layout gave
29.1 fF. The figure with the present sense amplifier is under The design, Column slice. In the extracted slice ``sbl``
carries 4.7 fF of wiring and ``bl0`` 1.7 fF, counting the 0.5 fF between them once. About 0.6 fF of ``sbl`` is
coupling to ``sblb`` and 0.5 fF to the other column's bitline, where ``sbl`` runs between the two bitlines of its
mux.

*Results of the leaves' own rows* (hakea_column, extracted, build/signoff/hakea_column):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - schematic, slow
   * - sense_decision (ns)
     - 0.4
     - 0.225
     - 0.343
     - 0.168
     - 0.357
   * - slice_return (ns)
     - 0.5
     - 0.214
     - 0.340
     - 0.163
     - 0.313

SAE to DOUT in the same bench is 0.470, 0.797 and 0.325 ns (typical, slow, fast) against 0.848 ns on the schematic
at slow. At slow the read of a 1 decides in 0.338 ns and the read of a 0 in 0.343 ns. The extracted sense amplifier
carries 1.64 and 1.62 fF of wiring on ``outa`` and ``outb`` (0.41 fF of it between them), 2.90 and 2.89 fF on
``mida`` and ``midb`` (1.38 fF between them), 5.1 fF on ``saeb`` and 2.0 fF on the tail. Inside the leaf ``sbl``
carries 1.11 fF against 0.88 fF on ``sblb``, because its contact row is the longer and lies nearer the n-tap. The
drawn amplifier decides faster than its schematic because shared diffusions are smaller than the schematic's
junctions.

On the first drawn core the decision time at slow was set by the balance of the two halves more than by their load.
In hand reruns of the deck on the extracted netlist of the turned latch (build/sim-decision-a9, below), 0.02 fF more
from ``midb`` to ground moved the read of a 1 by +2.2 ps and the read of a 0 by -5.0 ps, while 0.02 fF more between
``outa`` and ``outb`` moved both by 1 ps.

The readpath bench (one run each, build/fin-readpath) gives 63.2 mV at SAE and 0.447 ns from SAE to DOUT at
typical with the drawn leaves, and 12.7 mV and 0.820 ns at slow, with no read or write error.

Failures met while drawing:

- **The read of a 0 decided wrong on the first compact core** (sense_decision, typical and slow, 20 mV). The enable
  inverter sat at the left end of the latch rows and the ``mida`` reset was reached from the left, so ``mida`` carried
  3.17 fF against 2.83 fF on ``midb``. In the same bench at slow, 0.1 fF more on one mid node changes the gap between
  the two reads by about 40 ps, so the mid nodes must match to a few hundredths of a femtofarad. The core is now
  mirror-symmetric about the middle of the leaf and the enable inverter sits in the output rows.
- **The rising sense enable coupled into ``mida`` only** (0.23 against 0.13 fF, 0.446 ns at slow). A dummy ``saeb``
  riser beside ``midb`` mirrors it.
- **Metal1 crossings 0.4 um apart coupled ``outa`` and ``outb``**, in Magic's model 0.16 fF for each um of run at
  that spacing. The latch gap grew from 1.0 to 1.4 um, which left 0.62 fF between them and 0.412 ns at slow.
  On that cut, removing only this coupling from the extracted netlist gave 0.383 ns, so the latch was turned
  round to put the two outputs on its outer drains.
- **The read of a 0 took 0.417 ns after the latch was turned round** (sense_decision, slow, build/sim-decision-a9),
  against 0.374 ns for the read of a 1. With ``outa`` and ``outb`` on the outer drains their coupling fell from
  0.62 to 0.27 fF, but ``outa`` crossed along the NMOS row and ``outb`` along the PMOS row. ``outb`` then faced
  ``mida`` (0.041 against 0.013 fF for ``midb`` to ``outa``) and ``outa`` carried 0.05 fF more to the supplies.
  Each crossing now runs half along each row (0.399 ns, build/sim-decision-a10).
- **The tail risers on Metal2 ran beside the ``mida`` risers only** (0.90 against 0.78 fF of ``mida`` and ``midb``
  to the tail). The tail now climbs to Metal3 at the latch row, which gives 0.59 fF on both and 0.394 ns
  (build/sim-decision-a11).
- **The first layout was drawn as rows with a channel of Metal2 tracks above and below each row**, with a spine for
  every net that spans two channels. That put about 9 fF on ``outa`` and ``outb`` and 7 fF on ``sbl``, and reordering
  the rows of the slice or moving the sensed spines to Metal3 saved less than 0.5 fF, which led to the hand-placed
  cores above.
- **Via towers beside a Metal4 spine** shorted ``sbl`` to ``csel0`` when the Metal5 runs first ended beside the logic
  block's spines; they now climb at the two places left free between spines.
- **The sensecap bench reads 115 fF with the drawn leaves.** Its first threshold (10 mV on ``sbl``) is crossed at 1 ns
  by the kick of ``csel0`` and ``cselb0`` through the drawn coupling, before the test current starts at 3 ns. The
  figures above take the slope between 3.6 and 4.6 ns in a copy of the bench.

Retention, hold and write
~~~~~~~~~~~~~~~~~~~~~~~~~

- **Thin gates at VDD through retention.** The wordline driver's clamp (4 um), its series read pull-up (1.2 um) and
  the read-release NMOS (0.3 um) were thin oxide on clampv, which sits at VDD through retention while vddp is off.
  Together with the slices' bitline clamps this was the 45 nA of Whole macro and benches, Retention current over
  budget. All three are thick oxide now. A thick-oxide clamp at VGS 1.08 V and sf needs 32 um against 4 um of thin
  oxide, and its figures are under The design, Decoder, wordline drivers and sense timer.
  The series PMOS is 12 um at the shortest thick-oxide length (0.4 um), so that rd rises as fast as before at ss and
  -40 C. The cost is a read wordline that reaches 90 % of vwl 129 ps later at slow (decoder bench, t_wl from
  82.108 to 82.237 ns) and a write wordline 80 ps later. The decoder rows stay met at the five corners.
- **Clamps released late at slow.** The new clamp gates put about 2.1 pF on clampv (64 fF a wordline driver). With
  the old 3 um driver clampv rose 52 ns after clamp at slow, past the cycle before ret sets, so wake_clamps_held
  read 0.43 V (supply bench, slow). The clampv inverter is now 40 um and 24 um with a wider predriver (its times
  are under The design, Supply block), and the supply rows are met at the five corners. Note that a thick-oxide
  PMOS has little overdrive at 1.08 V and -40 C, so this driver is large for its load.
- **hold_low_node not judged at typical.** The hold bench printed 0.104 mV at typical (200 samples), which signoff
  took for a missing unit prefix. The waveform of the worst sample (86) falls from its 80 mV start to 0.177 mV in
  16 ms and stays at 0.104 mV from 0.11 s to the end at 3 s, so the figure is real. The bench now lists it in
  ``as_printed``.
- **Low node above 80 mV at the slow corner, attempts.** The model's fixed 1e-15 S across every device sets the low
  node near VCELL/2 - I_access/(2 x 1e-15 S) at -40 C, where the access device's off current is a fraction of a fA.
  A stack of n pull-up devices puts n of these conductances in series and so divides the upward one by n, and the
  access device's off current at ff and 85 C is left alone. By this formula the weakest of 200 access devices at ss
  and -40 C carries about 0.09 fA. The attempts, each 200 samples of the hold bench:

  .. list-table::
     :header-rows: 1

     * - Pull-up of each half
       - slow, worst (over 80 mV)
       - sf, worst
       - Outcome
     * - 1u/0.8u (landed cell)
       - 227.6 mV (172)
       - 26.0 mV
       - row missed at slow
     * - two 1u/0.4u in series
       - 149.8 mV (75)
       - 189.1 mV (1)
       - missed at slow and sf, reverted
     * - four 2u/0.4u in series
       - 81.9 mV (1)
       - 61.6 mV
       - missed at slow, reverted
     * - five 3u/0.5u in series
       - 76.1 mV (0)
       - 31.8 mV
       - row met and retention 346 pA per bit at fast, but sf worse and the read-margin deck's operating point
         failed in 84 of 200 samples at fs, so it was not landed
     * - five 3.75u/0.6u in series
       - 77.2 mV (0)
       - 32.4 mV
       - as above, sf no better

  At sf and 85 C the stacks lose what they gain at -40 C. The wider devices that keep the on current leak more,
  and the drain junction on the low node grows. The hold ratio and the read ratio trade through each device's
  on/off ratio, and stacking does not change that ratio at 85 C. The row stays open.
- **Write margin at sf.** A write of 1 at VRET, with the wordline driven to vddp by the driver's write pull-up and
  the bitline raised by the slice's write driver, flips the cell 0.37 to 0.40 ns after the wordline's midpoint,
  against a 9.6 ns pulse (write_margin, sf, 200 samples). The access device at the full vddp outdrives the
  thick-oxide pull-up at VRET so far that mismatch moves the flip by only 5 ps (one sigma).
- **Column write storm.** 1000 writes of 1 into one cell raise bl0 in every cycle. The cells of the column that hold
  0 on that side see their low node pumped through their access devices and drained back between writes. After
  1000 writes at ff and 85 C the highest low node is 53 mV and no cell flips (write_storm, fast). The first version
  of the bench had no VRET bleeder, and the unwritten rows' VCELL rose to 0.872 V on the leakage of the raised
  bitline into the high nodes, because the regulator can only source. It gave 44 mV after 100 writes and 55 mV
  after 1000, so the low node still creeps after the first few hundred writes. The bench now carries the supply
  block's bleeder. It takes about 8 minutes, and the generator is left out of it because no read happens.
- **Retention deck stops with "timestep too small" at node vdd.** At fast the generated retention deck stopped 11.4
  ns into the power-up on the commit before the clamp change, and 999.2 ns in after it, at the moment PORB falls
  as vddp decays through the detector's trip (0.59 V). A copy of the deck with ``reltol=1e-4`` beside
  ``method=gear`` ran to the end. The deck belonged to the generator script, so the option was left to it. The
  whole-macro decks have since become hand-written on the shared supply model, with gear, KLU, trtol 2 and a step
  cap (The design, Whole-macro benches, the supply model and simulation time).

Retention budget
~~~~~~~~~~~~~~~~

The committed retention bench holds every pin still at VDD with TRIM at code 15 and counts the pins' current in the
row's figure (the datasheet, Rows of the specification). At fast it drew 99.15 nA from VRET, 14.48 nA from VDD and
10.75 nA from the pins, of which CLK held high is 7.15 nA, DIN 1.66 nA, ADDR 1.03 nA, CEN and WEN 0.80 nA, SLEEP
0.10 nA and TRIM 0.2 pA (retention, fast, build/ret-fast). With every pin low the figure is 444.3 pA a bit
(build/ret-fast-low). The discharge device holds VDDP near 0 V and carries 21.6 nA, which is the leakage of the gated
periphery into VDDP: header 5.89 nA, logic 5.49 nA, generator 4.61 nA, column slices 4.55 nA, decoder 0.69 nA and
sense amplifiers 0.08 nA. The 86.6 nA that an earlier deck showed there was displacement current from ADDR and DIN,
which that deck kept toggling (Review of the built macro). The table below is the earlier, finer breakdown.

With thick-oxide clamps the macro drew 435.7 pA per bit in retention at fast (99.4 nA from VRET, 12.1 nA from VDD).
The figure comes from a copy of the generated retention deck with ``reltol=1e-4`` and zero-volt meters at the blocks'
ports, which change nothing else. The header and clampv driver figures are device terminal currents at the end of
the same run. Those agree with the meters within 2 % at the row switches (99.8 against 99.4 nA from VRET), but not
at the n-wells, which carry under 1 nA.

.. list-table::
   :header-rows: 1

   * - Block
     - From VRET (nA)
     - From VDD (nA)
     - Where it goes
   * - array
     - 99.4
     - 0.5
     - the 256 access devices on high nodes, into the bitlines (99.4 nA) and through the bitline clamps to ground;
       the VDD share is 1.1 nA through the 16 off boost switches less 0.6 nA that the n-well meter reads back
   * - supply block, own
     - 0
     - 5.7
     - always-on gates, the row switches' level shifters and the RET latch
   * - supply block, header
     - 0
     - 5.5
     - off current of the 640 um header into vddp, held at 0.35 mV by the discharge device
   * - supply block, clampv driver
     - 0
     - 0.5
     - 0.29 nA into the decoder's thin-oxide NOR inputs on clampv, the rest through the driver's off pull-down
   * - generator, decoder, slices, sense amplifiers, logic
     - 0
     - 0
     - unpowered; they pass about 11 nA to the vddp discharge device, mostly gate current from the trim pins and
       leakage from the bitlines and wordlines
   * - total
     - 99.4
     - 12.1
     - 435.7 pA per bit

Not in the figure, because it comes from the pins rather than VDD or VRET: the trim pins deliver 3.9 nA at code 3,
the gate current of the generator's thin-oxide trim inverters and tap-select gates (about 26 um at VDD), and SLEEP
delivers 0.1 nA. The remaining thin gates on VDD-level nets in retention are those two and the decoder's two NOR
inputs on clampv (3.6 um). The next lever for the stretch row is the access device itself, 388 pA a bit.

Read window
~~~~~~~~~~~

The read is timed by a replica of the cell's read current, the row boost keeps its break-before-make with lv
devices on its rising edges, and the die's code per process came from a map of the read window on the
critical-path deck (``make window``, ``tables/window.txt``). The codes now come from make trim (The design, Read-path
model and production trim). Figures below are schematic.

- **Critical-path deck hung in its operating point.** With the default Sparse solver, gmin stepping of the
  1,764-device deck ran for minutes. KLU finds it in 7 s. The deck also draws only the two read rows of the
  decoder (hakea_dec_row) and loads the other fourteen by their input capacitance (critpath_loads, slow): the
  run took 16 s, and access came out at 5.007 and 5.804 ns against 5.036 and 5.854 ns from the access bench
  (slow, -40 and 85 C, first-cut design), 0.6 % and 0.9 % short. At reltol 1e-4 (below) it takes 23 s and
  came out about 1 % shorter again (4.965 ns at -40 C).
- **Timestep too small at node vdd in the critical-path deck.** With the 0.2 ohm pin alone one run of 32
  stopped (slow, code 5, -40 C). A 100 pF pin decoupling and the 640 um header drawn as 40 fingers of 16 um
  still left 2 of 32 (typical, codes 4 and 12, 85 C), and an ideal VDD moved the trouble to vddp. reltol
  1e-4, which the kit's notes advise, ran them through. The header in hakea_supply was one 640 um device, and
  the whole-macro benches stopped the same way at fs and fast. The header is now 80 fingers of 8 um, and the
  whole-macro stops were cured by the step cap and trtol 2 (Simulation time and transient stops).
- **Fixed sense delay stretched 0.85 ns from -40 to 85 C** (critpath, slow, code 3: SAE 4.14 and 4.99 ns
  after the clock), while the cell's current hardly changed. The seven long-channel stages are replaced by a
  replica timer: eight access devices on vwl discharge a cap_cmim from vddp. SAE then moved by 0.03 ns between
  -40 and 85 C (3 um cap). The cap is now 6 um (Wrong reads under mismatch with a 22 mV swing, below).
- **Boost too slow, and the wordline rose before the row was boosted.** The hv PMOS gives 5.5 uA/um at ss,
  -40 C and 1.08 V against 126 uA/um for the lv PMOS. The pull-downs of request and pdd and the pull-up of
  pret are now lv devices in series with hv devices held on by block and blockb while awake. BOOST to
  VDD - 80 mV went from 2.10 ns to the figure under The design, Supply block (one switch with 16 cells, slow),
  and from 1.52 / 0.96 / 1.67 to
  1.16 / 0.73 / 1.25 ns at fs / fast / sf.
- **blockb sagged to 0.82 V** during a boost, because the drains of the static hv NMOS couple into it and its
  pull-up was 0.3 um. A 7 x 7 um cap_cmim now holds it, beside a 2 um pull-up. A 6 um pull-up did too but
  leaked 84 pA more a row in retention.
- **No break-before-make with pret lifted from boost.** A diode from boost raised pret to 0.55 V only, which
  keeps the VRET switch off while vcell is at VRET but not once vcell passes it, and the pdd stack had lost
  its pret device. The pdd stack has an hv NMOS on pret again, and pret rises to VDD through an lv PMOS under
  an hv PMOS on block. The charge into VRET a boost is under The design, Supply block, against 19.6 / 24.2 /
  43.0 / 19.4 fC (slow / fs / fast / sf) for the first cut. One row switch in retention (ff, 85 C, 1.32 / 0.85 V) takes
  361 pA from VDD against 192 pA, 2.7 nA more for 16 rows.
- **Wordline before the boost.** With the interlock back, vcell was still 315 mV below VDD when the wordline
  crossed half of vwl (critpath, slow, code 5 and 7). The read wordline now waits four delay stages after
  clkd, and the figures are under The design, Decoder, wordline drivers and sense timer.
- **A single wide device is modelled with a far higher threshold.** One 48 um lv PMOS needs VSG 0.63 V at
  4.5 uA, six of 8 um 0.43 V (fs, -40 C). Wide devices are drawn as fingers of at most 8 um. The periphery
  header, then one 640 um hv PMOS, is now 80 fingers of 8 um as well.
- **Generator floor above the disturb edge at fs.** Code 0 gave 491 mV at fs and -40 C, and only code 0 kept the read
  margin (window_margin, fs, 10 samples: 129 mV, sigma/mean 0.18; code 1 0.31). The follower is now 64 um at 4.5 uA,
  and its floor is under The design, Underdrive generator (wlgen: start-up 35 to 52 ns, droop 4.4 to 7.6 mV, step 24.0
  to 31.8 mV over the five corners). The level now falls more with temperature: code 3 at slow goes from 522 to 415 mV
  between -40 and 85 C, against 594 to 517 mV before, so a die's one code must cover a wider spread.
- **A fast boost lifts the low node.** The high node follows vcell only through its own 1/0.8 um hv pull-up,
  so the other pull-up's gate lags its source and the low node rises to about 130 mV. That charge, and the
  pull-up's current while the high node catches up, rise the reference bitline by 14 to 21 mV during the
  read (readpath_mismatch, slow, nominal). Not fixed; the cell's pull-up sets it.
- **Wrong reads under mismatch with a 22 mV swing.** With the 3 um timer cap the read path gave 19 wrong reads
  in 200 samples (readpath_mismatch, slow). At ss and -40 C the access device is near weak inversion at the
  codes that keep the read margin, and the sensed differential spread with sigma of about 0.4 in its logarithm.
  A 4.5 um cap gave 35 and 38 mV (mean, reads of 1 and 0), and a 6 um cap 47 and 51 mV with no wrong read in
  the 146 samples whose sae came within the run (the others came later than the run's end, which has since
  been extended). The timer cap is 6 um. The differential is taken as sae leaves ground, because at half of
  sae the StrongARM's kickback has already moved the inputs. The 200-sample run with the present timer is
  under The design, Decoder, wordline drivers and sense timer.
- **Access at the slow corner.** With the 6 um cap and the boost interlock, access is 6.53 ns at -40 C and
  8.44 ns at 85 C at code 7 (critpath, slow), against the specification's 5 ns. The cell develops its swing
  slowly at ss, and the code that would speed it up breaks the read margin. The wider temperature spread of
  the generator costs the hot read.
- **No read window at typical, slow, sf and fs.** The map (``make window``: critpath at every code and both
  temperature ends, window_margin with 20 samples a code, then read_margin with 200 samples at the chosen
  code, ``tables/window.txt``) finds a window only at fast (codes 5 and 6). Elsewhere the sigma of the read
  noise margin, 30 to 40 mV at the codes that read, needs a mean of about 190 mV, and the codes that keep it
  read in 5 to 11 ns or not within the clock's high phase. The chosen codes are typical 5, slow 7, fast 5,
  sf 8 and fs 3. At slow and fs no code both reads and keeps sigma over mean at 0.2, so the lowest code that
  reads is taken (200 samples: sigma/mean 1.13 at slow, 0.28 at fs). The die's codes now come from make trim on
  the model (The design, Read-path model and production trim).
- **Static margin against the read itself.** At slow and code 7 the butterfly's sigma exceeds its mean (read_margin,
  200 samples, the datasheet, Rows of the specification), yet no cell flipped and no read was wrong in 200 samples of
  the whole read path (readpath_mismatch, slow, code 7: differential at sae 62.8 and 61.2 mV mean, 17.7 mV worst,
  before the sense timer's precharge moved to the column phase). The butterfly holds both bitlines at ground and the
  row boosted for good, which a read of a few ns does not reach.

Flow
~~~~

The flow, its constraints and its settings are under The design, Flow.

Results (``signoff sim signoff/hakea.toml flow``, one run, build/sim-flow; 200 s wall and 188 s CPU for the
flow, two cores allowed):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - router violations
     - 0
     - 0
   * - worst setup slack
     - -0.240 ns (addr_q)
     - 0.126 ns
   * - worst hold slack
     - 0.290 ns
     - 0.123 ns

The detailed router took 152 s on the mapped netlist, most of it on its last one or two violations, against
three iterations and a few seconds on the flow's own synthesis.

- **Registered address 0.64 ns after CLK at the slow corner.** The clock tree puts the registers 0.32 ns behind
  the CLK pin, and a dfrbpq_2 adds 0.32 ns, against the read budget's 0.4 ns for CLK to the registered address.
  The decoder's clkd rises 0.65 ns after CLK at slow. In copies of the decoder bench at slow, with the write
  cycle's address and request moved later, the decoder worked with them 0.40, 0.55 and 0.60 ns after CLK, and
  at 0.90 ns a wrong row's boost rose to 1.10 V and the write order failed (build/sim-flow-dec/late_*). The
  transistor benches do not show this, because the mapped netlist that they simulate has no tree and CLK
  drives the registers directly. Three flow changes were tried, on the flow's own synthesis and with din_q
  still held to 0.4 ns:

  1. outputs without port buffers: -0.339 ns, against -0.465 ns with them (build/flow-a1, build/flow-a0);
  2. also sg13g2_buf_8 in the tree and 100 um clusters: -0.254 ns (build/flow-a2), which the flow keeps;
  3. sg13g2_buf_16 as root and tree buffer with one clustering level: -0.261 ns (build/flow-a3).

  No setting of the flow removes the tree, whose two levels alone take 0.32 ns at slow. The row stays open.
  A fix has to come from the decoder, whose delayed clock could be taken from the block's tree or lengthened
  by its insertion delay, and the decoder bench would then have to show the new margin.

Model and production trim
~~~~~~~~~~~~~~~~~~~~~~~~~

The model and its block benches are under The design, Read-path model and production trim.

Results at the locked corners (clean-clone CI run, build/signoff/hakea/spec/model).
The model's error against the read-path deck at each corner is the row model_bitline (the datasheet, Rows of the
specification). The StrongARM's offset is the sigma of the sense_offset bench over the model's 24 seeds on the drawn
leaf.

.. list-table::
   :header-rows: 1

   * - Corner
     - Die code
     - Model at SAE
     - Read-path deck, 1 / 0
     - StrongARM offset sigma
     - Hold node (nominal)
   * - typical
     - 6
     - 58.4 mV
     - 53.4 / 52.6 mV
     - 11.86 mV
     - 0.02 mV
   * - slow
     - 7
     - 59.8 mV
     - 52.8 / 56.9 mV
     - 8.70 mV
     - 156.2 mV
   * - fast
     - 6
     - 74.0 mV
     - 70.7 / 70.1 mV
     - 15.00 mV
     - 0.03 mV
   * - sf
     - 8
     - 38.6 mV
     - 38.0 / 37.6 mV
     - 11.95 mV
     - 1.1 mV
   * - fs
     - 4
     - 57.6 mV
     - 52.1 / 53.1 mV
     - 8.94 mV
     - 0.2 mV

The model runs in about two minutes a corner with its 24 sense_offset seeds (the five corners side by side in a
signoff run on a clean clone, beside the pattern runs, from the first file of a corner's folder to its last).

- **The sensed side alone came out twice the transistors.** A model of the sensed bitline fed by the cell's
  read current at DC gave 66 mV against 35 mV at typical, code 5 (88 %). The boost lifts the low node to about
  0.2 V before the wordline rises, because the high node lags the cell supply, and that node then feeds the
  reference bitline through its own access device. The model now has both sides.
- **Reference side with a short probe.** With the lifted node emptying into the reference bitline, and its
  capacitance from a 1 uA probe of 0.2 ns, the error was 13.3 % at typical and 4.3 % at fast but 43, 32 and 34 %
  at slow, sf and fs (codes 5, 7, 5, 8, 3).
- **Four nodes, the column's kick, and a probe as long as the read.** The column select and the release of the
  predischarge leave both sensed nodes 25 to 30 mV under ground, which the cells' currents recover first; the
  storage nodes follow the boosted row less the charge that the read takes. With the 0.2 ns probe (4.0 fF) the
  error was still 15.8 % at typical and 31 % at slow, and the reference side came out about 8 mV short at
  typical. The low node's capacitance over a whole read is larger than over 0.2 ns, because the other node
  answers through the pull-up's gate; a 0.2 uA probe held for the read's development gives 4.3 fF, and every
  corner is then within 14 %.
- **Low node off the sweep at fast.** The hold deck took the pull-up's current from VRET, which at ff and 85 C
  carries the n-well's junction leakage as well, so the two leakages never balanced between ground and VRET.
  The pull-up side is now what flows into the node less what the bitline takes.
- **The critical-path deck's flops.** signoff adds the kit's standard cells only to plain decks, so the trim
  window bench includes the kit's standard-cell netlist itself.

The trim's rule is under The design, Read-path model and production trim. Its edges and codes at each process, with
the critical-path deck at the chosen codes at trim_tt, trim_ss and trim_ff (build/trim-confirm, and again in the
clean-clone CI run):

.. list-table::
   :header-rows: 1

   * - Process
     - Lowest code that reads (model)
     - Highest intact code (model)
     - Die code
     - Critical path at 27 C, 1.2 V
   * - tt
     - 6
     - 6
     - 6
     - 4.71 ns, no error, no flip
   * - ss
     - 7
     - 6
     - 7
     - 5.07 ns, no error, no flip
   * - ff
     - 6
     - 6
     - 6
     - 3.75 ns, no error, no flip
   * - sf
     - 8
     - 8
     - 8
     - not run
   * - fs
     - 4
     - 4
     - 4
     - not run

These replace the codes that the read-window map chose on transistors (5, 7, 5, 8, 3). The confirmation at
ss reads in 5.07 ns where the model put code 7 at 4.77 ns.

The trim window bench (``trim``, ``python3 -m model window``) takes the die's code from ``benches/trim_code.inc``
at each of the row's 40 combinations of corner, temperature end, VDD end and VRET end. A code passes on
transistors when the critical-path deck reads both words within 5 ns with no error and no flip, and when the
nominal cell keeps a positive static read margin at that code's generator level with its row at VDD (the
critical-path reads flip no cell at any code, tables/window.txt, so the static margin is the stricter test).
The bench tests the die's code and walks outward one code a side at a time, the static margin before the
critical path, until the first code fails on either side, and prints how many codes separate the die's code from
the nearer edge, negative where the die's code lies outside the window. The farther edge is not sought.

- **Trim window at low VDD.** At 1.08 V the window moves up by two to four codes from 27 C and 1.2 V, and at the
  slow corner it is empty at both temperature ends: at -40 C code 9 is the lowest that reads and code 8 the
  highest that keeps the margin, and at 85 C code 12 is the lowest that reads. No single code of a slow die can
  pass there, for the same reason that read access misses at slow. Runs of the bench: codes 6, 7, 5, 8, 4
  (the first model): 18 of 40 below 0, worst -5 at slow, 85 C, 1.08 V (build/sim-trim, 52 CPU-minutes for the
  40 runs, 115 critical-path runs); the slow die's code raised from 7 to 9 in a copy: slow's eight
  combinations from -3 to 1, six below 0 (build/att3 in the copy). The figures of the final codes are the row
  trim_window (the datasheet, Rows of the specification).
- **Trim window cost.** Each combination needs a critical-path run of about 27 s for the die's code and one for
  each code below it down to the nearer edge, and up to six where the window lies above the die's code. The 40
  combinations took about 50 CPU-minutes when the bench walked down to the lower edge every time; with the walk
  stopped at the nearer edge the eight combinations of the fast corner took 22 critical-path runs and 1073
  CPU-seconds beside eight to eleven other runs, with the same margins as before (``signoff sim`` of trim at fast on
  28 December, outside the project). The aim was 20 CPU-minutes for all 40. A shorter critical-path deck would be
  the lever; it was not tried.

The second circuit fault, ``tests/faults/tap_string_foot_on_tap8.patch``, joins the generator's foot resistor to
tap8 instead of tap0, so codes 0 to 8 share one level. It is caught by wlgen_step (12.7 to 17.9 mV against at
least 20 mV at the five corners, wlrange in a patched copy and the clean-clone CI run) and by model_bitline (up to
188 % at sf, three corners outside, CI run): in a patched copy the model's
levels of codes 0 to 8 all read 362.7 mV at typical, its midway code moved from 6 to 12, and the die's code 6 read
3.6 mV in the model against 2.9 and 1.9 mV on transistors with one wrong read (83 % at typical, 36 % at slow).

Mode changes
~~~~~~~~~~~~

The mode changes of the design review (L3, L4, W4 and W5) have their own decks. The three whole-macro decks
(``benches/clock_stopped.sp``, ``sleep_withdrawn.sp`` and ``vret_alternating.sp``) use the supply model, options and
step cap of the other whole-macro decks (The design, Whole-macro benches, the supply model and simulation time), and
the same two words (0x5a in word 5, 0xa5 in word 10). They sit in ``signoff/extra/modes.toml`` and run outside CI
(``make modes``), because each takes 16 to 30 minutes on one thread. The supply-block deck
(``benches/wake_boost.sp``) takes about 25 s a corner and is part of ``signoff/hakea.toml``. A read counts in the
whole-macro decks only where READY is high just before its clock edge, and every such read is checked. Figures are
schematic, with the two drawn leaves extracted in the whole-macro runs. Run times are wall-clock times of
``signoff sim`` with one ngspice thread, beside two or three other runs on the same machine.

*CLK stopped after SLEEP (L3).* SLEEP rises before edge 13, CLK falls after edge 13 and stays low for 310 ns,
then runs again from edge 29, and SLEEP falls before edge 41. While CLK was stopped the SLEEP synchronizer had
taken only its first stage, so the macro stayed in its idle state with READY high, vddp at 1.199 V and RET at
27 uV. Three edges after CLK returned, GATE set RET (62.8 ns after the restart edge) and PORB fell 131.3 ns after
it, with vddp down to 1.2 mV. The wake-up raised READY 111.2 ns after SLEEP fell, and the 7 reads that followed
had no wrong bit (clock_stopped, typical, build/modes/clock_stopped-typical, 19.0 minutes). The periphery
therefore stays powered until CLK returns, as the pin table allows, and the data are kept.

*SLEEP withdrawn at the edge that raises GATE (L4).* SLEEP rises before edge 13, so GATE rises at edge 17 (The
design, Sequencer). The first run put the fall of SLEEP on edge 17 and found GATE 0.25 ns after the edge at typical
and 0.35 ns at slow. The deck now withdraws SLEEP so that it crosses half of VDD at the pin with GATE (skew 0.2 ns
at typical, 0.3 ns at slow), and later skews run with ``--at skew=``. The set-dominant RET latch needs GATE and
SLEEP high together for longer than these overlaps, so RET never set up to 1.5 ns after GATE, the sequencer went
from its gated state through the five-cycle rearm count, and READY rose about 160 ns after SLEEP fell. Where RET
set, it now holds until PORB has fallen (case V1), so every later withdrawal ran through the reset and the wake
count. The runs below are with the present latch and a 100 ps step cap, 22 to 25 minutes each.

.. list-table::
   :header-rows: 1

   * - Corner, skew
     - SLEEP after GATE (ns)
     - Highest RET (V)
     - vddp as SLEEP falls (V)
     - PORB fell
     - READY after SLEEP (ns)
     - Reads, wrong bits
     - Run (build/final/)
   * - typical, 0.2 ns
     - 0.004
     - 0.011
     - 1.186
     - no
     - 161.0
     - 13, 0
     - sw-typ
   * - typical, 1.5 ns
     - 1.303
     - 0.255
     - 1.198
     - no
     - 159.7
     - 13, 0
     - sw-typ
   * - typical, 20 ns
     - 19.80
     - 1.221
     - 1.202
     - yes
     - 181.2
     - 11, 0
     - sw-typ
   * - typical, 60 ns
     - 59.80
     - 1.221
     - 0.814
     - yes
     - 141.2
     - 11, 0
     - sw-typ
   * - slow, 0.3 ns
     - -0.002
     - 0.008
     - 1.069
     - no
     - 161.8
     - 13, 0
     - sw-aligned
   * - slow, 70 to 143 ns
     - 69.7 to 142.7
     - 1.096
     - 1.063 to 0.537
     - yes
     - 272.1 to 199.1
     - 4 each, 0
     - sw-slow
   * - slow, 160 to 200 ns
     - 159.7 to 199.7
     - 1.095
     - 0.434 to 0.197
     - yes
     - 182.1 to 142.1
     - 4 each, 0
     - sw-slow-late

A read counts only where it changed every output bit. The one read left out in each run is the first after READY
returns, where four of DOUT's bits already held the value that it reads.

- **A late withdrawal stopped the transient.** With SLEEP 60 ns after GATE at typical the first run stopped with
  "timestep too small" at node vdd 16.8 ns after SLEEP fell, while vddp ramped again from 0.48 V. This is the
  event of the power-up stops (Simulation time and transient stops). A copy with the step capped at 100 ps ran
  through in 18.3 minutes (build/modes/sw60-tmax100), so the deck capped the step at 100 ps for skews above 10 ns.
  A copy with reltol 1e-4 was stopped unfinished after 22 minutes to free the core.
- **The aligned withdrawal stopped as well.** With the present latch and the 200 ps cap, the run at typical with
  SLEEP aligned to GATE stopped with "timestep too small" at 664.0 ns, at a read after the rearm count, while the
  same skew at slow ran through (build/final/sw-aligned). The deck now caps the step at 100 ps at every skew, and
  the runs in the table are with that cap.

*Alternating reads from a VRET that only sources (W4).* At the fast corner the deck reads the two words in turn
for 24 cycles, writes them six times with the opposite data each time (every write flips eight cells at VRET),
and reads them back. Over the last twenty reads the net current into the VRET pin was +1.31 uA, and over the
writes +2.22 uA, so the macro stayed a load and the regulator kept sourcing. VRET stayed between 0.84999 and
0.85027 V, 0.27 mV above its setting at most, and it was at 0.85009 V both at the first and at the last of the
twenty reads. No bit of the 28 reads was wrong (vret_alternating, fast, build/modes/vret_alternating-fast, 30.4
minutes). The review took a 2 uA bleeder against 45 fC a boost. The bleeder's current at ff, 85 C and 1.32 V is
under The design, Supply block, so about 1.8 uA of boost return is left over. The deck now also has an idle cycle
and a priming read, so that every counted read changes every bit, and it runs at VDD 1.32 V and VRET 0.75 V at sf
and fast as well (Review of the built macro, V6).

*Row boost at mid-rail during a wake-up (W5).* The supply block starts in retention, SLEEP falls at 100 ns, and
until PORB passes a fifth of VDD the boost input of row 1 is held at half of VDD and that of row 2 at half of
vddp, while the other inputs take their reset levels. Between the fall of SLEEP and PORB the charge pushed from
the block into VRET was at most 0.055 fC (fast), both rows stayed within 0.83 mV of VRET, and the gate of their
VDD switches stayed within 57 mV of VDD (wake_boost, five corners, build/modes/wake_boost). The row block is
``ret | !porb``, so the request and pdd stacks stay cut until PORB, and VDD does not reach the row or VRET.

- **The VRET rise read the start from .ic.** The first version of the wake_boost deck measured VRET's rise
  against the corner's setting and gave 1.3 mV at typical, all of it from the start, where the initial
  conditions lift VRET by about 1.3 mV and only the bleeder can take it down. The deck now measures the rise
  from VRET's level as SLEEP falls, and the row supply against VRET itself.
- **What the row_held row catches.** In copies of the five corners' runs with the row block taken from RET
  alone (PORB left out of its NAND), the two rows rose 239 to 483 mV above VRET before PORB, the VDD switch gate
  fell to 0 V (0.18 V at slow), and the charge into VRET stayed at 0.009 to 0.34 fC, because the pret interlock
  kept the VRET switch off. So wake_boost_row_held (20 mV) catches that slip and wake_boost_midrail (1 fC) does
  not. Both are rows of ``signoff/hakea.toml``.

Review of the built macro
~~~~~~~~~~~~~~~~~~~~~~~~~

A review of the landed macro (design review, cases V1 to V7) read the netlists, the benches, the sequencer and the
documents. It found two circuit faults, a bench that could not see a read that did not happen, and a retention
figure that left out the pins.

- **A late withdrawal of SLEEP left the logic unreset (V1).** RET cleared as soon as SLEEP fell, and the sequencer
  went from its gated state to the rearm count with no reset. At slow, with SLEEP withdrawn 70 to 110 ns after
  GATE, vddp stopped between 0.65 and 0.37 V, above PORB's falling trip (0.32 V at -40 C), while CLK kept
  clocking the logic. The latch now holds RET until SLEEP is low and PORB has fallen (ret = gate & sleep | ret &
  (sleep | porb)), so a power-down once started always ends in a reset. At slow with SLEEP withdrawn 70, 90, 110,
  122 and 143 ns after GATE, vddp stood at 1.06, 0.92, 0.77, 0.68 and 0.54 V as SLEEP fell, PORB fell 197 to
  201 ns after GATE in every run, READY came back 199 to 272 ns after SLEEP, and each run checked 4 reads with no
  wrong bit (sleep_withdrawn, build/final/sw-slow, 22 minutes a run). At 160, 175 and 200 ns, where vddp (0.43, 0.34
  and 0.20 V) passes the detector's falling trip, the result was the same, with READY back 182, 167 and 142 ns
  after SLEEP (build/final/sw-slow-late). The logic bench now drives
  PORB from a model of the latch and the detector and fails a wake-up that does not pass through reset.
- **The pattern passed a read that did not happen (V2).** The words went 1 0 0 1 in address order, so 15 of the
  32 reads in a pass followed a read of the same value, and the sense amplifier's latch kept its last result. The
  words now go 0 1 3 2 4 5 7 6 (1 0 2 3 in the inverse pass), so every read flips every output bit, and the first
  eight words of each pass are read again at its end, so that a read that disturbs its own cell shows. The first
  read of the pattern finds DOUT already high and so cannot show a stale output, but its word is read again after
  a read of zeros at the end of the pass (reads_unchanged 1 in every run). The deck (``benches/pattern_walk.sp``,
  stimulus from ``benches/gen_pattern.py``) runs 154 cycles against 138. At typical it took 1.15 times the CPU
  time of the address-order deck, run side by side (5754 against 5012 s, 37,871 against 33,427 time points, 0
  wrong bits, build/pat-typ), and it gave 0 wrong bits at slow (build/pc/pattern). At the fast corner it does not
  fit in CI's time (Simulation time and transient stops, The walked pattern over CI's time), so it runs outside CI
  and the function rows of CI keep the address-order deck. The
  other whole-macro decks count a read only where every output bit changed. The wakeup deck's old check had
  counted the first read after READY, which left DOUT as it was. With the new check t_wake at slow is 176.4 ns
  against 156.4 ns (wakeup, slow, build/wake-slow), still within 200 ns.
- **Rows boosted at a power-down (V3).** The header cut vddp as soon as RET set, while each row's blockb was still
  high on its 7 x 7 um capacitor, so the collapsing logic's boost outputs could still request a boost. A row's
  supply rose 268 to 521 mV above VRET at the five corners and 618.9 mV at sf with VDD 1.32 V and VRET 0.75 V. The
  header gate and the vddp discharge now wait for a replica of the row block inverter with a 9 x 9 um capacitor,
  which falls after every row's blockb. power_down_rows_held judges the rise at five corners (at most 20 mV):
  0.03 to 0.26 mV, and at most 0.46 mV at the twenty crossings of the supply ranges (``make crossings``,
  build/crossings/supply).
- **The discharge on the header gate alone stopped the whole-macro decks.** The first cut of that fix gated the
  discharge by the header gate alone, which is not low until the header driver has come up at the first
  power-up. The whole-macro decks then stopped with "timestep too small" at PORB's rise. The cause was not traced
  further. RET is back in the stack, in series with the header gate, which keeps the discharge off through the
  power-up and turns it off at once on a wake-up.
- **The TRIM rule allowed a change during the last read (V4).** READY falls on the edge that registers the last
  access, which runs in the next cycle on the generator. The rule now lets TRIM change only from the second edge
  after READY has fallen, the edge that gates the periphery (README, Pins), and the logic bench checks that the
  generator is off with no access in that window.
- **The retention figure left out the pins (V5).** The retention deck toggled ADDR and DIN through retention and
  sampled 10 ns after an address edge, so the 86.6 nA seen in the vddp discharge device was displacement current
  from those pins. TRIM drove thin-oxide gates of the unpowered generator, and clampv two thin-oxide NOR inputs of
  the decoder. With the pins still and counted, the figure was 505.4 pA a bit (pins 15.64 nA, build/ret-fast-before).
  TRIM and clampv now enter through thick-oxide inverters on vddp, and the figure is 485.8 pA a bit, 10.75 nA of it
  from the pins, mostly CLK held high (7.15 nA), and 444.3 pA a bit with every pin low (build/ret-fast,
  build/ret-fast-low). The discharge device then carries 21.6 nA, the leakage of the gated periphery into vddp:
  header 5.89, logic 5.49, generator 4.61, column slices 4.55, decoder 0.69 and sense amplifiers 0.08 nA.
- **The bleeder at VDD 1.32 V and VRET 0.75 V (V6).** The review set the bleeder's 2.45 uA at sf against about
  2.7 uA of boost return with a read every cycle. vret_alternating at that crossing gave a net load of +0.25 uA at
  sf and +0.92 uA at fast over twenty reads, VRET at most 0.34 mV above 0.75 V, and no wrong bit
  (build/vret-sf-cross, build/vret-fast-cross, 30 and 34 minutes), so the bleeder stays as it is.
- **Set-up on a fresh machine (V7).** Only ``.ci/run`` installed the Python packages, so ``make typ`` stopped at
  once without gdstk. Every make target now runs ``scripts/setup.sh``, and ``make typ`` runs the pattern at
  typical alone.

Sense offset under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first StrongARM was sized for the offset of its pair alone, about 3.5 mV by hand and 5.2 and 6.8 mV at typical and
fast in the model, which took it from one side of the pair. The read path under mismatch had been run at slow only,
where the swing is largest.

- **A wrong read at fast.** readpath_mismatch, 200 samples at typical and at fast on the drawn leaves, gave one wrong
  read at fast (sample 79) and none at typical (build/old/run). The sense_offset bench (one StrongARM with every
  device's mismatch, its inputs found by successive approximation, SAE from the decoder's inverter) gave a sigma of
  13.46 mV at typical and 17.79 mV at fast drawn, and 14.42 and 19.23 mV on the schematic (200 samples each).
- **Cause.** The inputs sit near ground, so the pair runs at a VSG near VDD with gm/ID about 2, and the latch devices'
  offset is hardly divided by the pair's gain. The StrongARM alone at fast (schematic, 32 draws a group, every other
  device without mismatch) gave 13.3 mV from the latch PMOS, 11.1 from the latch NMOS, 7.3 from the pair, 4.2 from
  the output latch, 3.2 from the resets and 2.0 from the tail. The NOR latch on outa and outb loaded them by its
  state: without mismatch the offset was -3.25 mV after a stored 0 and +2.25 mV after a stored 1. An 8-finger variant
  gave 5.7 mV with its inputs at 0.5 V against 12.9 mV at 0.05 V.
- **Attempts.** The StrongARM alone at fast (schematic, 48 to 64 draws, each amplifier with its own inverter on SAE,
  exploration decks in build/explore that are not part of the project), with the decision time of the
  sense_decision bench at slow on the schematic against its 0.4 ns:

  .. list-table::
     :header-rows: 1

     * - Change
       - Offset sigma at fast
       - Decision at slow
       - Outcome
     * - pair of 8 and 16 fingers a side
       - 9.7 and 7.6 mV
       - 0.42 and 0.40 ns
       - sensed node 31.5 and 41.4 fF against 27 fF
     * - current-limited tail, pair in moderate inversion
       - 4.0 to 5.9 mV
       - 0.84 ns or later
       - too slow
     * - latch PMOS 1.5 to 6 um at 0.2 to 0.3 um
       - 16.5 to 36 mV
       - 0.40 to 0.58 ns
       - worse, the slower outputs let the NMOS latch count more
     * - weak tail with a delayed strong one
       - 9.0 to 11.1 mV
       - 0.45 to 0.58 ns
       - too slow
     * - thick-oxide pair
       - 7.4 to 11.5 mV
       - 0.57 to 0.63 ns
       - too slow
     * - linear capacitors on mida and midb
       - 12.7 to 16.3 mV
       - 0.37 to 0.50 ns
       - small gain for the time
     * - NMOS gate capacitors on mida and midb, buffered NAND latch (landed)
       - 11.7 mV
       - 0.36 ns
       - landed; 11.1 and 10.8 mV with 1.5 and 2 um capacitors at 0.40 and 0.44 ns

- **Fix.** The amplifier of The design, Sense amplifier. The gate capacitors engage at the NMOS threshold, so they act
  most at ff and 85 C and least at ss and -40 C. The sense timer's detector (The design, Decoder, wordline drivers and
  sense timer) adds 17 % of swing at fast for 0.06 ns at slow. With the timer's old 6 um cap the model's trim moved
  tt, ss and fs up a code for access at 27 C and 1.2 V, and with the old inverter it moved ff and sf up for read
  yield; with the detector and a 5.6 um cap it keeps the die codes.
- **Results on the drawn leaves.** sense_offset (100 samples): 10.05, 7.98, 12.99, 10.31 and 7.98 mV at typical,
  slow, fast, sf and fs (build/fin-rpm), against 12 mV, five sigmas in the smallest swing that the timer sets, so the
  fast corner is still over by 1 mV (``signoff/pending``). readpath_mismatch: no wrong read in 1000 (200 samples at each
  of the five corners, build/fin-rpm). The model's offset from 24 seeds is 11.86, 10.37, 12.82, 12.34 and
  10.92 mV at the trim corners, and make trim gives the codes 6, 7, 6, 8 and 4 again (build/trim). The critical-path
  deck at slow reads in 6.57 ns at -40 C and 8.86 ns at 85 C (build/fin-cp-slow), against 6.53 and 8.44 ns before;
  at 85 C the detector's lower trip adds most of the 0.42 ns. The same later read at 85 C costs the trim window a
  code there (trim_window, clean-clone CI run): at 1.32 V slow and fs moved from 0 to -1, and at 1.08 V the fast
  corner, where the row held, moved from 0 to -1, its die's code 6 reading in 5.47 ns where code 7 reads in
  4.66 ns. Not fixed (``signoff/pending``, trim_window); 22 of the 40 combinations are below 0.
- **The whole macro with mismatch still loses a bit on one die in three.** ``make function_mismatch`` ran the
  address-order pattern with every device's mismatch drawn, dies 1 to 3 at typical and at fast (build/function_mismatch,
  65 to 95 minutes a run). Dies 2 and 3 read right at fast and die 2 at typical. Die 3 at typical stopped with
  "timestep too small" at 844 ns, and its rerun with a 100 ps step was stopped unfinished to free the machine. Die 1
  lost word 16 bit 1 in the inverse pass at typical and at fast, and word 21 bit 6 in the first pass at fast. Reruns
  of die 1 that saved the column and the cell (build/die-typ1, build/die-fast1) show that the first cell was written
  and held its 0, and that its differential at SAE was -1.9 mV against 53.6 mV mean and 17.4 mV sigma over 50 reads
  of that sense amplifier at typical. One weak access device lost it, and no sense amplifier could have read it. The
  second gave 14.2 mV the right way, against 49.0 mV mean and 17.3 mV sigma over 23 reads at fast, and the
  StrongARM's offset took it. The read is budgeted at the -3 sigma cell (design review, B1), while a die has 512
  access devices, and the whole macro develops less than the read-path deck (49 against 63 mV mean at fast). The
  model's die read yield of 0.9985 at tt code 6 is therefore optimistic about the read current's tail. Not fixed here
  (``signoff/pending``, die_reads): more swing costs access time at the trim's conditions, where ss and fs sit within
  61 and 30 ps of 5 ns at their codes, and the access device's size also sets hold and retention.

Bitline hold (tried, not landed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The read-path mismatch deck at typical, in a copy that also printed each bitline at SAE (200 samples, build/rpm-typ
in a worktree of the design before the hold), gave a differential of 59.8 mV mean and 14.3 mV sigma: the sensed side
91.6 mV with 14.9 mV sigma, the reference side 32.5 mV with 1.7 mV. The two reads of a sample were correlated by 0.06
only, so the timer's own spread (0.22 ns in 2.82 ns) is a small part.

- **The sensed bitline behaves as a source follower.** It rises towards VWL less the access device's threshold, so the
  device's threshold spread shows in volts and does not grow with time. With an 8 um timer cap (100 samples,
  build/rpm-typ-cap8) the differential was 82.1 mV with 15.1 mV sigma, for SAE 2.11 ns later; with code 7 at typical
  (100 samples, build/rpm-typ-code7) 67.5 mV with 13.9 mV, where the model gives a flip chance of 1.0e-4 a bit. The
  access device's size is held by retention: 0.3/0.13 leaks 405 pA of the 500 pA a bit at ff and 85 C, 0.6/0.13 783
  pA, and every longer device more (tables/off_current.txt).
- **The reference bitline took the boost's lift.** On the critical path at typical (a copy of the run that wrote
  waveforms, kept outside the project) the boost lifted the low node to 0.25 V before the wordline rose, through the
  gate of the high node's on pull-up, a thick-oxide 1/0.8 um device, and the wordline then drained that charge onto
  the reference bitline: 35 mV of it by SAE at typical and 50 mV at ff and 85 C, all taken off the differential.
- **Tried.** A bitline hold in the decoder (a change that was reverted and did not land): a read's column held its
  bitlines at ground until five delay stages (L 0.25 um) after the read wordline enable, so the lift drained to
  ground, and the timer started at the end of the hold, with a plain inverter in place of the detector and a 4.9 um
  cap. Copies of the critical-path runs with the decoder edited (kept outside the project; die codes, access time and
  the smaller differential of the two reads):

  .. list-table::
     :header-rows: 1

     * - Hold and timer
       - typical
       - fast (1.32 V)
       - ff, 85 C, 1.08 V
       - slow, -40 C
       - slow, 85 C
     * - no hold, detector, 5.6 um (before)
       - 4.99 ns, 53.4 mV
       - 3.67 ns, 56.1 mV
       - 5.47 ns, 63.7 mV
       - 6.57 ns, 54.7 mV
       - 8.86 ns, 55.8 mV
     * - one stage, timer on the enable
       - 5.01 ns, 57.8 mV
       - 3.68 ns, 62.9 mV
       - 5.49 ns, 67.4 mV
       - 6.59 ns, 56.2 mV
       - 8.88 ns, 58.4 mV
     * - one stage, detector, 5.2 um
       - 4.84 ns, 55.6 mV
       - 3.58 ns, 60.9 mV
       - 5.29 ns, 64.8 mV
       - 6.41 ns, 53.9 mV
       - 8.50 ns, 55.7 mV
     * - one stage, inverter, 5.8 um
       - 4.69 ns, 52.9 mV
       - 3.33 ns, 53.5 mV
       - 4.97 ns, 59.6 mV
       - 6.52 ns, 55.5 mV
       - 8.41 ns, 55.0 mV
     * - five stages, inverter, 4.8 um
       - 4.56 ns, 56.1 mV
       - 3.35 ns, 60.3 mV
       - 4.86 ns, 58.2 mV
       - 6.34 ns, 55.1 mV
       - 7.91 ns, 54.3 mV
     * - five stages, inverter, 4.9 um (the one tried; critpath, build/h-cp, h-cps85, h-cpf108)
       - 4.62 ns, 57.5 mV
       - 3.38 ns, 61.8 mV
       - 4.92 ns, 59.5 mV
       - 6.42 ns, 56.3 mV
       - 8.02 ns, 55.5 mV

  A longer hold bought more differential for its time than a longer timer, and with the detector the fast die could
  not read within 5 ns at 85 C and 1.08 V without a smaller swing at typical than before.
- **Block results.** readpath_mismatch (200 samples, drawn leaves): typical 67.3 mV mean and 13.2 mV sigma (mean over
  sigma 5.1, was 4.2), lowest 27.4 mV (build/rpm-typ-hold in the worktree); fast 61.3 and 11.1 mV, lowest 29.7 mV
  (build/h-rpm-fast); sf 58.7 and 13.3 mV, lowest 21.7 mV (build/h-rpm-sf); no wrong read in 1200. The smallest
  nominal swing was 59.1 mV at sf (readpath_mismatch, nominal), which would have tightened the sense_offset row's
  bound, five sigmas in it, to 11.8 mV. The decoder's read order held at the five corners, with the release between
  the wordline and SAE, and the fast corner's trim window came back to 0 at 85 C and 1.08 V (trim bench, fast, 6 of
  the 8 combinations before it was stopped, build/h-trimw).
- **The model with the hold.** The read-path deck held its bitlines as the decoder did, and the model kept them at
  ground until the column select, with the select's kick applied there. The deck's high node sags about 0.15 V while
  the hold drains it and then recovers, and the recovery lifts the low node again through the on pull-up's gate, which
  the model does not have: its reference bitline stayed at the kicked level (-10.6 mV at SAE, trim_tt) where the
  deck's came back to +1.0 mV (a copy of the model's read-path run that saved both bitlines), and it read 14 to 17 %
  high at the trim corners, against 11.0 and 12.5 % at tt and sf before the hold (build/oldtrim in a worktree of the
  design before). With the low node following the high node, by 0.32 to 0.43 of its movement at the locked corners,
  from a 0.5 uA probe on a third cell's high node in the boost bench (a 2 uA probe tipped that cell at ss and -40 C),
  the model read 12.0 to 15.2 % high. The rest came from the deck letting go of the predischarge 0.1 ns before the
  select, a piece of bitline that the model does not have; with the deck letting go of both together, as the sensecap
  bench does, the model read 8.6 to 12.2 % high at the five trim corners (build/trim) and 7.5 to 11.4 % at the five
  locked corners (build/h-model2), against 13.4 % at most now.
- **Die reads with the hold.** Against the cell's spread and the StrongARM's offset together an access device's
  differential at SAE was 4.06 sigmas at typical, 3.59 at fast and 3.49 at sf with the hold (3.43 at typical without
  it), so a die of 512 access devices would read a bit wrong with a chance of about 1, 8 and 12 % (readpath_mismatch
  figures above with the sense_offset sigmas). One die in a hundred at fast needs about 70 mV at SAE, about 0.2 ns
  more at 1.32 V and 0.3 ns more at 85 C and 1.08 V with a larger timer cap (critpath copies), where the fast die read
  in 4.92 ns. Dies 1 and 2 of the whole macro at fast with the hold ran beside a CI run and were stopped unfinished by
  the bench's 150-minute limit (build/die1-hold); the decoder's new devices come before the array in the netlist, so
  their draws were not those of the earlier dies. The row stays open (``signoff/pending``, die_reads).
- **Not landed: the whole macro broke.** In the clean-clone CI run of the design with the hold the address-order
  pattern at typical stopped with "timestep too small" at 1.324 us (trouble with node vdd), and the patterns at slow,
  fast, sf and fs had not finished when the bench's 120-minute limit stopped them, after more than 100 CPU-minutes
  each (the machine also carried the two die runs above for the first 78 minutes). The cause was not found in the time
  left, so the change was reverted, and the design is that of the sections above. Next: the typical pattern's stop at
  1.324 us with the hold, and the whole-macro patterns' run time with it.
- **The trim's tie.** With the hold the model's fast window at 27 C and 1.2 V widened to codes 5 and 6 (code 5 reads
  in 4.14 ns with a die read yield of 0.995), and the midpoint rounded down gave code 5, which reads in 5.69 ns at 85
  C and 1.08 V against 4.92 ns for code 6 (critpath, build/h-cpf108c). Taking the upper of two middle codes, for the
  reason that the trim already takes the lowest code that reads where the edges cross, kept the codes 6, 7, 6, 8 and
  4. That rule went out with the revert: the model's trim rounds down, and its fast window is 6 to 6 without the
  hold.

Clean-clone CI with the model, the trim and the flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone with an empty HOME (8 cores), after the StrongARM's redesign and with the pattern's 100
ps cap at slow, finished green in 98 minutes wall (1:37:31) and 11.4 CPU-hours (680.6 minutes of user time and 4.1 of
system time in its children), within CI's 120 minutes and just within the 100 that we aim for; its first 18 minutes
ran beside two other simulations. ``make trim`` gave the committed codes again. signoff run hakea: OPEN, with only the
pending rows failing (28 of 34 items, four faults caught); hakea_column: SIGNOFF PASS. The spec stage took 5274 s, set
by the patterns at fast and slow, both with the 100 ps cap, and the fault stage 385 s after it. The CI run before it,
of the same design with 200 ps at slow, failed after 98 minutes (5902 s) because the slow pattern stopped in its
power-up (Simulation time and transient stops). The run after the review of the built macro took 109 minutes (1:48:49,
12.5 CPU-hours), and the one before the review 86 minutes (5157 s, 9.8 CPU-hours); the load of the machine beside each
run differed. On the CI machine this design took 91 minutes (5477 s) once, and the next run, with changes to the
documents alone, had not finished when CI's 120 minutes ran out, so the time moves with the machine by more than a
quarter. By their run times the five patterns take about half of the CPU time, and the levers tried against them are
under Simulation time and transient stops. A clean-clone run of the same design on this machine on 28 December, with
nothing else running, did not finish: ``make trim`` took 10 minutes, and the five patterns were stopped by the bench's
120-minute limit after 119 CPU-minutes each. A Newton iteration of the pattern took 57.6 ms in the charge-tolerance
copies of that morning (3342 s for 58,034), against 39.3 ms in the earlier lever table (2563 s for 65,218) at a
similar load, so the machine itself ran about 1.5 times slower than before. After the changes under Simulation time
and transient stops (the pattern whole, ``make trim_codes`` beside the signoff run, step caps on three block decks)
the CI machine ran the design green in 6348 s (106 minutes), within CI's 120 minutes but past the 100 that we aim for;
a clean-clone run here on 29 December with nothing else running was green in 96 minutes (1:35:45, 11.9 CPU-hours, spec
stage 5403 s). The row stays open until the whole-macro decks cost less (``signoff/pending``, ci_time).

- **The trim's codes cost read margin at typical and fs.** With the codes of ``make trim`` (6, 7, 6, 8, 4) the read
  margin's sigma over mean is 0.195 at typical, 0.153 at fast and 0.451 at fs in the CI run above (read_margin, 200
  samples; 0.218, 0.170 and 0.532 in the run after the review), against 0.152, 0.120 and 0.277 at the transistor map's
  codes (5, 5, 3). Where the model's two edges cross, the trim takes the lowest code that reads, and the model's flip
  edge sits one code high at tt. Its 24 draws and its cell supply at VDD rather than through the row switch are the
  likely causes; neither was checked. Not fixed.
- **tables/trim.csv follows the die's code.** The model takes SAE to output from the read-path deck at the die's
  current code, so a second ``make trim`` after a change of code moves the table's access times slightly (ff in
  the CI run, after the code went from 5 to 6). The codes themselves came out the same on the second pass.

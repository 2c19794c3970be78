Design notes
============

Failures met while building the first cut, each with its cause and the fix. Figures name the bench and corner that
showed them.

Cell and array
--------------

- **Low node above 80 mV at sf with a 0.5/0.45 pull-up.** The hold bench (sf, 200 samples) found 2 low nodes above
  the limit, 108 mV worst, because the pull-up's off current at sf and 85 C came within a factor of a few of the access
  device's. The pull-up is now 1.0/0.8, which keeps its on current (6.5 against 6.6 uA at 1.2 V) and leaks about a
  third as much. Worst case 26 mV in 200 samples at sf.
- **Low node above 80 mV at the slow corner.** At -40 C the access device's off current at 50 mV is about 0.3 fA, less
  than the fixed 1e-15 S drain-source conductance that the kit's PSP103 build adds to every device (its ``GMIN``
  define, untouched by ``.option gmin``). The pull-up's share of it, about 0.7 fA from VCELL, lifts the low node to 106
  to 216 mV (hold, slow, 5 samples). A wider or longer access device would break the retention-leakage row at ff. Not
  fixed; the row stays open with this analysis.
- **Butterfly collapsed at code 8.** At 0.69 V on the wordline the 0.3/0.13 access device outdrives the pull-up about
  ten times with grounded bitlines, so the read noise margin was about zero at every corner (read_margin, typical, 200
  samples, mean -14 mV). The typical code is now 3 (0.53 V), which gives 80 mV at SAE in 2 ns (readpath, typical).

Supply block
------------

- **Boost too slow.** Three HV gates in series, each with a slow HV PMOS rising edge, gave 1.7 ns from BOOST to 90 % of
  VCELL. BOOST now enters a 3-input NAND that drives the VDD switch's gate, with a wider VRET-switch pull-up and a
  10 um switch: 1.1 ns at typical and 2.0 ns at slow, still over the 0.5 ns budget.
- **PORB 38 ns after VDDP was good.** The 0.3/4 delay pull-up was too weak. With 0.3/0.7 the delay is 4.8 to 18 ns
  over the corners.
- **PORB's falling trip is low at cold.** The VDDP detector trips at 0.32 V falling at -40 C (0.64 V at the other
  end), so a dip of VDDP to 0.5 V at cold would not reset the logic. Not fixed.
- **Operating point failed at -40 C in the supply bench,** so RET never set and VDDP was up from the start. The bench
  now starts from a full retention state given by ``.ic`` with ``uic``.
- **Hold bench kicked at the first step with ``uic``.** The low node jumped to 0.58 V and never recovered at cold. The
  hold bench now takes a normal operating point with ``.ic``.

Generator and decoder
---------------------

- **Generator droop of 19.9 mV with 1.5 pF.** The wordline with its driver's junctions and gate coupling is 45 to
  55 fF, not 36 fF. The cap_cmim is now 2.5 pF: 6 to 9 mV over the corners (wlgen).
- **Generator settling of 150 to 200 ns on the bias alone.** A start-up charger of about 40 uA now stays on while the
  follower carries less than a third of its bias, sensed through an NMOS mirror: 17 to 36 ns (wlgen, five corners).
- **Top code settling in 139 ns at slow.** The 0.3 um pass gates of the tap tree are weak at mid-rail. At 1 um the top
  code settles in 76 ns.
- **Wordline rise of 0.74 ns at typical.** The read PMOS sits in a well on VDDP, so its body effect leaves little
  overdrive at the low codes. An 8 um NMOS pass device beside it gives 0.18 ns at typical and 0.49 ns at slow (code 3).
- **A wrongly-on read path held the wordline at 0.56 V against the clamp at sf.** The NMOS pass device outdrove the
  3 um clamp. CLAMPV now also turns off the NMOS's gate, and the clamp is 4 um.
- **First decoder far too slow** (boost 1.59 ns, SAE 5.4 ns at typical). The 0.5 um timer stages and the gate depth
  were to blame. Predecode is now one gate from the registers, row and parity are decoded before the clock, and the
  delay chains were retuned: boost 1.05 ns and SAE 3.9 ns at slow (decoder).
- **Spurious boost when CLAMPV fell with CLK high and RD high.** The decoder bench now releases CLAMPV with CLK low.
  In the macro CLAMP falls just after a rising edge, with CLK high, but RD and WR are low on that edge because a
  request is only registered once READY is high. Not yet shown in a whole-macro run.

Read path
---------

- **Read margin spread.** At 200 samples sigma of the margin is 24 to 40 mV, so sigma/mean is 0.28 at slow and 2.1 at
  fs with one code. A wider pull-up raised the nominal margin at fs (58 to 127 mV at 0.55 V with 1 um) but costs hold
  ratio. Not fixed; per-corner codes and a generator that does not rise at cold come first.
- **The generator's level rises at cold** (code 4: 0.560 V at typical, 0.619 V at slow, 0.599 V at fs). It helps the
  slow read and hurts fs. Not fixed.
- **Row boost slow.** VCELL reaches 90 % 1.1 ns after BOOST at typical and 2.0 ns at slow against 0.5 ns, because every
  gate of the row switch is thick-oxide on VDD. Not fixed; it is part of the read_access miss.
- **SAE to DOUT 0.8 to 0.9 ns at slow** against 0.7 ns. The StrongARM takes about 350 ps to resolve 40 mV at -40 C.
  Wider latch and output devices gained 30 ps only.
- **Kickback.** SAE lifts both sensed nodes by about 170 mV in common mode at slow. The differential is kept (43 to
  44 mV, readpath).

Whole macro and benches
-----------------------

- **Retention current of a half-initialized array.** The first retention run wrote only two words and gave 881 pA per
  bit, most of it through the cells' n-wells. A cell that was never written starts with both nodes at ground and,
  with no mismatch, settles half-way (both nodes near 0.78 V) with both pull-ups on. Initial conditions at time zero
  do not help, because the high node discharges into VCELL while VRET ramps. The bench now writes every word before
  SLEEP, and gives 617 pA per bit (fast).
- **Retention current over budget.** Of the 158 nA at fast, about 95 nA is the access devices' off current and about
  45 nA is gate leakage of the LV clamp devices, whose gates sit at VDD in retention (about 0.37 nA per um of width at
  ff and 85 C). Thick-oxide clamps are the planned fix.
- **Co-simulated logic made the pattern slower.** ngspice cuts the truncation tolerance from 7 to 1 whenever XSPICE
  devices are present, which more than doubled the time points, and the co-simulated pattern also stopped with
  "timestep too small" at the slow corner. The pattern keeps the logic as transistors.
- **The pattern takes about 70 minutes.** The whole macro is 4,465 PSP devices, and every model evaluation costs
  about 6 us, so one Newton iteration takes some 26 ms. The 2.8 us pattern at typical ran for 70 minutes with four
  other runs beside it, and 67 minutes at slow in CI, far past the 15 minutes that the plan allowed. The bench has a
  120-minute allowance, and one CI run took 70 minutes and 6.7 CPU-hours.
- **"Timestep too small" at fs and fast.** The pattern stops 964 ns in at fs and 2343 ns in at fast, during the
  reads, with the trouble at node vdd. Not fixed yet.
- **Whole-macro transient at 4.5 minutes per 40 ns.** ngspice caps the internal step at TSTEP when no TMAX is given,
  and the decks asked for 20 ps. With a 100 to 200 ps cap the step follows the truncation error, and the first 40 ns
  took 41 s.
- **A failed measure read as a pass.** A ``meas`` that fails in a control section keeps the vector's old value, so a
  deck whose samples fell outside the run still printed ``read_errors = 0``. Every sample now starts at -1, is counted
  if it stays there, and the figures are withheld when any measure failed.
- **Yosys write_spice gave the wrong pin order.** It takes the port order of the Liberty cells (``CLK D Q RESET_B``)
  and leaves out the supplies, while the kit's SPICE cells are ``Q CLK D RESET_B VDD VSS``. The logic netlist is
  written by ``scripts/netlist_spice.py`` in the kit's SPICE order instead.

Column layout
-------------

The column slice (``hakea_colslice``) and the sense amplifier (``hakea_sense``) are drawn by
``layout/draw_column.py`` with gdstk. ``hakea_column`` places the sense amplifier under the slice, so ``sbl`` and
``sblb`` meet at the common edge. The GDS goes to ``build/layout`` and is never committed; the picture of
``hakea_column`` beside these notes is drawn from it by ``scripts/layout_png.py`` with KLayout's layout view.

*Pitch.* No array layout exists yet, so the column pitch comes from an estimate of the 4T cell. Its widest row is
the cross-coupled pair of 1/0.8 um sg13_hv_pmos pull-ups sharing their VCELL source: 0.34 um for each drain
contact, 0.8 um for each gate and 0.38 um for the shared source, 2.66 um of active in all, and 0.21 um to the
mirrored neighbour inside the row's common n-well, about 2.9 um. The two 0.3/0.13 um access devices and the two
bitlines on Metal2 (0.41 um pitch) fit within that width. We take a column pitch of 3.2 um, which leaves room for the
cross-coupling and the well tie, so each leaf is 6.4 um wide.

*Floorplan.* Both leaves are rows of devices with a routing channel below and above each row. A row holds NMOS or
PMOS only; the PMOS rows of a leaf share one n-well, which overhangs the leaf's sides by 0.15 um and merges with a
neighbour's. Devices that share a diffusion net are drawn as one strip (the mux pair of a column, the
predischarge and clamp pairs, the stacked NAND devices). Each gate is contacted above its row and each diffusion
below it, so a channel holds the gate nets of the row below and the diffusion nets of the row above, on Metal2
tracks that nets share where they do not overlap. Metal1 stubs run straight from the terminals to the tracks.
Nets that reach more than one channel, or a port on the leaf's edge, have a vertical spine on one of fourteen
slots, seven to a column pitch. The sensed nets (the four bitlines, ``sbl`` and ``sblb``, and the StrongARM's
``mida``, ``midb``, ``outa`` and ``outb``) have Metal5 to themselves; every other spine runs on Metal4. Control
inputs and supplies cross the whole width on Metal2, so slices abut.

The slice runs, from the sense amplifier up: the write NANDs and the ``din`` inverter, their PMOS, the write-data
inverters with the write driver and the ``idle`` gate, the write pull-downs with the sensed-node resets, the
``idle`` and select inverters, the PMOS mux, the NMOS mux, predischarge, and the thick-oxide clamps next to the
array. The bitline spines therefore stop at the mux, and only ``sbl`` and ``sblb`` cross the write logic.

*Input pair.* The four 1/0.3 um fingers lie in one row as dummy, A, B, B, A, dummy: a single A finger at each end,
whose tail side faces the dummy, and the two B fingers as one strip on a shared tail between them. Each dummy has
drain, gate and source on ``tail``, so it carries no current and LVS drops it. Every A drain then faces a B drain
across 0.21 um, and ``mida`` and ``midb`` each have two outer diffusions. The other rows are mirror images about
the middle with a and b exchanged, but for the enable and output devices; the a and b nets take mirrored spine
slots, and their tracks in a channel are either mirror images on one track or equal in length and a track apart.

*Checks.* ``signoff run signoff/hakea_column.toml`` (build/signoff/hakea_column) gives zero DRC errors in the kit's
deck on both leaves and an LVS match (44 devices and 15 ports in the slice, 25 devices and 6 ports in the sense
amplifier, whose dummies are dropped). ``scripts/kit_rules.py`` finds LU.b and the wide-metal spacing rules held on both leaves and the
pair. The leaves are 6.40 by 35.33 um and 6.40 by 37.48 um.

*Sensed node.* The schematic gave the slice 1 fF of estimated wire on ``sbl`` and ``sblb``. Magic's extraction puts
3.5 fF on ``bl0``, 7.0 fF on ``sbl`` and 1.9 fF on the sense amplifier's ``sbl``, about 10.5 fF of wiring on the
sensed node of column 0 once the 0.9 fF between ``bl0`` and ``sbl`` is counted once. With a 1 uA current into
``sbl`` and the slope taken between 3.6 and 4.6 ns, the sensecap circuit gives 29.1 fF with the drawn leaves
against 20.2 fF with their schematics (typical), so the drawn node is 2.1 fF over the read budget's 27 fF.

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
     - 0.503
     - 0.853
     - 0.364
     - 0.376
   * - slice_return (ns)
     - 0.5
     - 0.251
     - 0.397
     - 0.192
     - 0.313

SAE to DOUT in the same bench is 1.03, 2.06 and 0.67 ns (typical, slow, fast) against 0.93 ns on the schematic at
slow. The readpath bench at typical (one run each, build/sim-readpath and build/sim-readpath-schematic) gives 41.1 mV
at SAE and 0.954 ns from SAE to DOUT with the extracted leaves, against 62.2 mV and 0.465 ns with their schematics,
with no read or write error in either.

Failures met while drawing:

- **The read of a 0 decided wrong on the first extracted sense amplifier** (sense_decision, slow, 20 mV). Every net
  had its own tracks, packed in left-edge order, so ``outa`` and ``outb`` ran side by side in five channels with
  4.3 fF between them, and ``mida`` carried 3 fF more than ``midb``. The a and b nets now take mirrored slots, and a
  pair's tracks are mirror images on one track or a track apart. The outputs came down to about 9 fF each and both
  reads decide right, at 0.85 ns.
- **Dummies on vddp loaded only one side of the input pair.** With A B B A as two strips and vddp dummies at the
  ends, the outer A drains faced the dummies (1.8 fF to vddp against 0.4 fF on ``midb``). The dummies now sit on
  ``tail``, at the outside of single A fingers, so each A drain faces a B drain.
- **Spines ran out of slots in the slice** where the bitlines start at the mux and the write logic's nets end. Only
  the sensed nets stay on their own metal, and other spines move to Metal4; the select inverters have a row of
  their own below the mux.
- **Metal3 landing pads 0.28 um wide broke M3.b** where two Metal4 spines on neighbouring slots meet tracks at the
  same height. The pads are 0.2 by 0.74 um, which keeps Metal3's minimum area.
- **TGO.b and TGO.e at the clamp row,** where a substrate tie split the thick oxide into two pieces; one thick-oxide
  shape now covers the row. **pSD.k** failed on the taps' implant (0.24 um2 against 0.25), which is now 0.1 um
  larger on each side.
- **The sensecap bench reads 115 fF with the drawn leaves.** Its first threshold (10 mV on ``sbl``) is crossed at 1 ns
  by the kick of ``csel0`` and ``cselb0`` through the drawn coupling, before the test current starts at 3 ns. The
  slope after 3.1 ns gives the 29.1 fF above.

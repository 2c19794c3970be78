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

Read window
-----------

The read is timed by a replica of the cell's read current, the row boost keeps its break-before-make with lv
devices on its rising edges, and the die's code per process comes from a map of the read window on the
critical-path deck (``make window``, ``tables/window.txt``). Figures below are schematic.

- **Critical-path deck hung in its operating point.** With the default Sparse solver, gmin stepping of the
  1,764-device deck ran for minutes. KLU finds it in 7 s. The deck also draws only the two read rows of the
  decoder (hakea_dec_row) and loads the other fourteen by their input capacitance (critpath_loads, slow): the
  run took 16 s, and access came out at 5.007 and 5.804 ns against 5.036 and 5.854 ns from the access bench
  (slow, -40 and 85 C, first-cut design), 0.6 % and 0.9 % short. At reltol 1e-4 (below) it takes 23 s and
  came out about 1 % shorter again (4.965 ns at -40 C).
- **Timestep too small at node vdd in the critical-path deck.** With the 0.2 ohm pin alone one run of 32
  stopped (slow, code 5, -40 C). A 100 pF pin decoupling and the 640 um header drawn as 40 fingers of 16 um
  still left 2 of 32 (typical, codes 4 and 12, 85 C), and an ideal VDD moved the trouble to vddp. reltol
  1e-4, which the kit's notes advise, ran them through. The header in hakea_supply is one 640 um device, and
  the whole-macro benches stop the same way at fs and fast; fingers and reltol are worth trying there.
- **Fixed sense delay stretched 0.85 ns from -40 to 85 C** (critpath, slow, code 3: SAE 4.14 and 4.99 ns
  after the clock), while the cell's current hardly changed. The seven long-channel stages are replaced by a
  replica timer: eight access devices on vwl discharge a cap_cmim from vddp. SAE then moved by 0.03 ns between
  -40 and 85 C (3 um cap).
- **Boost too slow, and the wordline rose before the row was boosted.** The hv PMOS gives 5.5 uA/um at ss,
  -40 C and 1.08 V against 126 uA/um for the lv PMOS. The pull-downs of request and pdd and the pull-up of
  pret are now lv devices in series with hv devices held on by block and blockb while awake. BOOST to
  VDD - 80 mV went from 2.10 to 1.60 ns (one switch with 16 cells, slow), and from 1.52 / 0.96 / 1.67 to
  1.16 / 0.73 / 1.25 ns at fs / fast / sf.
- **blockb sagged to 0.82 V** during a boost, because the drains of the static hv NMOS couple into it and its
  pull-up is 0.3 um. A 7 x 7 um cap_cmim holds it. A 6 um pull-up did too but leaked 84 pA more a row in
  retention.
- **No break-before-make with pret lifted from boost.** A diode from boost raised pret to 0.55 V only, which
  keeps the VRET switch off while vcell is at VRET but not once vcell passes it, and the pdd stack had lost
  its pret device. The pdd stack has an hv NMOS on pret again, and pret rises to VDD through an lv PMOS under
  an hv PMOS on block. Charge into VRET a boost: 18.2 / 23.7 / 43.5 / 19.8 fC (slow / fs / fast / sf) against
  19.6 / 24.2 / 43.0 / 19.4 fC for the first cut. One row switch in retention (ff, 85 C, 1.32 / 0.85 V) takes
  361 pA from VDD against 192 pA, 2.7 nA more for 16 rows.
- **Wordline before the boost.** With the interlock back, vcell was still 315 mV below VDD when the wordline
  crossed half of vwl (critpath, slow, code 5 and 7). The read wordline now waits four delay stages after
  clkd: 137 mV at -40 C and 52 mV at 85 C (slow, code 7), 48 mV at fs.
- **A single wide device is modelled with a far higher threshold.** One 48 um lv PMOS needs VSG 0.63 V at
  4.5 uA, six of 8 um 0.43 V (fs, -40 C). Wide devices are drawn as fingers of at most 8 um. The periphery
  header (one 640 um hv PMOS) is drawn as a single device and should be checked the same way.
- **Generator floor above the disturb edge at fs.** Code 0 gave 491 mV at fs and -40 C, and only code 0 kept
  the read margin (window_margin, fs, 10 samples: 129 mV, sigma/mean 0.18; code 1 0.31). The follower is now
  64 um at 4.5 uA: 416 mV at fs, -40 C (wlgen: start-up 35 to 52 ns, droop 4.4 to 7.6 mV, step 24.0 to 31.8 mV
  over the five corners). The level now falls more with temperature: code 3 at slow goes from 522 to 415 mV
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
  sae the StrongARM's kickback has already moved the inputs.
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
  reads is taken (200 samples: sigma/mean 1.13 at slow, 0.28 at fs).
- **Static margin against the read itself.** At slow and code 7 the butterfly leaves a mean of 31 mV with a
  sigma of 35 mV (read_margin, 200 samples), yet no cell flipped and no read was wrong in 200 samples of the
  whole read path (readpath_mismatch, slow, code 7: differential at sae 62.8 and 61.2 mV mean, 17.7 mV
  worst). The butterfly holds both bitlines at ground and the row boosted for good, which a read of a few
  ns does not reach.

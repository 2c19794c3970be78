Design review
=============

The plan was reviewed twice before any circuit existed. The first review hunted ordinary-operation failures (O),
limits and mode changes (L) and budget errors (B), and its fixes were in the plan before the first block was drawn.
The second review (cases R1 to R5) read the plan against the specification. A later change of the read path (replica sense timer,
faster row boost) was reviewed the same way (cases W1 to W6). Every estimate in those reviews was a hand
calculation, and the runs named below replace them as the blocks come in. A review of the built macro (cases V1
to V7) read the netlists, the benches, the sequencer and the documents, and ran the supply bench at one crossing of
the supply ranges.

A case is covered only where the named run exists and is part of ``make check``. "Not yet run" means the bench or
part does not exist yet, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - A read of a 1 at ss and -40 C with the access device near threshold. The bitline is its source, so the read
       current falls e-fold every 20 mV of bitline swing and the access takes about twice the 5 ns allowed.
     - fatal
     - The access device runs in moderate inversion at the die's code, the pull-ups are widened to hold the stronger
       read, and the sensed swing is 40 mV.
     - read_access (access bench, slow corner at -40 and 85 C), still open
   * - O2
     - A replica bitline rises only logarithmically at -40 C, so a gate-type detector never fires SAE.
     - fatal
     - No replica bitline. SAE first came from a fixed delay, which stretched 0.85 ns from -40 to 85 C. It now
       comes from eight access devices on vwl discharging a capacitor from vddp with their sources at ground,
       so they stay saturated and the node falls linearly at every temperature (case W1).
     - critpath (SAE at both temperature ends), readpath_mismatch, access and pattern benches
   * - O3
     - A PMOS follower with its tap at ground cannot go below its own VSG, where every code disturbs at fs.
     - fatal at fs
     - LV PMOS follower with its n-well on its source, working in weak to moderate inversion.
     - wlrange bench (floor and top at the corner run) and wlgen_step; the follower is now 64 um at 4.5 uA, floor
       416 mV at fs and -40 C; the read-window map (make window); trim_window (trim bench, 40 combinations,
       still open at slow and at 1.08 V)
   * - O4
     - With SAE timed to the nominal cell, a -3 sigma cell gives about 14 mV at SAE against 8 mV of sense offset.
     - serious
     - The read is budgeted at the -3 sigma cell, 40 mV at SAE on 27 fF, with the StrongARM offset at most 5 mV.
     - readpath_mismatch (200 samples, slow): 19 wrong reads with a 22 mV swing, none with the 6 um timer cap
       (datasheet, readpath_mismatch); read_access stays open (case W2)
   * - O5, L2
     - Each boosted row returns charge into VRET, which a source-only regulator cannot take.
     - serious
     - A bleeder of about 2 uA from VRET to ground while VDDP is up. Every whole-macro bench feeds VRET from a
       source-only model.
     - read_power and pattern benches (source-only VRET)
   * - L1
     - One underdrive level for reads and writes leaves too few codes at sf.
     - serious
     - Writes drive the wordline to the full VDDP through a second pull-up, and the trim serves reads only.
     - function_corners; write_margin (write_margin bench, sf, 200 samples: the cell flips 0.37 to 0.40 ns into a
       9.6 ns wordline pulse)
   * - L3
     - CLK stopped right after SLEEP rises keeps the periphery powered.
     - serious
     - The pin table requires 8 clock cycles after each edge of SLEEP. With CLK stopped the macro idles and keeps its data.
     - clock_stopped (typical, outside CI, ``make modes``, build/final/clock_stopped): vddp 1.199 V and RET low
       through 310 ns of stopped CLK, retention entered after CLK returned, READY 111 ns after SLEEP fell, 6 reads
       after the wake-up that changed every bit, with 0 wrong bits
   * - L4
     - SLEEP withdrawn during power-down or at the edge that raises GATE leaves READY low.
     - serious
     - Abort paths in the sequencer and a set-dominant RET.
     - logic_bench (withdrawal at every cycle of a power-down); sleep_withdrawn (typical and slow, outside CI,
       ``make modes``, build/final/sw-typ and sw-aligned): with SLEEP crossing mid-rail 2 ps before to 1.3 ns
       after GATE, RET never set and READY returned 160 to 162 ns after SLEEP fell, 13 reads with 0 wrong bits
       in each run; withdrawn 20 and 60 ns after GATE at typical, RET held until PORB fell and READY returned
       after the reset, 11 reads with 0 wrong bits (later skews at slow under V1)
   * - L5
     - Long runs of writes to one column at ff and 85 C pump the other cells' low nodes through the raised bitline.
     - serious as a hazard
     - The 1 bitline is raised only while the wordline is high.
     - write_storm (write_storm bench, fast: after 1000 writes of one value into one column at 50 MHz the highest
       low node of the other fifteen cells is 53 mV, and none flips)
   * - B1
     - At ss and -40 C one code must cover a 15 to 45 times spread of read current.
     - fatal
     - The cell is sized from sigma of Vt, the read budgeted at -3 sigma and the disturb at +3 sigma.
     - read_margin (200 samples at five corners), still open
   * - B2
     - Access off current at ff and 85 C may alone exceed the retention budget.
     - serious
     - No replica column. The device tables give the off current first.
     - retention_leakage, still open; ``make tables``
   * - B3
     - The hold ratio at sf and 85 C may fall below 7.
     - serious
     - The hold ratio at 2.6 sigma is a sizing limit.
     - hold_low_node (200 samples at five corners), still open at the slow corner
   * - B4
     - Whole-macro runs and a full trim sweep overrun the CI budget.
     - serious
     - Run counts per bench, a trim that steps out from the model's code, and the pattern deck timed at the slow
       corner before its allowance is set.
     - CI time in each closing record
   * - B5
     - The sensed node carries more than the bitline, about 25 to 28 fF.
     - serious
     - The sensed node is budgeted at 27 fF.
     - sensecap bench
   * - R1
     - At wake-up RET clears at once, and the clamps, the boost-off hold and READY-low would then come from
       ``hakea_ctrl`` while its supply is still ramping. A wordline could rise and flip a retained cell.
     - serious
     - The always-on gates force the clamps on, every boost switch off, every VRET switch on and READY low while
       RET is high or PORB is low. Control passes to the logic only after PORB releases.
     - wake_clamps_held and wake_ready_low (supply bench, VDDP ramp with undefined logic outputs, five corners)
   * - R2
     - SLEEP withdrawn close to the edge that raises GATE leaves the sequencer in its gated state with no reset to
       leave it.
     - serious
     - In the gated state a synchronized low SLEEP drops GATE, re-enables the generator and reruns the settling
       count, without waiting for PORB.
     - logic_bench
   * - R3
     - After an aborted power-down the wake count of 3 cycles is shorter than the generator's 100 ns settling time.
     - serious
     - A separate count of 5 cycles whenever the generator is re-enabled without a reset.
     - logic_bench (cycles from generator enable to READY)
   * - R4
     - A TRIM change late in the wake-up leaves the generator settling to the old code at the first read.
     - serious
     - TRIM must be valid and static from before SLEEP falls until the periphery is gated at the next
       power-down, and at first power-up from before VDD is good (README, Pins; case V4).
     - a rule for the user; logic_bench checks the window in which it may change
   * - R5
     - No configuration gates DRC and LVS of the drawn periphery, so a faulty layout could pass every row.
     - serious
     - A configuration of kind analog for the drawn two-column periphery, with DRC, LVS, extracted simulation and a
       planted layout fault, feeding the access bench from the same extracted netlist.
     - hakea_column: DRC, LVS, extracted sense_decision and slice_return, planted fault pair_finger_on_sblb; the
       access bench and the other whole-macro benches simulate the extracted leaves (layout keys of hakea_colslice
       and hakea_sense in hakea.toml)
   * - W1
     - Replica timer sized from the timing figure, not from the -3 sigma cell's differential: with a 14 fF cap
       the weakest cell's differential is about zero once the reference bitline has risen 14 mV.
     - fatal
     - Fixed. The cap is sized from readpath_mismatch instead: 3 um gave 19 wrong reads in 200 samples, 6 um
       (about 54 fF with junctions) none in 200 at the slow corner's die code (datasheet, readpath_mismatch).
     - readpath_mismatch (200 samples, slow)
   * - W2
     - read_access was quoted with the 3 um cap, and a larger cap moves SAE later, so the claimed gain does not
       exist.
     - serious
     - Agreed, no fix within the periphery. With the interlocked boost and the timer's 5.6 um cap and detector,
       access is 6.57 and 8.86 ns at -40 and 85 C (critpath, slow, code 7, build/fin-cp-slow), and 6.74 and
       9.10 ns on the whole macro with the drawn leaves extracted (access, slow, clean-clone CI run).
       read_access stays pending with its attempts.
     - critpath (make window), access bench
   * - W3
     - pret lifted to 0.55 V from boost leaves the VRET switch on once vcell passes VRET, so every boost opens
       VDD onto VRET until xtp2 completes pret.
     - serious
     - Fixed as suggested. pret rises to VDD through an lv PMOS on request under an hv PMOS on block, and pdd
       falls only through an hv NMOS on pret. Charge into VRET a boost is 18.2 / 23.7 / 43.5 / 19.8 fC at slow /
       fs / fast / sf against 19.6 / 24.2 / 43.0 / 19.4 fC for the first cut, so fast and sf stay 1 to 2 % over,
       which the higher boosted level accounts for.
     - standalone switch runs listed in the design notes; no bench of the project yet
   * - W4
     - At ff and 1.32 V each boost returns 45 fC, 2.26 uA at 50 MHz, more than the 2 uA bleeder, so VRET becomes a
       net source.
     - serious
     - Not fixed here: the bleeder and the VRET pin contract belong to the supply block. The figure was the same
       before the change (43 fC). The suggested net-VRET-current row is passed on.
     - vret_alternating (fast, outside CI, ``make modes``): net current into VRET +1.31 uA over twenty reads
       and +2.22 uA over six writes, VRET at most 0.27 mV above 0.85 V, 0 wrong bits. The bleeder carries
       3.14 uA at ff and 85 C, not 2 uA, so the case does not occur at the fast corner
   * - W5
     - blockb rises before VDDP has ramped, so during wake-up an undefined boost can pull pdd down with no pret
       interlock and join VDD to VRET.
     - serious
     - The pret interlock is back in the pdd stack (W3), so an undefined boost must also raise pret to VDD
       through request, which needs blockb and boost together. The row block is ``ret | !porb``, so blockb stays
       low until PORB and an undefined boost cannot act during the ramp. With PORB left out of the row block
       (a copy of the runs) the row was boosted before PORB, but the pret interlock still kept VDD out of VRET.
     - wake_boost_midrail and wake_boost_row_held (wake_boost, supply block, five corners): at most 0.055 fC
       into VRET and 0.83 mV of row rise before PORB, because the row block already includes ``!porb``
   * - W6
     - The replica is on the static vwl from the enable, while the cells wait for their wordline to rise, so
       the timer runs about 0.15 ns ahead.
     - minor
     - Not fixed. The cap was sized on the whole read path (W1), which includes the wordline's rise.
     - readpath_mismatch
   * - V1
     - SLEEP withdrawn 70 to 110 ns after GATE at the slow corner cleared RET at once, so vddp stopped falling
       between 0.65 and 0.37 V with PORB still high (its falling trip is 0.32 V at -40 C) and the sequencer and
       input registers were clocked far below their working supply with no reset before the header came back.
     - serious
     - Fixed. RET now holds until SLEEP is low and PORB has fallen, so a power-down once started always runs to
       a reset. The header and the vddp discharge follow RET, and the wake-up after it is the normal one.
     - sleep_withdrawn (slow, skews 70, 90, 110, 122 and 143 ns, ``make modes``, build/final/sw-slow): vddp at
       SLEEP's fall 1.06 to 0.54 V, PORB fell 197 to 201 ns after GATE in every run, READY back 199 to 272 ns
       after SLEEP, 4 reads checked each with 0 wrong bits, no dip of vddp without PORB
       (sleep_withdrawn_reset); at 160, 175 and 200 ns, where vddp (0.43, 0.34 and 0.20 V) passes the
       detector's falling trip, the same with READY back 182, 167 and 142 ns after SLEEP
       (build/final/sw-slow-late). logic_bench drives PORB from a model of the latch and fails a wake-up
       that is not preceded by a reset
   * - V2
     - The pattern wrote whole words 1 0 0 1 in address order, so 15 of 32 reads followed a read of the same
       value and a read that never updated DOUT passed. Each word was read once, so a read that disturbed its
       own cell was never seen. The other whole-macro decks had the same hole.
     - serious
     - Fixed outside CI only. pattern_walk keeps the physical checkerboard and its inverse, reads the words in
       the order 0 1 3 2 4 5 7 6 (1 0 2 3 in the inverse pass), so every read flips every output bit, and
       rereads the first eight words at the end of each pass. At typical it costs 1.15 times the CPU of the
       address-order deck, but at the fast corner it did not finish within 120 minutes, and no solver setting
       tried both ran through and fitted CI's time, so CI's function rows keep the address-order deck and the
       open part is in ``signoff/pending`` (pattern_walk). clock_stopped, sleep_withdrawn, vret_alternating and
       wakeup count a read only where every bit changed.
     - pattern_walk (``make typ``, ``make function``): 0 wrong bits at typical (build/pat-typ) and slow
       (build/pc/pattern); the wakeup bench's old check counted a read that had not updated DOUT, and with the
       new check t_wake at slow is 176.4 ns against 156.4 ns (build/wake-slow)
   * - V3
     - At a power-down a row's cell supply rose towards VDD while RET was high (618.9 mV above VRET at sf, VDD
       1.32 V, VRET 0.75 V). The header cut vddp as soon as RET set, while each row's blockb was still high on
       its 7 x 7 um capacitor, so the collapsing logic's undefined boost outputs could still request a boost.
     - serious
     - Fixed. The header gate and the vddp discharge wait for a replica of the row block inverter with a
       larger capacitor, so vddp falls only after every row's blockb has cut its request. The discharge keeps
       RET in its stack so that it stays off through the power-up.
     - power_down_rows_held (supply bench, five corners, at most 20 mV): 0.03 to 0.26 mV, where the same
       figure was 268 to 521 mV at the five corners before the fix; at the 20 crossings of VDD 1.08 and
       1.32 V and VRET 0.75 and 0.85 V at most 0.46 mV (``make crossings``, build/crossings/supply)
   * - V4
     - READY falls on the edge that registers the last access, which runs in the next cycle on the generator,
       while the pin rule let TRIM change once READY had fallen.
     - serious
     - Fixed in the rule. TRIM may change only while SLEEP is high, from the second rising edge after READY
       fell (the edge that gates the periphery), and must be valid again before SLEEP falls (README, Pins).
     - logic_bench checks that in that window the logic holds the generator off with no access, and that the
       last read before a power-down completes
   * - V5
     - retention_leakage left out the pins' current, and the deck toggled ADDR and DIN through retention and
       sampled 10 ns after an address edge, so 86.6 nA in the vddp discharge device was displacement current.
       TRIM drove thin-oxide gates of the unpowered generator and clampv two thin-oxide NOR inputs, while the
       README claimed only thick-oxide gates stayed on VDD.
     - serious
     - Fixed. The retention deck holds every pin still and counts its current in i_per_bit_pa. TRIM enters the
       generator through thick-oxide inverters and clampv the decoder through a thick-oxide inverter. The
       README lists what each pin draws.
     - retention_leakage (fast, pins at VDD and TRIM at code 15): 485.8 pA a bit, met, 42.0 pA of it from the
       pins (CLK high 7.15 nA the largest); 444.3 pA a bit with the pins low; the discharge device carries
       21.6 nA (build/ret-fast, build/ret-fast-low)
   * - V6
     - At VDD 1.32 V and VRET 0.75 V the bleeder carries 2.45 uA while reads every cycle return about 2.7 uA,
       so VRET could be pushed above its setting.
     - serious
     - No change needed. The reads return less than the estimate at that crossing, and VRET stays within
       0.4 mV of its setting.
     - vret_alternating (sf and fast at VDD 1.32 V and VRET 0.75 V, ``make modes``, build/vret-sf-cross and
       build/vret-fast-cross): net load +0.25 uA (sf) and +0.92 uA (fast) over twenty reads, VRET at most
       0.34 mV above 0.75 V, 0 wrong bits, every read changed every bit
   * - V7
     - On a fresh machine ``make typ`` stopped at once because gdstk was missing; only ``.ci/run`` installed the
       Python packages.
     - minor
     - Fixed. Every make target runs ``scripts/setup.sh``, which installs what the machine lacks. ``make typ``
       runs only the pattern at typical, and the README gives its time.
     - ``.ci/run`` calls the same script; the clean-clone CI run
   * - S1
     - The StrongARM's offset, mostly its latch's, reached 17.8 mV sigma at fast; one wrong read in 400.
     - serious
     - Middle-node gate capacitors, a buffered NAND latch, a timer detector tripping near the NMOS threshold.
     - readpath_mismatch and sense_offset, five corners
   * - S2
     - SAE fires later at 85 C; the die's code reads past 5 ns at fast, 1.08 V and at slow and fs, 1.32 V.
     - minor
     - Open: a smaller timer cap costs swing, a shorter wordline delay the boost's lead.
     - critpath; trim_window row

The first review found these sound: the wake-up sum, the read power, the isolation gates with RET forcing,
break-before-make switches with n-wells at VDD, the StrongARM offset for a 2/0.3 pair, the boost switches' leakage and
the reason that standard-cell logic cannot stay powered in retention.

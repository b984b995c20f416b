============================
Hokrel design review record
============================

1. Findings
===========

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below was shown with a failing case.
The figures in the failing cases are the reviewers' estimates from the plan
and the kit's Liberty and model files, not simulation results.
The table gives the case, its severity, the fix taken, and the run or test
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A short access device gives about 110 uA of read current, so both
       splits clip near the rail and the screen ratio reads 78 to 100%.
     - serious
     - Access device 0.42/2.0 (about 25 uA at tt), eight replica driver
       cells with 1.0 um access devices, trip inverter skewed high, screen tap
       at the trip inverter and production tap one chain stage later.
     - read bench, split_mv and ratio_pct at every corner
   * - 2
     - Read energy over 4 pJ from bitline current and large amplifier nodes.
     - serious
     - Read current cut as in finding 1, amplifier pair sized for about 7 mV.
     - read bench, energy_pj at tt
   * - 3
     - A latch transparent on SAE flips Q on every read of 0 as the
       isolation reopens.
     - serious
     - Set-reset output latch held while both amplifier nodes are high, no
       enable.
     - read bench with every Q bit toggling on both edges, pattern bench
   * - 4
     - A write never ends because SAE is suppressed and WLEN waits for it.
     - serious
     - WLEN is a set-reset latch reset by SAE in reads and by DONE in writes.
     - pattern bench, every simulated cell written and read back
   * - 5
     - TM shortens writes to the screen tap, too short for a slow cell.
     - serious
     - TM picks the SAE tap for reads only. DONE comes from a write tap three
       stages after the production tap.
     - read bench writes its word with TM high
   * - 6
     - The wake budget was closed at 85 C, and a ready delay made of
       inverters releases early at fast corners.
     - serious
     - Ready comes from an always-on VVDD detector and a minimum delay, and
       is released through a latch that is transparent while CLK is low.
     - wake bench at -40 C and 85 C at every corner, CLK toggling
   * - 7
     - A deep-sleep start state found by a DC solve is set by gmin, and a
       symmetric latch can stay metastable.
     - serious
     - Every slice bench starts from initial conditions: VVDD at 0 V, cells as
       stored, always-on latches set.
     - wake bench at both temperature ends
   * - 8
     - Flip-flop inputs and a 120 ps FO4 leave the access budget short.
     - serious
     - Transparent-low input latches so decode settles before the edge.
     - read bench, access_ns at every corner
   * - 9
     - A 2400-device slice makes the pattern bench take 18 to 30 minutes a
       corner.
     - serious
     - Slice kept under 2000 devices, load cells as access devices only,
       pattern split into two halves, faults on short benches only.
     - CPU time of each bench in the design notes
   * - 10
     - sf and fs at the wrong temperature miss the weakest cell against the
       fastest chain and the clamp against the driver.
     - minor
     - Locked corners sf at 85 C and fs at -40 C.
     - the five locked corners
   * - 11
     - Leakage per micron misread from one inverter size.
     - minor
     - VVDD pulled to VSS in sleep, array pull-ups 1.0 um long, header of
       hvt devices.
     - sleep bench at ff
   * - 12
     - Q floats for about 10 ns after SLEEP falls while the output latches
       lose their state.
     - minor
     - Output latches reset and Q clamped by READY_N on the always-on supply.
     - wake bench checks Q low before the first read
   * - 13
     - An address change with unequal register edges gives the old row a
       partial pulse.
     - minor
     - Decode settles behind transparent-low latches that stay closed until
       the cycle has ended.
     - pattern bench counts any unselected wordline above 10% of VDD
   * - 14
     - A replica matched to the bitline net alone runs about 1.8 times fast
       because the amplifier input hangs on the bitline.
     - serious
     - The replica bitline carries a copy of the amplifier input, precharge,
       write driver and wire.
     - read bench split at every corner, again after extraction

2. Second review
================

A second reading of the plan found the cases below. Each was checked against
the circuit as built. They are numbered S1 to S5, apart from the plan review
and the review of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - SLEEP raised just after a write edge cuts the write short, either by
       dropping ready or by removing VVDD under the wordline.
     - serious
     - First fixed by a sleep latch open only while CLK was low and the cycle
       had ended. That latch is now replaced by the cycle-start arbiter of
       finding 17.
     - sleep_entry bench at four offsets, own row sleep_entry
   * - S2
     - A flip-flop release of ready swallows the first edge after t_WS when
       CLK was stopped in sleep.
     - serious
     - The ready latch is transparent while CLK is low, so a stopped clock
       passes ready as soon as VVDD is good.
     - wake_stopped bench, own row wake_stopped_clock
   * - S3
     - A write pulls an amplifier node to about one PFET threshold through the
       open isolation, near the output latch's switching point.
     - serious
     - ISO is high for the whole of a write and WR_N holds both amplifier
       nodes high.
     - pattern bench counts any change of Q during a write
   * - S4
     - With a 3 ns CLK high time the input latches reopen while the delay
       taps are still high, so WEN of the next read enables SAE after a
       write.
     - serious
     - Input latches stay closed until WLEN, TRIP and the write tap are low,
       and the delay chain clears within two gates of TRIP falling.
     - pattern bench, CLK high for 2.5 ns in every cycle
   * - S5
     - A model fitted at one supply a corner leaves its supply law free, and
       a comparison at that same supply cannot see it.
     - serious
     - The model is not built yet. Its fit must use block runs at 1.6, 1.8 and
       1.95 V for each process corner, and access_error_pct must include a
       transistor read at a supply outside the fit.
     - listed in signoff/pending under model

3. Review of the first cut
==========================

The first cut, with every row met at the five corners on the schematic, was
reviewed with short simulations of the slice and calculations from the
netlists and the kit's models. The failing cases below are those of the
review. The fixes were checked by the runs named in the last column, all on
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The data latches closed 0.88 ns after CLK at ss, so inputs launched by
       the user's flip-flops on the same edge (clock-to-Q 0.31 to 0.36 ns)
       were written instead of the old ones. Row 15 read 0xFFFF after a write
       of 0x5555.
     - serious
     - Every input latch (CEN, WEN, TM, A, D) has a PFET driven by the CLK pin
       next to its storage node and an enable one NOR gate from the pin. TM is
       latched too. Setup and hold are stated in the README.
     - capture bench (kit flip-flops on every input), own rows capture_errors
       and capture_hold_margin; setup bench, own rows setup_errors and
       setup_margin; every corner
   * - 16
     - SLEEP was ignored while CLK stopped high: 7.84 uA at ff.
     - serious
     - SLEEP and the cycle request meet in an arbiter on VDD. Sleep is entered
       on SLEEP's grant whenever the macro is idle, at either clock level.
       Gates whose output is low in sleep are hvt cells.
     - sleep bench with CLK high, own row sleep_current_clock_high
   * - 17
     - SLEEP 0.04 ns after a write's edge at ss dropped READY during the
       write, and no bit was written.
     - serious
     - A cycle starts only on the arbiter's grant, and the sleep state is set
       only on SLEEP's grant while the macro is idle. SLEEP reaches the
       arbiter through six hvt inverters, so SLEEP at or after an edge never
       cancels that edge.
     - sleep_entry bench at -0.5, 0, +0.05 and +0.3 ns, every corner
   * - 18
     - sleep_entry wrote the word it had stored, so a lost write read back
       correctly.
     - serious (bench)
     - Row 15 holds the inverse of the word written. A case ends with the old
       or the new word as the SLEEP rule of its offset states, never a mix.
     - sleep_entry bench
   * - 19
     - The wake bench wrote negative PWL times, gave CLK a runt pulse and
       placed no edge in deep sleep or on the ramp.
     - serious (bench)
     - pwl() refuses negative and non-increasing times. The wake bench applies
       write edges with CEN low in deep sleep, at the release and twice on the
       ramp, checks that each is ignored, and counts wake-up to the first read
       the timing rules allow (t_WS after release).
     - wake bench at both temperature ends, every corner; pytest cases on
       pwl()
   * - 20
     - WL15 stayed on 0.70 ns after SAE at tt, because the reset ran through
       the WLEN latch and the whole decode, so each bitline moved about
       24 fC where the split needs 7 fC.
     - serious
     - A second, later trip on the replica bitline (TAP_P, a NOR2 that is idle
       in writes) fires the production SAE and also ends the read's wordline
       and the replica wordline through a NOR output stage of the high
       predecode and of the replica wordline gate. Writes still end by DONE
       through WLEN. The read energy at tt is 3.98 pJ with the switching
       address of finding 27. The target of 3.5 pJ ahead of the drawn column
       is not reached and stays in signoff/pending.
     - read bench, read_energy at tt; still open against the 3.5 pJ target
   * - 21
     - With the screen at TRIP and production one stage later, a replica 40%
       heavier gave 69.3% at tt and 70.0% at sf.
     - serious
     - Screen and production now trip at two thresholds of the same replica
       bitline (TRIP, a long-pulldown inverter skewed high, and TAP_P), so
       both times follow the replica's discharge. The gates after each trip
       remain a fixed part about as long as the replica delay, so the screen
       time is not a fixed fraction of it. With the column, amplifier and
       replica wire estimates raised to give 40% more capacitance, the ratio
       was 68.84% at tt and 67.26% at sf, inside the window but without the
       margin wanted.
     - read bench, screen_ratio at every corner (62.5 to 66.6%); still open
       as a margin against the extracted column, listed in signoff/pending
   * - 22
     - At SAE the amplifier nodes saw 183 mV at ss against 262 mV on the
       bitlines, and a screen ratio of 53.5%.
     - minor
     - The split and ratio at ST and SC are printed by the read bench and
       held by own rows. They stay 35 to 45% below the bitline figures,
       because the 0.42 um isolation devices and about 15 fF of node give
       about 140 ps of lag, and a wider isolation device costs read energy.
       At sf, 1.6 V and -40 C (a crossing run outside CI) the amplifier ratio
       was 44.8%, below 50%. Three wider-isolation circuits either went over
       4 pJ at tt or fell below 50% (design notes section 30), so it stays
       open in signoff/pending.
     - read bench, own rows amplifier_split and amplifier_screen_ratio;
       design notes section 13
   * - 23
     - Only the critical column would carry the extraction, so the fifteen
       load columns and the replica would keep schematic estimates.
     - serious (bench)
     - The bitline and amplifier wire estimates of every column, load column
       and the replica are the parameters wire_bitline and wire_amplifier, so
       one include can replace them with the extracted figures.
     - to be shown when the column is drawn
   * - 24
     - An offset sigma of 8.9 mV was within the sampling error of the 50
       samples of the 10 mV limit.
     - serious
     - The offset bench now drives SAE and ISO through the sense timing's own
       gates (finding 25), and gives 6.97 mV on the locked 50 samples at tt.
       The latch pair stays 1.5/0.4, because a 2.0/0.5 pair added 0.19 pJ of
       read energy. The 200-sample run (make offset200) gave a mean of
       0.89 mV and a sigma of 7.76 mV, under the 10 mV limit but above the
       7 mV aimed at, and stays in signoff/pending.
     - offset bench, offset_sigma at tt
   * - 25
     - The offset bench drove SAE and ISO from stale gate sizes and loads.
     - serious (bench)
     - SAE and ISO come from the slice's own final gates and sizes, with the
       tails and isolation devices of the other fifteen amplifiers as loads.
     - offset bench
   * - 26
     - A read of 0 that never fired went unseen in columns 0 to 14, which
       read 0 on every row but 15.
     - minor
     - The pattern bench first reads row 15 as stored, then writes every row,
       reads row 15 and then rows 14 to 0, so every checked read follows a
       read that left Q at the inverse of its checked bits.
     - pattern bench; a pytest case checks the schedule for it
   * - 27
     - The energy read repeated its address, so the latches, predecode and
       row gates never switched.
     - minor
     - The read bench alternates rows 15 and 0 at 50 MHz with every Q bit
       toggling, and read_energy is half the supply energy of the two reads.
     - read bench, read_energy at tt
   * - 28
     - Of 0.422 uA in sleep at ff, 0.415 uA leaked through regular-Vt PFETs
       in the always-on gates.
     - minor
     - Always-on gates whose output is low in sleep are hvt cells. Sleep
       current at ff is 8.6 nA with CLK low or high, 1.3 nA of it in the
       always-on gates.
     - sleep bench at ff, own rows sleep_current_clock_high and
       sleep_always_on
   * - 29
     - CI headed for about 40 minutes on 8 cores with the parts still to come.
     - serious
     - KLU for every run, a 200 ps print step in the pattern bench, the Q
       loads as the flip-flop's D-input stage, and sleep_entry judged in
       sleep without a wake-up read.
     - CI wall time and CPU minutes in the design notes

4. Review of the closed schematic
=================================

The schematic with every row met at the five corners was reviewed against
the specification and the plan, with a clean-clone run and copies of the
read deck and pin-sequence decks around the slice. The failing cases below
are those of the review. The fixes were checked by the runs named in the
last column, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - SLEEP raised after a read's edge let the sleep grant reset the output
       latch, so Q fell to 0 before the next edge.
     - serious
     - The output latch and Q driver run on VDD and keep the last read
       through sleep and wake-up. RDEN_N (READY and READ) enables the latch,
       so it ignores the amplifier nodes while VVDD is off or ramping.
     - sleep_read bench, SLEEP at 0, +0.05 and +0.3 ns after a read's edge,
       Q checked before the next edge and after wake-up, every corner
   * - 31
     - The read energy left out the charge into the input pins, about
       0.17 pJ a read, most of it into the 47.5 fF of the CLK pin, so the
       true figure was 4.15 pJ.
     - serious (bench)
     - The read bench adds the positive pin currents through 0 V sources at
       every input. The read path was reworked (design notes, section 32) to
       3.588 pJ at tt with the pins, 0.164 pJ of it into the pins, and
       3.830 pJ with 40% more column capacitance. The README states each
       input's capacitance.
     - read bench, read_energy at tt
   * - 32
     - No minimum CLK low time was stated, and a short low phase could store
       the previous data.
     - moderate
     - 1.5 ns is stated. Copies of the capture and setup benches failed
       below about 0.9 and 1.0 ns at ss.
     - capture and setup benches with CLK low for exactly 1.5 ns, every
       corner
   * - 33
     - An edge after READY and before t_WS is executed, though the README
       said such edges were ignored.
     - moderate (document)
     - The README states that edges before READY are ignored and those
       after it are executed.
     - wake_early bench, a write 6 ns after the release at ff, -40 C, read
       back at t_WS
   * - 34
     - The replica bitline fell to -0.28 V every read as RWL's fall coupled
       into it.
     - minor
     - Four replica drivers of 0.42/0.5 um in place of eight of 0.42/1.0 um
       put a quarter of the gate on RWL. RBL's minimum is about -0.05 V at
       tt (design notes, section 34).
     - read bench, rbl_min_mv at every corner
   * - 35
     - Half of the access time at ss is spent before the wordline rises.
     - note
     - None needed for the specification. The access row is met with
       1.66 ns to spare at ss.
     - read_access at every corner

5. Findings of the drawn column
===============================

The runs on the extracted column turned up the failing cases below. Each was
found by a bench run on the extracted netlists, and the fix was checked by
the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 36
     - Once the column was extracted, the wordline, SAE, PRE_N and WE kept
       their schematic wire estimates across the whole array while the
       extracted columns carried the same wires again. The read bench at
       tt gave a screen ratio of 87.7% and 4.249 pJ.
     - serious (bench)
     - The row-level estimates now cover only the run from each driver to
       the array's edge (1, 3, 3 and 3 fF).
     - read bench at every corner, on the extracted column
   * - 37
     - On the extracted column, the write of the read bench's first cycle
       left every cell unflipped at ff, 1.95 V, 85 C. The 1.0 ns wordline
       was too short for Q to rise through the long pull-up with 1.7 fF of
       wiring on each storage node.
     - critical
     - Four plain inverters before the last gated stage of the write chain
       hold the wordline about 0.4 ns longer without loading TRIP (design
       notes, section 42).
     - read and pattern benches at ff and ss
   * - 38
     - The drawn amplifier had 0.11 fF more coupling from SC to TAIL than
       from ST, and the offset bench with no mismatch gave -5.8 mV.
     - moderate
     - The upper TAIL line was moved to 0.5 um from ST, which matched the
       couplings at 0.77 fF. The offset with no mismatch is -0.58 mV.
     - offset bench, 50 seeded samples at tt
   * - 39
     - The replica's load column had one real cell in row 15 that no bench
       initialised, and the DC solution left it with both nodes at 0.68 V,
       drawing 6.7 uA in sleep at ff.
     - serious
     - The replica column is drawn as sixteen load cells
       (hokrel_column_replica), so it has no storage node.
     - sleep bench at ff, read bench
   * - 40
     - The read energy on the extracted column was 4.06 pJ at tt once the
       double-counted estimates were gone, over the 4 pJ limit.
     - serious
     - The amplifier was redrawn with SAE on one line (1.6 fF a column from
       5.2 fF), the precharge equalizer removed and the array's VDD lines
       moved away from the bitlines (design notes, section 41).
     - read_energy at tt

6. Findings of the review of the drawn column, model and self-test
==================================================================

A review of the drawn column, the model and the self-test ran its own
decks on the drawn column and found the cases below. The fixes were
checked by the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 41
     - Column j's BLB ran 0.39 um from column j+1's BL over the whole
       column (5.95 fF), which no bench carried because each column was
       extracted alone. Solid words lost about 20% of the amplifier split.
     - moderate
     - A VSS shield in metal 2 at both side edges of every cell, pitch
       6.4 um. Two columns extracted together now couple 0.31 fF. The read
       bench reads solid words and the checkerboard and judges the worse
       (design notes, sections 58 and 62).
     - read bench, both patterns at every corner; read path bench on
       mismatch samples
   * - 42
     - The write pulse at ff, 85 C was barely longer than the drawn cell
       needs to flip, and no bench printed a write margin.
     - moderate
     - Write bench with a bisection of the shortest flipping pulse. The
       four plain inverters of the write chain have 0.6 um channels, which
       gives 59% of margin at ff (design notes, sections 59 to 61).
     - write_margin at every corner, write_margin_mismatch on 8 samples
       at ff
   * - 43
     - The precharge-equalize circuit named by the specification was gone.
     - moderate
     - Equalizer PFET 0.42/0.15 um between BL and BLB, drawn in the
       precharge cell (design notes, section 58).
     - LVS of the three columns; read_energy at tt
   * - 44
     - The read energy had 1.2% of margin against 4 pJ, and every next step
       costs energy.
     - serious
     - The shields and the equalizer took it to 4.089 pJ. The replica's
       amplifier node load, minimum-width clock devices in the pin latches,
       a replica precharge device and an earlier replica wordline bring it
       back under 4 pJ. The 3.6 pJ wanted is not reached and stays on the
       pending list with its attempts (design notes, sections 63 and 64).
     - read_energy at tt
   * - 45
     - CI ran 49 minutes on one machine of the kind, past its aim.
     - moderate
     - The offset search has ten steps, the mismatch rows and the planted
       production-tap fault run on the cut-slice read path bench, and the
       write bench runs its two decks apart (README, section 8).
     - CI wall time in the README

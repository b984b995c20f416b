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
the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - SLEEP raised just after a write edge cuts the write short, either by
       dropping ready or by removing VVDD under the wordline.
     - serious
     - SLEEP passes a latch that is open only while CLK is low and the cycle
       has ended (wordline, trip and write tap low). Leaving sleep is not
       delayed.
     - sleep_entry bench, own row sleep_entry
   * - 16
     - A flip-flop release of ready swallows the first edge after t_WS when
       CLK was stopped in sleep.
     - serious
     - The ready latch is transparent while CLK is low, so a stopped clock
       passes ready as soon as VVDD is good.
     - wake_stopped bench, own row wake_stopped_clock
   * - 17
     - A write pulls an amplifier node to about one PFET threshold through the
       open isolation, near the output latch's switching point.
     - serious
     - ISO is high for the whole of a write and WR_N holds both amplifier
       nodes high.
     - pattern bench counts any change of Q during a write
   * - 18
     - With a 3 ns CLK high time the input latches reopen while the delay
       taps are still high, so WEN of the next read enables SAE after a
       write.
     - serious
     - Input latches stay closed until WLEN, TRIP and the write tap are low,
       and the delay chain clears within two gates of TRIP falling.
     - pattern bench, CLK high for 2.5 ns in every cycle
   * - 19
     - A model fitted at one supply a corner leaves its supply law free, and
       a comparison at that same supply cannot see it.
     - serious
     - The model is not built yet. Its fit must use block runs at 1.6, 1.8 and
       1.95 V for each process corner, and access_error_pct must include a
       transistor read at a supply outside the fit.
     - listed in signoff/pending under model

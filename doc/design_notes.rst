=====================
Hokrel design notes
=====================

Each entry records a design failure met while building the macro, its cause
and its fix. Figures name the run that produced them. All of them come from
the schematic, with estimated wire loads, since no block is drawn yet.

1. Bitline split far above the plan
===================================

The first slice run at tt (access device 0.42/1.0, eight replica drivers,
four chain stages) read correctly but let the bitline fall to about 0.1 V
before SAE, a split of more than 1.5 V. The cell gave about 50 uA, and the
bitline with its amplifier input is about 25 fF rather than the 45 fF of the
plan, so the bitline fell at about 2 mV/ps. The fixed part of the sense path
alone (replica trip, chain start, SAE driver) took more than 0.8 ns.

The access device was lengthened to 2.0 um (25.6 uA at tt, 12.8 uA at ss in a
DC cell run), which also required a longer pull-up (1.0 um) so that the cell
stays writable at sf. The replica now has sixteen drivers, its trip inverter
is skewed high, the screen tap is the trip inverter itself, and SAE is two
gates from the tap. In transient runs of the slice the production split is
still 0.55 to 0.75 V across the five corners, with a screen ratio of 58 to
62%. The split meets the specification's 100 mV by a wide margin but costs
bitline energy and precharge time. A slower bitline (a longer access device
or a longer array) would bring it toward the plan's 200 to 450 mV.

2. Replica bitline overshoot
============================

With sixteen long access devices on RWL, the replica bitline rises to about
2.4 V at tt as RWL rises, because the gate-to-channel charge of the devices
couples into the floating line. The overshoot adds about 0.1 ns before the
trip. It scales with the number of drivers exactly as their current does, so
it was left in place and the trip inverter was skewed high instead.

3. Slow sense enable
====================

In the first cut SAE came four gates after the screen tap (select, NAND
select, SAE gate, driver), 0.4 ns at tt, which added the same large fixed
time to both reads. The select now folds TM and READ into two static enables
ahead of the cycle, so SAE is one NAND pair from TRIP or from the production
tap. ISO is a NAND3 of the same pair, so isolation closes together with the
tail.

4. Read offset depends on the last read
=======================================

The offset bench found a lean of about 12 mV toward the last data read. Each
amplifier node drove one input of the NAND set-reset output latch, whose input
capacitance depends on the state it holds. Each node now drives its own
inverter, and the latch is a NOR pair behind them.

5. Parameter name clash in the gate cells
=========================================

Naming the gate length parameter ln broke every inverter, because ngspice
reads ln as the natural logarithm inside an expression. The lengths are now
lgn and lgp.

6. Input pins powered the gated domain in sleep
===============================================

The sleep-entry bench at tt showed VVDD stuck at 0.69 V in sleep, although
the header was off and the discharge device on. The input latches had a pass
gate at the pin, and the drain of its PFET sits in the VVDD well. A pin held
high forward-biased that junction and fed the gated domain from the pin
driver, a few hundred microamperes. The latches now take D on the gates of a
clocked inverter, so a pin reaches gates only. The sleep bench prints the
current through the pins (pin_ua), which is now a few picoamperes.

7. Q high during the VVDD ramp
==============================

The first wake run at tt found Q at 0.54 V while VVDD was still rising. Both
amplifier nodes follow the discharged bitlines early in the ramp, so both
buffered nodes were high and the output latch drove Q against the weak clamp.
Q is now driven from the latch node that READY_N holds low, so it stays low
until the first read.

8. Read energy over the limit
=============================

The read bench gave 5.77 pJ at tt against the limit of 4 pJ. Separate VVDD
probes on each block group of the slice (a copy of the netlist with 0 V
sources, run at tt outside CI) gave, in pJ, columns 1.43, output latches 1.02,
control 0.97, replica 0.68, sense timing 0.57 and row drivers 0.46. The
changes below brought the same run to the figure in the results table.

- The replica uses eight driver cells with 1.0 um access devices, which give
  the current of sixteen cells at a quarter of the gate charge on RWL.
- WLEN gates the high predecode group instead of all sixteen row gates.
- Reads leave the sixteen data latches closed, because their enable follows
  the write enable of the coming cycle.
- Smaller isolation, tail and precharge devices, and one chain stage less to
  the production tap, which also brought the split to 0.3 to 0.45 V.

A slip during this work left three of the four gated predecode gates without
WLEN, so one group's wordlines stayed high. The read still passed and only the
energy (18 pJ) showed it. The pattern bench's wordline check would also have
counted it.

9. Departures from the plan
===========================

The plan put the production tap at least 0.7 of the fixed sense path after
the trip. With the faster replica of section 8 that gave a screen ratio of
44% at tt, so the production tap is one chain stage after the trip. The ratio
then measured 62 to 63% at all five corners in the slice runs of section 8,
because the fixed part and the chain scale together.

The plan budgeted a 45 fF bitline. The bitline as built is about 25 fF
(16 access junctions, precharge, write driver, amplifier input and 8 fF of
wire), so the cell current was set lower than planned for the same split.

The input latches, the data latch enable and the amplifier isolation were
changed from the plan as described in sections 3, 6 and 8.

10. Late ready at ss, 85 C
==========================

The first whole sign-off run failed the wake rows at ss, 85 C only. Its
minimum ready delay was four inverters of 0.42/2.0 devices, about 10 ns at
that corner, so ready came after the first edge at t_WS. The stages now use
0.5 um devices with a 0.84 um PFET, about 1 ns at the same corner.

11. Sleep not reached at ss
===========================

In the same run the sleep-entry bench found VVDD still at 0.39 V 25 ns after
sleep began at ss, because a 2 um discharge device drains the 9 pF of VVDD
slowly at 1.6 V and 85 C. The device was widened to 8 um, and later to
16 um (section 21).

12. Simulation cost
===================

The slice holds about 1,950 MOSFETs, and each bench adds two in each pin
driver and two in each Q load (the D-input stage of a kit flip-flop). The
table below gives the CPU time of each bench in the `.ci/run` on a clean
clone of commit 04250f0, read from the start and end times of each run's
files, with up to eight runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run, minutes
   * - pattern
     - 10
     - 46.6
     - 5.1
   * - read (5 corners, 8 mismatch samples)
     - 13
     - 41.0
     - 4.5
   * - offset
     - 50
     - 33.1
     - 1.0
   * - sleep_entry (4 offsets)
     - 20
     - 30.5
     - 1.9
   * - wake_stopped
     - 10
     - 17.8
     - 1.9
   * - wake
     - 10
     - 12.9
     - 1.6
   * - setup
     - 5
     - 12.2
     - 2.6
   * - capture
     - 5
     - 11.4
     - 2.6
   * - sleep (both clock levels)
     - 3
     - 7.0
     - 3.3
   * - snm
     - 1
     - under 0.1
     - under 0.1

The sign-off took 27.5 minutes for its rows and 2.9 minutes for the planted
fault, and the whole `.ci/run` 30.5 minutes with 210 CPU-minutes, just over
the aim of 30 minutes. KLU for every run took the read bench at tt from 3.2
to 2.7 minutes with identical figures, and a 200 ps print step in the pattern
bench took half 0 at tt from 6.3 to 4.5 minutes with the same error counts
(both outside CI, on the first cut). A machine half as fast would need about
an hour, so the benches still need to get cheaper before the model and
the drawn column add their runs.

The `.ci/run` on a clean clone of commit 52bb7b3, the same circuit with the
setup leads of section 29 and no other load on the machine, took 23.1
minutes. Its bench runs took about 151 CPU-minutes, read from the same file
times: read 29.2, offset 28.3, pattern 27.5, sleep_entry 19.4, setup 11.0,
capture 10.8, wake 10.7, wake_stopped 8.6 and sleep 5.3.

The `.ci/run` on a clean clone of commit 748aed9, with the sleep bench of
section 31, took 22.4 minutes, 19.7 of them for the sign-off's rows and 2.5
for the planted fault. Its bench runs took about 149 CPU-minutes: read 30.8
(13 runs), pattern 28.0 (10), offset 22.7 (50), sleep_entry 21.6 (20), wake
10.5 (10), setup 10.2 (5), wake_stopped 9.9 (10), capture 9.8 (5), sleep 5.5
(3) and snm under 0.1 (1).

The `.ci/run` on a clean clone of commit 795c2a3, the first with the drawn
column in every bench, took 21.7 minutes: 19.2 for the macro's rows, 2.2
for its planted fault, and 15 seconds for the drawn column's configuration
(KLayout DRC 3.4 s on one thread, LVS 0.7 s, extraction 0.7 s, column bench
4.9 s at three corners, planted layout fault 2.8 s). Its bench runs took
about 145 CPU-minutes, read from the file times: pattern 27.1 (10 runs),
read 25.7 (13), offset 22.7 (50), sleep_entry 16.1 (20), sleep_read 14.9
(15), setup 9.1 (5), capture 9.1 (5), wake 8.3 (10), wake_stopped 7.8 (10),
sleep 3.3 (3), wake_early 0.8 (1), snm under 0.1 (1) and column 0.2 (3).
`make layout` took about 20 seconds. An earlier run of commit 3993ca8 took
28.9 minutes while other work shared the machine, and failed on the two
problems that sections 46 and 47 record.

The `.ci/run` on a clean clone of commit 2d35553, with the sleep_read and
wake_early benches added, took 21.6 minutes, 19.3 of them for the sign-off's
rows and 2.1 for the planted fault. Its bench runs took about 144
CPU-minutes: read 24.2 (13 runs), pattern 24.1 (10), offset 22.9 (50),
sleep_read 16.6 (15), sleep_entry 16.0 (20), capture 10.3 (5), setup 9.3
(5), wake 8.0 (10), wake_stopped 7.2 (10), sleep 4.1 (3), wake_early 0.9 (1)
and snm under 0.1 (1). The same check on commit 163f49a took 45 minutes,
because `make crossings` ran beside it.

13. Runs outside CI at the crossings
====================================

`make crossings` runs each bench's shortest run once at the crossings of the
specification's supply and temperature ranges, and read and wake with the
passives set against the transistors. Each figure below comes from
`signoff sim sweeps/crossings.toml BENCH --corner CROSSING -j 1 --samples 0`
(wake and wake_stopped with `--at temp=` the crossing's temperature, pattern
with `--at half=0`), on the schematic of commit 4f578ca, with the setup
bench's leads of 0.6 and 1.1 ns of that commit. The crossings are the
corners of sweeps/crossings.toml. The read path, the output latch and the
replica have changed since (sections 32 to 34), and of this table only the
read runs at sf_cold and ss_cold were repeated on the new circuit (section
32). The rest of the table is not yet re-run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - access ns
     - split mV
     - ratio %
     - amplifier split mV
     - amplifier ratio %
     - energy pJ
   * - ss_cold (ss, 1.6 V, -40 C, high R and C)
     - 2.869
     - 405
     - 59.3
     - 219
     - 51.0
     - 3.06
   * - ff_low_hot (ff, 1.6 V, 85 C, low R and C)
     - 1.893
     - 251
     - 65.2
     - 158
     - 53.9
     - 3.31
   * - ff_cold (ff, 1.95 V, -40 C, low R and C)
     - 1.336
     - 487
     - 65.9
     - 268
     - 55.0
     - 4.68
   * - sf_cold (sf, 1.6 V, -40 C)
     - 2.560
     - 505
     - 55.0
     - 193
     - 44.8 (missed)
     - 3.04
   * - fs_high_hot (fs, 1.95 V, 85 C)
     - 1.625
     - 270
     - 66.9
     - 175
     - 56.8
     - 5.03
   * - ss_low_rc (ss, 1.6 V, 85 C, low R and C)
     - 2.727
     - 247
     - 66.0
     - 160
     - 56.3
     - 3.14
   * - ff_high_rc (ff, 1.95 V, 85 C, high R and C)
     - 1.402
     - 309
     - 66.7
     - 183
     - 56.2
     - 5.24

The read energy is held at tt only. Above 4 pJ at 1.95 V it scales with the
supply squared, as at the locked ff corner.

The other benches gave the figures below at the five range crossings. The
pattern bench (half 0) read every bit correctly, and sleep_entry ended every
case at all four SLEEP offsets with the word its rule states.

.. list-table::
   :header-rows: 1

   * - Crossing
     - wake ns
     - wake, stopped clock ns
     - sleep uA
     - hold margin ns
     - setup margin ns
     - read SNM mV
   * - ss_cold
     - 14.91
     - 14.91
     - 0.0014
     - 0.185
     - 0.016
     - 481
   * - ff_low_hot
     - 13.91
     - 13.91
     - 0.0064
     - 0.067
     - 0.225
     - 458
   * - ff_cold
     - 13.36
     - 13.36
     - 0.0022
     - 0.053
     - 0.293
     - 555
   * - sf_cold
     - 14.61
     - 14.61
     - 0.0014
     - 0.129
     - -0.013 (missed)
     - 429
   * - fs_high_hot
     - 13.64
     - 13.64
     - 0.0043 (section 31)
     - 0.066
     - 0.277
     - 611

With the passives against the transistors the wake-up took 14.75 ns
(ss_low_rc) and 13.42 ns (ff_high_rc). The offset bench ran with two
samples at each crossing, the fewest that signoff takes, and resolved every
read. The capture and setup benches wrote and read every word correctly.

Three cases did not pass. At sf_cold the setup paths of A, CEN and TM took
0.61 to 0.62 ns against the 0.6 ns then stated. The stated setup is now
0.7 ns, and 1.2 ns for WEN (section 29). At sf_cold the screen ratio at the
amplifier nodes was 44.8% against 55.0% on the bitlines, because the nodes lag
the bitlines behind the isolation devices and the lag weighs more in the
shorter screen read. It stays open in signoff/pending (section 30). At
fs_high_hot the sleep bench printed no figure, because the supply current
seemed to move by 0.104% between 1 and 2 us, above the bench's 0.1% bound.
The stored pattern and the header state were held. The cause was the bench's
settling test (section 31), and the corrected bench gives 4.3 nA there.

The 200-sample offset run (`make offset200`, tt, schematic, commit 4f578ca)
gave a mean of 0.89 mV and a sigma of 7.76 mV, against 6.97 mV on the locked
50 samples, so the latch pair holds the 10 mV limit with less margin than the
50 samples suggest.

14. Replica driver below minimum width
======================================

Scaling the replica's row driver to a quarter gave its NAND a 0.25 um PFET,
under the kit's minimum, and ngspice stopped on every slice deck with no
model for that size. The row driver now clamps each scaled width at 0.42 um.

15. Sleep bench operating point
===============================

A plain operating point of the full macro in sleep did not converge at sf
even with nodesets on every bus. ngspice then fell back to gmin steps and left
every cell metastable, drawing about 395 uA of crowbar current. The sleep
bench therefore holds the stored state and the header latches by initial
conditions and reads the current at the end of a 2 us transient, after
checking that every cell and latch holds and that the current has settled.

16. SLEEP ignored with the clock stopped high
=============================================

The sleep latch was enabled only while CLK was low, so with CLK held high the
header stayed on and the sleep bench at ff drew 7.84 uA. The latch is
replaced by an arbiter between SLEEP and the cycle request, and sleep is
entered on SLEEP's grant whenever the macro is idle. The sleep bench at ff
now gives 8.6 nA with CLK high.

17. SLEEP just after a write edge lost the write
================================================

The sleep latch closed about three gates after CLK rose, after WLEN had been
set, so READY fell and the header turned off under the write (ss, SLEEP
0.04 ns after the edge). A cycle now starts only on the arbiter's grant, and
the sleep state is set only on SLEEP's grant while IDLE is high, so a started
cycle ends before READY falls. SLEEP reaches the arbiter through six hvt
inverters. Without them SLEEP won races up to 0.1 to 0.2 ns after the edge,
so a SLEEP launched by a flip-flop on the same edge could drop that edge's
write. A deck of the header and control alone placed the race 0.06 to
0.24 ns before the edge at the pins over the corners and both temperature
ends.

18. Slow cycle grant
====================

The first arbiter, with 0.42 um pair PFETs and 0.84 um filter PFETs, delayed
the grant by 0.174 ns against 0.030 ns for the inverter it replaced, and read
access rose 0.145 ns at tt. Wider pair and filter devices, a 0.84/0.84 grant
inverter and a short grant wire (the arbiter beside the control) brought the
delay to 0.139 ns.

19. Always-on leakage
=====================

A DC run of single off devices at ff, 1.95 V, 85 C gave 49 nA/um for
pfet_01v8 at L 0.15, 0.07 nA/um for pfet_01v8_hvt and 3.8 pA/um for
pfet_01v8 at L 0.5. The always-on gates whose output is low in sleep now use
the hvt cells (hokrel_inv_aon, hokrel_nand2_aon, hokrel_nand3_aon). Sleep
current at ff fell from 0.422 to 0.0086 uA.

20. Ready latch kept its state through a sleep with CLK high
============================================================

With sleep entered while CLK is high, the transparent-low ready latch could
keep a high state through the sleep and let READY rise again with CLK still
high. READY is now a set-reset latch of NAND gates, set only while CLK is low
and cleared at once when the VVDD detector's output falls.

21. Slow sleep entry at ss
==========================

A write at ss keeps IDLE low until about 4 ns after the edge, because the
replica recharges slowly. READY then fell 4.9 ns after the edge, and the 8 um
discharge needed about 7 ns more to bring VVDD below 10% of VDD. The device
is now 16 um and takes about 3.3 ns.

22. Wake bench edge missed the ramp
===================================

A forbidden edge 0.8 ns after the release met VVDD at 6% at ss, -40 C, while
at ff, -40 C READY already rises 1.74 ns after the release. A second ramp
edge 1.5 ns after the release is held high for 0.7 ns, and meets VVDD at 47
to 95% across the corners.

23. Input latch storage node too slow
=====================================

The first latch closed by the CLK pin kept the old cell's outputs, so its
storage node was also the QN port that drives the predecode, WRITE and DN,
behind a pull-up stack three devices high. In the setup bench at ss, with the
inputs 0.3 ns ahead of the edge, A0N had not risen when the CLK device cut
the stack, and the keeper restored the old address. The storage node now
drives only the Q inverter, and QN comes from a second inverter. The node
settles in about 0.55 ns at ss.

24. A write after a read stored the old data
============================================

The data latches open only ahead of a write, so a write that follows a read
waits for WEN to open them. Through the WEN latch that path took 1.48 ns at
ss, and with WEN 0.7 ns ahead row 15 kept its old word. LD now takes WEN from
the pin through one inverter, which is the same level whenever LD can open
(CLK low and the macro idle). The path takes 1.04 ns at ss, and WEN's setup
was stated as 1.1 ns, now 1.2 ns (section 29).

25. Read energy with a switching address
========================================

Alternating the measured reads between rows 15 and 0 raised the read bench's
energy at tt from 3.969 to 4.165 pJ on the unchanged circuit. VVDD probes per
block group in a copy of the slice gave, in pJ: columns 1.21, output latches
0.84, control 0.68, row drivers 0.43, sense timing 0.40, replica 0.36,
predecode 0.19. A wordline end taken from a copy of SAE saved little,
because the extra gates cost about what the shorter bitline swing saved. The
production trip on the replica bitline now ends the wordline directly, and
the read bench gives 3.98 pJ at tt. The 3.5 pJ wanted ahead of the drawn
column is not reached. A 2.0/0.5 latch pair would add 0.19 pJ, so the pair is
still 1.5/0.4.

The same probes on commit 4f578ca gave, in pJ: columns 0.94, output latches
0.84, control 0.74, sense timing 0.48, row drivers 0.42, replica 0.31,
predecode 0.18. Every Q pin toggles in the measured reads, so about eight Q
pins rise a read. With 10 fF of wire and a flip-flop's D stage at the pin,
about 16 fF a pin, those eight take about 0.41 pJ (8 x 16 fF x 1.8 V
squared, a calculation), most of the output latch share. The rest of the
periphery would have to lose about 0.5 pJ, a sixth of its energy, to reach
3.5 pJ, and no single block holds that much that the read does not need.
The largest term a circuit change could shrink is the wordline, whose 32
access gates of 0.42/2.0 um make most of its 250 fF, and that change belongs
with the drawn cell. The figure stays open against 3.5 pJ in signoff/pending.

A cell with 0.42/1.0 um access devices, to halve the wordline's gate, was
run with the replica's drivers at L = 0.5, 0.35 and 0.25 um (read bench at
tt, ss and sf_cold on copies of commit a80d2be, schematic, with the commands
of section 30 and `--corner ss`). The bitline fell about twice as fast while
the gates from the replica trip to SAE stayed as they were, so the split at
tt grew to 694, 593 and 531 mV, and the bitlines took back most of what the
wordline saved (3.94, 3.88 and 3.84 pJ). As the replica's drivers got
shorter, the screen ratio at sf_cold fell from 59.0 to 44.3% on the
bitlines and from 52.4 to 31.2% at the amplifier nodes, and with L = 0.5 um
it reached 70.8% at ss. The slow cell suits the fixed delay after the trip,
so the cell keeps its 2.0 um access devices until the sense timing gets
faster.

26. Screen delay from a second replica
======================================

A second replica bitline with proportionally more drivers, used only in
screen reads, gave screen ratios of 27 to 83% at tt depending on the driver
count, because the fixed part of the path (replica wordline rise, gates after
the trip, the late start of the bitline behind the 250 fF wordline) was as
long as the replica delay. It was dropped for two trip points on the one
replica bitline.

27. Clock pin load on the bench driver
======================================

The input latches put about 45 fF on the CLK pin. The bench's minimum clock
driver then lagged the data drivers by 25 to 48 ps, which moved the SLEEP
offsets of the sleep-entry bench by up to 0.11 ns at ff. Every slice bench now
drives CLK through a bench inverter four times the size of the data drivers.

28. Screen trip on the replica bitline
======================================

An inverter made PMOS-heavy (3.0 um against a 0.42/2.0 NMOS) to trip high on
RBL tripped later, not earlier, because the long NMOS loaded RBL and at
9 mV/ps the gate delay sets the trip point more than the switching threshold
does. The screen trip is a 0.42/0.80 NMOS against 3.0 um, and the production
trip a NOR2 of RBL and WRITE. The trip-to-SAE paths (190 and 215 ps at tt)
and the bitline's start about 150 ps after the wordline's half point make a
fixed part as long as the replica delay, so with 40% more column and replica
capacitance the screen ratio moved from 64.8% to 68.8% at tt and 67.3% at sf
(copies of the read bench with raised wire estimates, schematic). A replica
wordline started two gates earlier gave a 45% ratio and was not kept.

29. Setup at the cold slow-cell crossing
========================================

At sf, 1.6 V and -40 C the A, CEN and TM latches took 0.61 to 0.62 ns to
settle, behind the stated 0.6 ns, and WEN took 1.09 ns against 1.1 ns. The
corner is inside the specification's ranges but outside the five locked
corners, so CI never saw it. The stated setup is now 0.7 ns for A, D, CEN and
TM and 1.2 ns for WEN, and the setup bench applies those leads. At the same
crossing the margin is 0.046 ns (`signoff sim sweeps/crossings.toml setup
--corner sf_cold -j 1 --samples 0`, schematic).

30. Amplifier nodes behind the bitlines
=======================================

Behind the 0.42 um isolation devices the amplifier nodes follow the bitlines
about 90 ps late at tt, with the bitline falling at about 1.1 mV/ps, so ST
and SC hold about 40% less split than the bitlines when SAE fires, and the
lag weighs more in the shorter screen read. Three changes were run on copies
of the circuit, each with the read bench at tt and at sf_cold
(`signoff sim signoff/hokrel.toml read --corner tt --samples 0 -j 1` and
`signoff sim sweeps/crossings.toml read --corner sf_cold --samples 0 -j 1`,
schematic). None was kept, because every one that moved the amplifier ratio
enough cost read energy the 4 pJ limit does not have.

.. list-table::
   :header-rows: 1

   * - Circuit
     - tt energy pJ
     - tt split, bitline / amplifier mV
     - tt ratio, bitline / amplifier %
     - sf_cold ratio, bitline / amplifier %
   * - as built, 0.42 um isolation
     - 3.977
     - 332 / 196
     - 64.7 / 53.5
     - 55.0 / 44.8
   * - 0.84 um isolation
     - 4.038 (missed)
     - 302 / 229
     - 64.1 / 59.5
     - 53.2 / 53.2
   * - 1.26 um isolation
     - 4.123 (missed)
     - 284 / 235
     - 64.2 / 61.1
     - 53.4 / 54.4
   * - 0.84 um isolation, 0.6 um tail
     - 3.997
     - 283 / 220
     - 62.3 / 56.8
     - 51.0 / 48.9 (missed)

The wider devices add about 20 fF of gate to ISO by area, and ISO swings
once a read. They also tie each amplifier node more closely to its bitline,
so the bitline split falls while the amplifier split rises. The 1.26 um devices also brought the
offset sigma on the locked 50 samples from 6.97 to 6.56 mV (offset bench at
tt, with the bench's lumped load of the other isolation devices left at
0.42 um). A smaller tail took back most of the energy, but the sf_cold ratio fell
on the bitlines and on the amplifier nodes, there below 50% (the cause was
not probed). The amplifier ratio at sf_cold stays at 44.8% in signoff/pending. A
lower-energy read path, most of all a lighter wordline, is the way to afford
wider isolation devices, and that belongs with the drawn cell. With the
circuit of section 32, whose isolation devices are 0.84 um wide, the
amplifier ratio at sf_cold is 50.3%.

31. Sleep bench settling at fs hot
==================================

At fs, 1.95 V and 85 C the sleep bench found a drift of 0.104% between the
middle and the last time point and printed no figure. The same bench run to
8 us gave 4.3303, 4.3303 and 4.3303 nA at 1, 2 and 4 us, so the current had
settled. The middle index of the uneven time steps fell well before 1 us,
and with free steps the last point carried an integration error of about
0.1% on a 4.3 nA current. The bench now holds the step at 50 ns and reads
the first microsecond's end by time. At fs_high_hot it gives 4.33 nA with CLK
low and 4.37 nA with CLK high (`signoff sim sweeps/crossings.toml sleep
--corner fs_high_hot --samples 0 -j 2`, schematic), and at ff it gives the
same 8.57 and 8.62 nA as before.


32. Read energy with the input pins counted
===========================================

The read bench counted only the supply, so the charge that the bench drivers
pushed into the macro's input pins was left out. The CLK pin alone carries
the clock devices of 23 input latches, two NOR gates, two clock inverters
and 10 fF of wire. With a 0 V source at every input pin and the positive
part of each pin's current added, the read bench gave 4.150 pJ at tt on
commit 748aed9 (supply 3.977 pJ, pins 0.173 pJ, of which CLK 0.154 pJ and
each switching address pin 0.003 pJ), over the 4 pJ limit.

The read bench now also puts the screen read first, so that TM is low
before the two measured production reads and its edge no longer falls in
the energy window. On the old bench order that edge cost about 0.02 pJ a
read through the TM latch and the tap select.

Energy probes split VVDD by block in copies of the read deck, with a 0 V
source in each block's supply (runs at tt outside CI, schematic). On commit
748aed9 they gave, in pJ a read: columns 0.94, output latches 0.84, control
0.74, sense timing 0.48, row drivers 0.42, replica 0.31, predecode 0.18 and
pins 0.17. The amplifier node that the latch pulls to ground, about 7 fF in
each of 16 columns, and the 16 Q loads that toggle in every measured read
(about 0.41 pJ a read) are the largest terms, and neither can be removed.
The changes below were kept.

- The output latch moved to VDD as a gated NAND latch that the amplifier
  nodes set directly (section 33). The node buffers, the NOR3 and one
  inverter stage are gone, which saved 0.22 pJ and 0.11 ns of access.
- The isolation devices take SAE on their gates, 0.84 um wide. The ISO gate
  and its 12 fF of wire, and the write hold devices with WR_N, are gone. The
  wider devices lift the amplifier ratio at sf_cold (section 30).
- The replica's four driver cells have 0.42/0.5 access devices, the same
  current as eight 0.42/1.0 devices at a quarter of the gate on RWL, with
  twelve idle cells so that RBL keeps sixteen access junctions. This saved
  0.07 pJ and brought RBL's undershoot from -0.29 V to about -0.05 V
  (section 34).
- Both clock inverters of the control are 0.42/0.84 um. Smaller clock
  devices in the data latches took the CLK pin from 47.5 to 37.2 fF, but
  cost D's setup at sf_cold (section 39), so they are 0.84 um again and the
  pin is 46.1 fF.
- The address latch outputs, the predecode gates, the WLEN and precharge
  drivers, the SAE driver and the amplifier tails are smaller. The write
  chain starts with WRITE, so that it stays still in reads.

Each attempt below was run with the read bench (`signoff sim
signoff/hokrel.toml read --corner tt --samples 0 -j 1`, and `signoff sim
sweeps/crossings.toml read --corner sf_cold ...` where the column says so),
on the schematic. Energies up to the row marked with a star used the old
bench order, with the TM edge in the window, and add the pin charge from
the probe. The wire estimates of section 35 apply from the fifth row on.

.. list-table::
   :header-rows: 1

   * - Circuit
     - tt energy pJ
     - tt split mV, bitline / amplifier
     - tt ratio %, bitline / amplifier
     - Kept
   * - commit 748aed9
     - 4.150
     - 332 / 196
     - 64.7 / 53.5
     - 
   * - output latch on VDD
     - 3.926
     - 330 / 192
     - 64.8 / 53.3
     - yes
   * - lighter clock, address and WLEN loads, RWL ended by WOFF in its last
       stage
     - 3.882
     - 381 / 233
     - 63.9 / 54.2
     - the RWL change no (WOFF's load raised the split, RBL still -0.25 V)
   * - replica pull-downs released by WOFF, 0.7 um tails, smaller SAE
       driver and predecode NORs
     - 3.767
     - 285 / 152
     - 60.5 / 45.0
     - the release no (RBL -0.45 V, section 34)
   * - the same without the release
     - 3.718
     - 277 / 147
     - 62.3 / 46.4 (missed)
     - yes
   * - 0.84 um isolation, quiet write chain, wire estimates of section 35
     - 3.762
     - 210 / 151
     - 57.6 / 49.7 (missed)
     - yes
   * - screen trip 0.42/0.8 against 2.2 um, production trip NMOS 0.6 um
     - 3.748
     - 201 / 143
     - 64.9 / 57.7
     - no
   * - isolation on SAE, output latch enabled by READ and READY
     - 3.686
     - 257 / 141
     - 68.7 / 61.6
     - yes
   * - replica drivers 0.42/0.5 instead
     - 3.683
     - 221 / 161
     - 67.8 / 62.0
     - yes
   * - both, trips as before (*)
     - 3.638
     - 290 / 165
     - 65.1 / 58.1
     - yes
   * - wordline driver 2.0/4.0 um
     - 3.622
     - 343 / 208
     - 70.5 (missed) / 66.9
     - no
   * - both, new bench order (sf_cold 64.4 / 49.8)
     - 3.608
     - 291 / 165
     - 65.8 / 58.8
     - yes
   * - precharge driver 1.2/2.4, SAE driver 2.2/2.6, 0.6 um tails,
       predecode NAND2 0.64, LD NOR 1.5/3.0
     - 3.567
     - 303 / 171
     - 66.3 / 60.1
     - all but the LD NOR (setup margin at ss fell from 0.150 to 0.073 ns)
   * - replica predecode copy matched to the predecode
     - 3.560
     - 316 / 181
     - 68.4 / 62.8 (ss 70.3, missed)
     - yes
   * - screen trip PMOS 3.6 um (sf_cold 65.8 / 51.8)
     - 3.566
     - 320 / 183
     - 66.0 / 60.2
     - no
   * - screen trip PMOS 4.8 um (ff amplifier ratio 49.9, missed)
     - 3.577
     - 327 / 189
     - 62.9 / 56.6
     - no
   * - screen trip PMOS 4.2 um (sf_cold 64.6 / 50.3)
     - 3.571
     - 324 / 186
     - 64.2 / 58.2
     - yes
   * - data latch clock devices 0.84 um again, CLKI inverter 0.42/0.84,
       precharge driver 1.0/2.0
     - 3.588
     - 323 / 186
     - 64.2 / 58.0
     - yes

The kept circuit gives 3.588 pJ at tt, 3.423 pJ from the supply and
0.164 pJ into the pins. The probes on it gave, in pJ a read: columns 0.91,
control 0.64, output latches 0.58 (about 0.41 of it the Q loads), row
drivers 0.43, sense timing 0.40, replica 0.23, predecode 0.17, header and
array 0.07, and the pins 0.16 (0.15 of it CLK).

With 40% more capacitance on every bitline, amplifier node and the replica
bitline (wire estimates of 18, 4.8 and 7.5 fF in a copy of the kept circuit,
from the node totals of section 35), the read bench gave 3.830 pJ at tt,
with a screen ratio of 69.0% on the bitlines and 62.5% at the amplifier
nodes, and 67.8% and 60.4% at sf. Both stay inside the window, but only by
1.0 point at tt, because the replica's delay grows with the column while
the gates after the trips do not. The screen ratio stays in signoff/pending
for that reason.

33. Last read lost on sleep entry
=================================

The output latch was on VVDD and READY_N reset it, so once a read's cycle
had ended and the sleep grant set the sleep state, Q fell to 0 before the
next clock edge. A microcontroller that raised SLEEP from a flip-flop on a
read's edge sampled 0x0000 instead of the word read.

The output latch is now a pair of gated NAND gates on VDD with hvt pull-ups,
and Q is driven from it on VDD. Each amplifier node drives one PMOS and one
NMOS gate at the rail end of its stack, so its load is the same whichever
value the latch holds. RDEN_N, a NAND of READY and READ in the header,
enables the set paths, so the latch ignores the amplifier nodes while VVDD
is off or ramping and during writes, when the isolation devices are on and
the amplifier nodes follow the written bitlines. Q keeps the last read
through sleep and wake-up until the next read, and is undefined after
power-up until the first read. The sleep_read bench reads row 15 with the
inverse word on Q, raises SLEEP 0, 0.05 or 0.3 ns after that edge, and
checks Q just before the next edge and again before the first edge allowed
after a second release, with an ignored edge on the VVDD ramp between.

34. Replica bitline below ground
================================

The replica bitline fell to ground about 0.2 ns before RWL fell, and RWL's
fall through the drivers' gate-to-drain capacitance, with the drivers in
the linear region, then pulled RBL to -0.29 V at tt. Two changes that
stopped the discharge earlier made it worse or no better (read bench at
tt, section 32). Ending RWL in its last stage with WOFF left RBL at
-0.25 V, since RBL still reached ground before RWL fell. Releasing the
drivers' pull-downs with an inverter of WOFF gave -0.45 V, because the
falling pull-down gates coupled the driver nodes below ground as well.
Four drivers of 0.42/0.5 um carry the same current with a quarter of the
gate, so the coupling is a quarter as large. RBL's minimum is now printed
by the read bench as rbl_min_mv.

35. Bitcell pitch and wire estimates
====================================

The long access device sets the cell's height. The estimate below comes
from the kit's rules for diffusion, poly, contacts and well spacing, and is
not a drawn cell. Along the bitline, the 2.0 um access gate with a contact
on each side and the pull-down beside it take about 3.2 um, and across it
two NMOS strips, two PMOS strips and the well spacing take about 3.6 um, so
the cell is about 11.5 um2.

The wire estimates follow from that pitch at 0.18 fF/um. The bitline runs
16 x 3.2 um plus about 10 um to the amplifier (11 fF, was 8 fF for a
2.8 um pitch), the wordline 16 x 3.6 um (10 fF, was 8 fF), the replica
wordline past eight replica cells (5 fF), and the amplifier node 10 um to
its output latch (2 fF). An AC run of one column and the replica at tt
(schematic, outside CI) gave node totals of 17.6 fF on a bitline, 7.0 fF on
an amplifier node and 38.3 fF on the replica bitline with its trip gates.

36. Clock low time
==================

No minimum CLK low time was stated. The input latches open as CLK falls,
and the latch node and the WEN path through LD must settle before CLK rises
again. The capture bench, with every input from a kit flip-flop, failed
with CLK low for 0.82 ns at ss and 0.72 ns at fs and passed at 0.87 ns.
The setup bench kept 0.009 ns of margin at 1.0 ns at ss and lost bits at
0.8 ns (sweeps on copies of the capture and setup benches of commit
70ed7bd, schematic). The stated minimum is 1.5 ns, and both benches hold
CLK low for exactly 1.5 ns before every edge after the first.

37. Edges between release and t_WS
==================================

READY rises about 1.7 ns after SLEEP falls at ff, -40 C, and an edge after
READY is a normal cycle. The wake_early bench puts a CEN-low write edge of
the inverse word 6 ns after the release at ff, -40 C and reads row 15 at
t_WS, and the write is executed. Edges before READY are ignored, as the
wake bench shows, and the README states both.

38. Control variables in testbench measurements
===============================================

The first capture sweeps failed on vectors named like cell_15_{0}, because
ngspice expands {$var} inside meas names and node paths but not in let and
if expressions. Vector names now end in $var, and braces stay only inside
node paths.

39. Crossings of the reworked circuit
=====================================

`make crossings` was run again on commit 163f49a, with sleep_read added to
its benches. The ss_cold read, capture and sleep runs were ended by the
kernel for memory while a clean-clone `.ci/run` shared the machine, and were
run again alone. Every figure comes from `signoff sim sweeps/crossings.toml
BENCH --corner CROSSING -j 1 --samples 0`, on the schematic. The table below
gives the read figures at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - access ns
     - split mV, bitline / amplifier
     - ratio %, bitline / amplifier
   * - ss_cold
     - 3.005
     - 435 / 222
     - 67.3 / 57.5
   * - ff_low_hot
     - 1.922
     - 222 / 135
     - 59.4 / 50.6
   * - ff_cold
     - 1.361
     - 464 / 222
     - 64.8 / 60.1
   * - sf_cold
     - 2.668
     - 518 / 197
     - 64.3 / 49.98 (missed)
   * - fs_high_hot
     - 1.664
     - 249 / 174
     - 62.9 / 56.2
   * - ss_low_rc
     - 2.832
     - 243 / 161
     - 66.7 / 60.4
   * - ff_high_rc
     - 1.427
     - 272 / 165
     - 59.2 / 52.3

At every crossing the pattern bench (half 0), sleep_entry at its four
offsets, sleep_read at its three offsets, capture, setup, wake and
wake_stopped gave no error, and the sleep current was 1.5 to 8.1 nA
(1.6 nA at ss_cold). The hold margin was 0.053 to 0.185 ns and the
setup margin 0.048 to 0.398 ns. Wake-up took 13.4 to 15.1 ns, and the read
SNM was 429 to 611 mV.

The first of these runs, with 0.42 um clock devices in the data latches,
found D's setup at sf_cold 0.865 ns against the stated 0.7 ns (setup margin
-0.139 ns). The smaller devices slowed the rise of the latch node through
its three-high pull-up. They are 0.84 um again, and the margin there is
0.048 ns. The CLK pin is 46.1 fF with them, and the read energy 3.588 pJ.
The amplifier ratio at sf_cold moved from 50.3% to 49.98% with the same
change, and stays in signoff/pending. The 200-sample offset run (make
offset200, amplifier of commit c16d60c, which has not changed since) gave a
sigma of 8.42 mV, and the locked 50 samples 8.00 mV in the `.ci/run` of
commit 163f49a, up from 6.97 mV with the 1.0 um tails and 0.42 um
isolation devices. Both are under the 10 mV limit and above the 7 mV aimed
at.


40. Drawn read column
=====================

The read column is drawn by layout/hokrel_column.tcl from the kit's device
generators in Magic, with every wire painted by the script. `make layout`
writes the GDS, the .mag files and Magic's own extraction under
build/layout, and signoff extracts the cells again (capacitance only) for
every bench. The script draws eight cells, each held to its own schematic
by LVS:

- hokrel_bitcell, 6.0 x 3.85 um. The access devices sit in a row at the
  cell's foot under the wordline (metal 1), the pull-downs above them and
  the pull-ups in an n-well at the top. The storage nodes are two vertical
  li lines, and each inverter's gate poly is joined through the gap between
  the n and p rows. The cross-coupling crosses over in metal 1. Every cell
  has its own substrate and well taps.
- hokrel_bitcell_load, the same frame with the access devices alone, their
  inner ends tied to VSS and VDD as in the schematic.
- hokrel_precharge, hokrel_write_driver and hokrel_sense_amp at the
  column's foot, 2.3, 4.8 and 9.45 um tall.
- hokrel_column, sixteen cells and the periphery, and hokrel_column_load,
  fifteen load cells, one cell in row 15 and the same periphery, with BL
  and BLB as ports.
- hokrel_column_replica, sixteen load cells and the same periphery, with BL
  and BLB as ports (section 41 gives the reason).

Bitlines and supplies run in metal 2: BL and BLB at the column's edges,
VDD at 2.0 and 4.0 um in the array, VSS on the axis, and VVDD at 1.355 and
4.645 um in the periphery. Wordlines and column controls run across in
metal 1.

The latch pair is drawn A B B A in one row, each device split in two
0.75/0.5 um halves, so both devices have their centroid on the column
axis. ST and SC have one metal 1 line each, of the same length, above and
below the row, and one metal 2 line each at the same distance from the
axis.

The slice's fifteen load columns and the replica column take their wiring
from the same drawing. The replica is a hokrel_column_replica with every
row idle and its four driver devices added on RBL, so RBL carries the
extracted bitline, sixteen access junctions, the periphery and the
amplifier input of a drawn column. The wire estimates of the schematic
column are gone, and the wordline, SAE, PRE_N and WE estimates now cover
only the run from their drivers to the array's edge (1, 3, 3 and 3 fF).

Failures met while drawing, each with its cause and fix:

- Every port failed LVS as unlabelled. Signoff wants a port's label on a
  shape drawn in the top cell, so the script paints a small patch of the
  wire's layer under each label there.
- The precharge cell's VVDD label sat above the end of its metal 2 line,
  which stops short of the array's VDD. The label moved onto the line.
- Magic's rules found a notch of n-well between the generators' wells of
  the two pull-ups, li short of 0.08 um over the tap contacts, a poly
  contact with too little poly around it and n-well too close to the
  latch's diffusion. Each was mended in the script.
- A second run of the script loaded the .mag files of the first and drew
  over them. `make layout` now starts from an empty folder.
- A first planted fault moved one latch drain to the SC line. Its contact
  landed 0.175 um from the gate contact beside it, under the 0.19 um rule,
  so the layout failed to build rather than fail LVS. The planted fault is
  a missing BLB contact in the cell instead.

The extracted wiring, per column, is set against the estimates it replaces
in the table below (signoff extract of the final drawing).

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Schematic estimate
   * - bitline
     - 10.0 fF
     - 11 fF
   * - amplifier node ST / SC
     - 4.21 / 4.20 fF (amplifier wiring included)
     - 2 fF (wire to the output latch only)
   * - wordline, per column
     - 2.35 fF (37.6 fF across 16 columns)
     - 10 fF across the array
   * - SAE, per column
     - 1.57 fF (25 fF across 16 columns)
     - 12 fF across the array
   * - PRE_N, per column
     - 1.46 fF (23 fF)
     - 12 fF across the array
   * - WE, per column
     - 1.39 fF (22 fF)
     - 12 fF across the array
   * - storage node Q / QB
     - 1.7 fF each
     - none

41. Read path on the extracted column
=====================================

The first read bench on the extracted column gave 2.160 ns, a 372 mV split,
a screen ratio of 87.7% and 71.9% (bitlines, amplifier) and 4.249 pJ at tt.
The schematic still held its wire estimates for the wordline, SAE, PRE_N and
WE across the whole array, so those lines were counted twice, and the
heavier SAE pushed both taps late. The attempts below were each run with
the read bench at tt on the extracted column (`signoff sim
signoff/hokrel.toml read --corner tt -j 1 --samples 0`, outside CI).

.. list-table::
   :header-rows: 1

   * - Circuit
     - access ns
     - split mV
     - ratio %, bitline / amplifier
     - energy pJ
     - Kept
   * - first extraction
     - 2.160
     - 372
     - 87.7 / 71.9
     - 4.249
     -
   * - in-array wire estimates dropped, SAE down one narrow metal 2 line
     - 2.031
     - 351
     - 68.5 / 63.1
     - 4.060
     - yes
   * - five or six replica drivers
     - 2.008 / 1.995
     - 326 / 312
     - 68.0 / 61.3, 68.0 / 60.0
     - 4.048 / 4.046
     - no
   * - SAE driver 3.0/3.6 um
     - 1.964
     - 301
     - 63.1 / 56.1
     - 4.094
     - no
   * - TAIL lines 1.0 um from ST and SC, VSS off the axis
     - 2.040
     - 359
     - 70.0 / 64.1
     - 4.062
     - yes
   * - no precharge equalizer, 0.6 um isolation, array VDD away from the
       bitlines
     - 2.001
     - 376
     - 66.4 / 57.0
     - 3.969
     - all but the isolation width
   * - access devices 0.42/1.0 um, eight replica drivers
     - 1.926
     - 871
     - 85.5 / 74.9
     - 4.057
     - no
   * - amplifier redrawn with SAE on one line, 0.84 um isolation
     - 1.945
     - 313
     - 61.5 / 53.7
     - 3.922
     - yes
   * - SAE driver 1.8/2.1 um
     - 1.989
     - 353
     - 64.8 / 59.0
     - 3.903
     - yes

The block probes of section 32, run on a copy of the extracted read deck,
put the extra energy in the columns (0.15 pJ, mostly the amplifier nodes),
the SAE driver (0.13 pJ) and the row drivers (0.09 pJ). The amplifier now
takes SAE on one metal 1 line across the column. The tail sits under that
line with a short li riser to its gate, so the metal 2 line that carried
SAE down the amplifier is gone, and SAE's wiring fell from 5.2 to 1.6 fF a
column.

Shorter access devices (0.42/1.0 um) halve the wordline's gate charge, but
the time from wordline to SAE is set mostly by the gates after the trips,
so the split grew with the cell current to 870 mV and the bitlines cost
what the wordline saved. The access devices stay 0.42/2.0 um.

The replica was first a hokrel_column_load. Its one real cell, in row 15,
was set by no bench, and the DC solution left both its nodes at 0.68 V,
which drew 6.7 uA in the sleep bench at ff. The replica column has load
cells in every row now, and the sleep current is 11.3 nA at ff again.

The predecode of section 32's last rows had only one of its four gated
NAND3 gates at 0.84/0.64 um, though the text said all four. All four are
matched to the replica's copy now, and every figure above includes them.

42. Writes at ff on the extracted cell
======================================

The read bench at ff (1.95 V, 85 C) read every bit wrong on the extracted
column, because the write of cycle 1 had not flipped the cells. The
wordline was high for 1.0 ns. QB fell to 0.40 V, but Q rose only to
0.53 V through the long pull-up and the access device before the wordline
fell, and the cell returned. The storage nodes now carry 1.8 fF of wiring
each (1.7 fF in the final drawing), and the fast write chain at ff leaves
the least time. Four plain
inverters before the last stage of the write chain lengthen the write
pulse by about 0.4 ns at ff without loading TRIP, since added gated
stages raised the screen ratio through TRIP's load (61.4% against 64.3%
at ff with two more gated stages, 67.1% with four). The read bench and
the pattern bench pass at ff and ss with the change.

43. Amplifier balance in the drawn layout
=========================================

With both TAIL lines 1.0 um from the amplifier lines, the extraction gave
SC 0.11 fF more coupling to TAIL than ST, and the offset bench with no
mismatch gave -5.8 mV, against 0.0 mV on the schematic. A copy of the
schematic amplifier with 0.113 fF from SC to TAIL gave -2.9 mV, so that
coupling was the cause: TAIL falls by about 1.2 V as SAE rises and kicks
SC down more than ST. Moving the lower TAIL line farther from SC did not
change the coupling, but moving the upper line to 0.5 um from ST matched
the two at 0.77 fF. The offset with no mismatch is now -0.58 mV (`signoff sim
signoff/hokrel.toml offset --corner tt --samples 0`, extracted amplifier),
and the amplifier nodes' total wiring is 4.16 and 4.15 fF in signoff's extraction
of the column.

44. Offset of the extracted amplifier
=====================================

The offset bench on the extracted amplifier, with the latch pair at
1.5/0.4 um as on the schematic, gave a sigma of 10.33 mV over 200 seeded
samples at tt (8.97 mV over the first 50, which the locked row uses),
against 8.42 mV over 200 on the schematic. The heavier amplifier nodes
(4.2 fF of wiring each, where the schematic had 2 fF) leave the latch pair's
mismatch more time to act before the nodes part. Two variants were run
over the same 100 seeds (`signoff sim signoff/hokrel.toml offset --corner
tt --samples 100 -j 4`, extracted amplifier):

.. list-table::
   :header-rows: 1

   * - Amplifier
     - sigma, 100 samples
     - read energy at tt
   * - latch 1.5/0.4 um, pull-ups 0.6/0.15 um
     - 10.84 mV
     - 3.896 pJ
   * - pull-ups 0.6/0.30 um
     - 10.84 mV
     - not run
   * - latch 1.5/0.5 um
     - 8.55 mV
     - 3.951 pJ

The latch pair is 1.5/0.5 um now. Its offset with no mismatch is -0.58 mV
(the same command with --samples 0)
and its nodes' wiring is 4.21 and 4.20 fF after the change. The sigma is
under the 10 mV limit and above the 7 mV aimed at, and stays on the pending
list for that reason. A longer latch would cost more of the read energy,
which is 3.95 pJ against the 4 pJ limit.

45. Crossings of the drawn column
=================================

`make crossings` was run on commit 8778e57 with the drawn column in every
bench (extracted column, schematic gates, outside CI, eight runs at a time).
The table below gives the read figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - access ns
     - split mV, bitline / amplifier
     - ratio %, bitline / amplifier
   * - ss_cold
     - 3.283
     - 468 / 175
     - 70.4 (missed) / 56.3
   * - ff_low_hot
     - 2.092
     - 241 / 127
     - 60.4 / 51.0
   * - ff_cold
     - 1.476
     - 501 / 204
     - 71.2 (missed) / 62.9
   * - sf_cold
     - 2.912
     - 548 / 155
     - 73.8 (missed) / 50.3
   * - fs_high_hot
     - 1.796
     - 259 / 160
     - 61.3 / 54.0

At -40 C the bitline ratio is over 70%. Probes on the sf_cold read give
the same ratio of screen to production time from the wordline (0.78) as at
tt, but the bitline falls 548 mV by the production SAE against 352 mV at
tt. The long-channel cells gain more current in the cold than the
replica's 0.42/0.5 um drivers with their pull-downs in series, so the
split grows into the part of the discharge where the cell current falls
off, and the screen split is a larger share of it. A stronger SAE driver
(2.0/2.35 um) gave 68.4% at sf_cold but 49.5% at the amplifier at ff.
Drivers with the cells' own length would track, but put four to sixteen
times the gate on the replica wordline, and the read energy has 0.05 pJ
left. The case stays in signoff/pending.

At the two crossings of the passives, ss_low_rc gave 3.081 ns, 261 / 141
mV and 64.5 / 59.7%, and ff_high_rc 1.540 ns, 293 / 160 mV and 61.4 /
52.8%. The read energy row, which the specification sets at tt, printed 4.6
to 5.1 pJ at the 1.95 V crossings.

The pattern bench (half 0), sleep_entry at its four offsets, sleep_read at
its three offsets, capture, setup, wake and wake_stopped gave no error at
any crossing. The hold margin was 0.053 to 0.185 ns and the setup margin
0.047 to 0.397 ns (sf_cold the least). Wake-up took 13.5 to 15.3 ns, and
the read SNM was 429 to 611 mV. The sleep current was 1.5 to 8.1 nA where
it was printed. At ff_cold every cell and header node held, but the supply
current moved 0.12% over the second microsecond, more than the bench's
0.1% settling test, so the bench printed no current there. The offset
bench ran its two samples at every crossing (offsets of about -8 and
+12 mV), which checks that it runs and says nothing of the sigma.

46. Column bench timing
=======================

The column bench fires SAE a fixed time after the row select, since no
replica tracks the corner there. The time was first set on the schematic
column for about 130 mV at the amplifier nodes at ss (1.1 ns at the
sources, 0.74 ns from wordline to SAE). On the drawn column with the
1.5/0.5 um latch pair it gave 96.9 mV at ss, under the 100 mV of the
column_amplifier_split row. The read bench of the drawn column puts SAE
0.79 ns after the wordline at ss (50% points, production read), so the
column bench now uses that delay (1.17 ns at the sources, 0.794 ns
measured), and gives 171 mV on the bitlines and 122 mV at the amplifier at
ss (`signoff sim signoff/hokrel_column.toml column --corner ss`).

47. Names of extracted nets in the benches
==========================================

The extraction flattens each column, so a cell's storage node, xc15.q on
the schematic, is the net xc15_q inside the extracted column. The bench
generator and the sleep bench name the flattened nets. One .save list in
the sleep_entry generator still used the schematic names, and every
sleep_entry run of the first clean-clone run on the drawn column failed
with no such vector. The sleep bench's sum of the cells' pull-up currents
named devices that the extraction renumbers, and it now prints the rest of
the sleep current after the header and always-on shares (rest_ua) instead.

48. Model fit: one law for every logic stage
============================================

The first fit gave all logic stages (CLK to WLEN, WLEN to WL15, SAE to Q)
one threshold, one alpha and one temperature exponent, and let the replica
discharge follow the cell's read current. At tt (`signoff sim ... model`
on commit 93197c5's circuit) the production sense delay at -40 C came out
10.7% fast, because the replica's 0.42/0.5 um drivers gain little current in
the cold while the 2.0 um access device gains 30%. The replica current now
takes the cell's supply law and a temperature law of its own. At sf the
shared temperature exponent then missed the CLK-to-WLEN delay at -40 C by
6.7%, since the stages mix NFET and PFET paths differently. Each logic
stage now has its own alpha and temperature exponent, with one shared
threshold. The fit misses its own delays and currents by at most 1.3% at
any corner.

49. Model fit: the bitline split
================================

A split of cell current times the time from the wordline's midpoint to SAE
gave a screen ratio of 78% against 65% on transistors at tt, because the
cell reaches its full current only as the wordline completes its swing. The
split now counts from a fraction of the row delay after the midpoint
(WORDLINE_RISE, about 0.4), fitted with the bitline capacitance to both
modes at the three supplies. The run at the other end of the temperature
range sets a power law for the capacitance and a linear law for that
fraction. A single capacitance law missed the -40 C splits at ss and sf by
12 to 15%, and a power law for the fraction failed at sf, where the
fraction falls below zero in the cold. The split fit is held to 8% at its
own points, looser than the 5% of the delays, because one wordline law
for both modes leaves the ends of the supply range 4 to 6% off.

50. Model bench time
====================

The first model bench ran each block condition and each slice read as its
own ngspice process from deep sleep. A process spent 35 s of its 55 s in
parameter expansion of the kit's models, and the wake-up ramp was the
costliest part of each transient. The bench now writes the same
`.spiceinit` as signoff's own runs (ng_nomodcheck and the kit's hsa
behaviour), runs the four block conditions in one ngspice process with
`alterparam` and `option temp` in a control loop, and starts the slice awake
and idle, with the WLEN latch and READY set by `.ic` and checked at 0.5 ns.
A corner then takes about 2.7 minutes with five corners running at once.
In one of the first five-corner runs the tt process ended after the third
condition with no message and a truncated log. The same deck, run again
alone, finished normally; the cause was not found.

51. Model: writes with an unknown address bit
=============================================

The model first treated a write whose address had any unknown bit as a
possible write of every word, so a write to 4'b00x1 left unknown bits in
all sixteen words. Only words 1 and 3 can be named by such an address. The
pin-rule testbench (tests/cases/model_rules_tb.sv) showed it as an unknown
word 2, and the model now merges the data only into the words whose known
address bits agree.

52. Model bench under the planted screen-trip fault
===================================================

In the first clean-clone run with the model (commit 306fbda), the planted
narrow screen-trip PFET moved the model's screen ratio to 107 to 112% at
tt, ff and fs, but at ss and sf the bench stopped: the two splits at -40 C
asked for a negative bitline capacitance, because the screen SAE then
fires after WOFF has ended the wordline and the bitline no longer falls.
signoff counts a bench that stops as an error, not as a missed row, so the
fault was not caught. The fit now searches the wordline rise at the other
temperature for the value where both splits give the same positive
capacitance, which is the exact solution for the sound circuit, and the
bench prints the fit's worst misses (fit_delay_error_pct and
fit_split_error_pct) for two rows of their own instead of stopping on them.
Refitted from the fault run's block logs, ss and sf give screen ratios of
117 and 109%.

53. Screen ratio in the cold: replica drivers of longer channel
===============================================================

Section 45 left the bitline screen ratio over 70% at -40 C (73.8% at sf,
1.6 V) and recorded one attempt, a stronger SAE driver, which brought
sf_cold to 68.4% but the amplifier ratio at ff to 49.5%. Two more attempts
gave the replica drivers a longer channel, so that their current would
follow the cells' in the cold. Each ran the read bench at tt and at the
sf_cold crossing on a copy of commit 50764c5 with only
spice/hokrel_replica.spice changed (`signoff sim`, outside CI). The results
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Replica drivers
     - tt split mV
     - tt ratio %
     - tt energy pJ
     - sf_cold ratio %, bitline / amplifier
   * - 4 x 0.42/0.5 (as built)
     - 350
     - 64.8
     - 3.95
     - 73.8 / 50.3
   * - 16 x 0.42/2.0, the cells' own device
     - 1085
     - 87.4
     - 4.61
     - 93.3 / 97.3
   * - 8 x 0.42/1.0
     - 493
     - 73.7
     - 4.09
     - 81.1 / 72.5
   * - 12 x 0.42/1.0
     - 519
     - 76.0
     - 4.14
     - 82.6 / 77.4

A longer driver gives less current than its length suggests, and more
drivers load the replica wordline, whose quarter-size row driver then
rises later, so every such replica tripped later and the split grew at
every corner, with the ratio. Keeping the tt split at 350 mV with the
cells' own device would take about fifty drivers and a replica wordline
driver to match, and the read energy is already over its 4 pJ limit with
eight 1.0 um drivers. With the read energy held at 4 pJ and the amplifier
ratio at ff over 50%, no replica tried here brings the cold bitline ratio
under 70%. The row stays on the pending list with its best figure, 73.8%.

54. Sleep bench at ff, -40 C: the final time point
==================================================

Section 45 left the sleep bench at the ff_cold crossing without a figure,
because the supply current moved 0.12% over the second microsecond against
its 0.1% settling test. A 6 us run of the same deck showed the current at
2.5108 nA from 1 to 6 us within 0.004%, and only the final time point of
each run 0.16% off. The bench now reads the supply one step before the end
(step 50 ns). At the ff_cold crossing it gives 2.52 nA (CLK low and high)
and an always-on share of 0.42 nA, and at ff, 85 C the figures are
unchanged (11.28 nA, `signoff sim` of both, outside CI).

55. Offset aim: a wider latch pair
==================================

The plan aims the amplifier offset at about 7 mV sigma against the limit
of 10 mV. Two latch pairs are recorded in section 44: 1.5/0.4 um gave
10.84 mV and 1.5/0.5 um, as built, 8.55 mV over 100 seeds (7.94 mV over the
locked 50). A third attempt widened the pair to 2.0/0.5 um in copies of the
extracted amplifier and columns of commit 50764c5, with only the four latch
devices' widths and junctions scaled and the drawn wiring kept (`signoff
sim`, outside CI). Over the same 50 seeds the sigma fell to 6.30 mV, but the
read energy at tt rose from 3.951 to 4.086 pJ, over the specification's
4 pJ, since each of the sixteen amplifiers swings about 2.6 fF more on one
latch node in every read. A redrawn pair would also add wire. Access, splits
and ratios stayed within their rows (tt 2.025 ns, 344 mV, 65.2%; ff
amplifier ratio 52.2%; ss 3.097 ns). With the read energy 0.049 pJ under its
limit, the offset aim cannot be met by the pair's area alone, and the row
stays on the pending list with its best figure on the built design,
8.55 mV over 100 seeds.

56. Model: a short CLK high time
================================

The self-test bench found that the model's rule for a CLK high time under
t_CH did not hold. The X put on Q at the falling edge was overwritten by
the read's own update at the access time, a write with a short pulse left
its word written, and the rule took CEN at the falling edge instead of the
CEN taken at the rising edge, so a no-operation edge could clear Q. The
cycle now records what it ran (read, write and address), and a short pulse
makes the written words unknown and Q unknown after the read's update.
Three cases of the pin-rule testbench cover it (high_short_read,
high_short_write and high_short_no_operation), and all three failed on the
old model.

57. Self-test controller: element 4 started at word 0
=====================================================

The first controller stepped from element 3 to element 4 (down r1 w0) at
word 0 instead of word 15, so element 4 touched only word 0 and a
fault-free macro failed at the final up r0. The self-test bench caught it
on its operation check and on fail at done. Elements 3 and 4 now both
start at word 15.

58. Column shields and precharge equalizer
==========================================

Neighbouring columns of the first drawing coupled. A column was 6.0 um wide
with BL at its left edge and BLB at its right edge in metal 2, so one
column's BLB ran 0.39 um from the next column's BL over the whole column.
Two hokrel_column cells of commit 46782b3 abutted and extracted together
(Magic, capacitance only, outside CI) gave 5.95 fF between those two lines,
which no bench saw, since every drawn cell is extracted alone. A solid
word moves facing lines of two columns in opposite directions, so that
coupling takes split from both. The precharge also lacked the equalizer
that the specification puts in every column (section 41 had removed it for
PRE_N charge).

The column pitch is now 6.4 um. Each cell's contents are drawn 0.2 um in
from its left edge, and a 0.14 um VSS line in metal 2 runs along both side
edges of every cell, so abutted columns share one 0.28 um shield. The
bitlines are 0.2 um wide (0.32 um at their vias), 0.315 um from the
shield. The shields are tied to VSS by a via at each edge in every cell, on
the following rails:

.. list-table::
   :header-rows: 1

   * - Cell
     - VSS rail at the shield vias
   * - hokrel_bitcell, hokrel_bitcell_load
     - the cell's VSS rail in metal 1, run across the pitch
   * - hokrel_precharge
     - a metal 1 strap, 0.26 um tall, between PRE_N and the wordline of
       row 0, with a via to the VSS track on the axis
   * - hokrel_write_driver
     - the VSS row of the pull-down stacks
   * - hokrel_sense_amp
     - the tail's VSS row

The equalizer is a 0.42/0.15 um PFET on the column axis, in the row of the
two precharge devices, with its gate on the PRE_N line and its source and
drain reached from BL and BLB by metal 1 lines under the supply tracks.

Failures met, each with its cause and fix:

- Magic's rules flagged every shield via in the precharge cell, the write
  driver and the amplifier (via.5a). Those rails are 0.26 and 0.30 um tall,
  so metal 1 did not enclose the via by 0.03 um in either direction at the
  cell's edge. Each via now sits 0.03 um in from the edge with metal 1 on
  both sides of it.
- The first shielded pair, extracted as above, still gave 0.56 fF, 0.028 fF
  of it in each bitcell. The metal 1 and li pads of the bitline contacts
  face each other across the edge, under the metal 2 shield. A 0.14 um metal
  1 stub now runs down each edge from the VSS rail past the contacts, which
  left 0.0125 fF a cell and 0.31 fF between the two columns (drawing of
  commit 9077031).
- Each bitline now couples to the shield what it coupled to its neighbour,
  and its extracted wiring rose from 10.0 to 15.0 fF (signoff extract,
  commits 46782b3 and 9077031). The column bench, which fires SAE a fixed
  time after the row select, fell at ss from 171.3 to 146.4 mV on the
  bitlines and from 122.2 to 106.7 mV at the amplifier nodes against the
  100 mV of column_amplifier_split (signoff run of the drawn column's
  configuration on 9077031, which gave 474.7 / 382.8 mV at tt and
  646.9 / 542.9 mV at ff). A wider pitch would gain little, since most of
  that capacitance is fringe that falls slowly with spacing.
- The read energy at tt rose from 3.951 to 4.089 pJ, over the 4 pJ limit.
  Two copies separate the causes: commit 9077031 without the equalizer
  gave 4.041 pJ in the read bench, and commit 46782b3 with the equalizer
  drawn in its 6.0 um precharge cell gave 4.002 pJ (`signoff sim signoff/hokrel.toml read
  --corner tt --samples 0`, extracted column, schematic gates, outside CI).
  The equalizer adds a gate and 0.73 fF of wiring to PRE_N in every column
  (1.46 to 2.19 fF), and the shields add bitline charge and 0.4 um to every
  line across the array. Moving the equalizer's metal 1 lines down beside
  the VVDD rail took only 0.08 fF off PRE_N and was not kept. No change
  inside the column brings the read energy under 4 pJ with both the shields
  and the equalizer in place.

The read bench on the drawing of commit 9077031 gave the figures in the
following table (extracted column, schematic gates, `signoff sim
signoff/hokrel.toml read --samples 0 -j 1`, outside CI), against the
clean-clone run of f99ba41.

.. list-table::
   :header-rows: 1

   * - Corner
     - access ns
     - split mV, bitline / amplifier
     - ratio %, bitline / amplifier
     - energy pJ
   * - tt, f99ba41
     - 2.013
     - 349.6 / 170.0
     - 64.84 / 58.25
     - 3.951
   * - tt, 9077031
     - 2.053
     - 304.1 / 163.2
     - 67.36 / 61.21
     - 4.089 (missed)
   * - ss, f99ba41
     - 3.079
     - 260.6 / 141.6
     - 64.5 / 59.68
     -
   * - ss, 9077031
     - 3.147
     - 231.5 / 136.7
     - 66.88 / 62.72
     -
   * - sf, f99ba41
     - 2.565
     - 302.5 / 131.6
     - 63.72 / 55.88
     -
   * - sf, 9077031
     - 2.615
     - 260.7 / 127.7
     - 66.47 / 59.08
     -
   * - ff, f99ba41
     - 1.541
     - 292.6 / 160.2
     - 61.43 / 52.82
     -
   * - ff, 9077031
     - 1.572
     - 258.6 / 152.2
     - 63.31 / 55.66
     -
   * - fs, f99ba41
     - 2.502
     - 358.9 / 166.6
     - 66.34 / 58.19
     -
   * - fs, 9077031
     - 2.552
     - 312.9 / 161.8
     - 68.92 / 61.50
     -

The replica column carries the same heavier bitline, so SAE fires later and
the split falls by less than the bitline load grew. The bitline screen
ratio rises by 2 to 3 points at every corner, and at fs it is 68.92%
against the 70% limit. The pattern bench with
half 0 read every word back with no error at ff and at ss on 9077031, so
the precharge still restores the heavier bitlines in the cycle. On the same commit the wake bench
at ss gave 15.39 ns (15.33 ns in the clean-clone run of f99ba41), the sleep
bench at ff 11.28 nA, the offset bench with no mismatch -0.40 mV at tt, and
the read SNM of the shielded cell at ss 490.7 mV, each as before within its
row.

59. Write margin: bench and figures
===================================

A write ends when the write chain of the sense timing raises TAP_W, which
gives DONE and resets the WLEN latch. The chain starts at the screen trip
TRIP on the replica bitline, so the wordline pulse of a write follows the
replica and the logic gates, while the time the cell needs to flip follows
its long access and pull-up devices. The bench `write` (hokrel/write.py)
holds the two against each other at every corner. It runs two decks, both
generated by hokrel/benches.py.

- benches/write_pulse.sp: the read path slice of the model bench (each load
  column cut to its row-15 cell and periphery, the critical and replica
  columns whole), started awake and idle, writes zeros over the ones of
  row 15. pulse_ns is the time WL15 stays above VDD/2, and the run is void
  unless cell 15 of column 15 holds the new value 5.9 ns after the edge.
- benches/write_flip.sp: a bench WLEN pulse drives the control's WLEN,
  PRE_N and WE gates, a predecode gate and a row driver, with their loads,
  onto the extracted column and the row-15 cells of fifteen cut load
  columns. The data latch outputs write a 0 over the stored 1. The pulse is
  set by `alter` in a control loop, first at 0.2 and 3.4 ns, then bisected
  in nine steps. A flip is counted when the cell holds the new value by more
  than VDD/2 2.5 ns after WLEN has fallen, when the precharge is back on the
  bitlines. flip_ns is the time above VDD/2 of the shortest wordline that
  flipped, measured as in the macro.

margin_pct is 100 x (pulse_ns / flip_ns - 1). No figure is printed, and the
reason is, when the macro's write leaves the cell unflipped or the two ends
of the search are not a non-flip and a flip. The row write_margin holds it
to at least 30% at every corner, and write_margin_mismatch at ff over eight
seeded samples.

The figures before and after the change of section 60 are listed in the
following table (`signoff sim`, extracted column with schematic gates,
outside CI). The before runs are of the circuit of commit 46782b3, with the
bench of commit f211df6 at tt, ff, ff_cold and ff_low_hot and of commit
29445ac elsewhere (the two differ only in when the wordline times are
measured). The after runs are of commit fc5a207. The crossings are those of
sweeps/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - flip ns
     - pulse ns, before
     - margin %, before
     - pulse ns, after
     - margin %, after
   * - tt
     - 0.928
     - 1.362
     - 46.8
     - 1.989
     - 114.4
   * - ss
     - 1.525
     - 2.117
     - 38.8
     - 3.082
     - 102.1
   * - ff
     - 0.991
     - 1.068
     - 7.8
     - 1.576
     - 59.1
   * - sf
     - 1.156
     - 1.646
     - 42.4
     - 2.529
     - 118.8
   * - fs
     - 0.980
     - 1.668
     - 70.2
     - 2.433
     - 148.2
   * - ss_cold
     - 1.055
     - 2.101
     - 99.1
     - 3.034
     - 187.5
   * - ff_cold
     - 0.608
     - 0.996
     - 63.8
     - 1.420
     - 133.8
   * - sf_cold
     - 0.843
     - 1.743
     - 106.8
     - 2.647
     - 214.0
   * - ff_low_hot
     - 1.111
     - 1.377
     - 23.9
     - 2.118
     - 90.6

The flip time does not depend on the write chain, and it came out the same
in both runs at every corner. It is longest in the heat, where the long
access and pull-up devices lose the most current. At ff the flip takes
0.991 ns at 85 C against 0.608 ns at -40 C, while the macro's pulse changes
far less with temperature, so the margin is least at the hot fast corners.

With mismatch on every device, eight seeded samples at ff (`signoff sim
signoff/hokrel.toml write --corner ff --samples 8 -j 1`, commit 03c980d,
whose circuit is that of fc5a207) gave the figures in the following table.
The pulse moves by 0.009 ns sigma and the flip by 0.040 ns, so the cell sets
the spread.

.. list-table::
   :header-rows: 1

   * - Sample
     - pulse ns
     - flip ns
     - margin %
   * - 1
     - 1.584
     - 1.015
     - 56.0
   * - 2
     - 1.582
     - 0.986
     - 60.4
   * - 3
     - 1.557
     - 0.986
     - 57.9
   * - 4
     - 1.579
     - 1.003
     - 57.4
   * - 5
     - 1.569
     - 1.068
     - 46.9
   * - 6
     - 1.576
     - 0.944
     - 67.0
   * - 7
     - 1.579
     - 0.962
     - 64.2
   * - 8
     - 1.584
     - 0.957
     - 65.5

60. Write margin: a short pulse at ff
=====================================

The first runs of the write bench gave a margin of 7.8% at ff (1.95 V,
85 C) and 23.9% at ff_low_hot, against the 30% of the row. The pulse
(1.068 ns) was little longer than the flip (0.991 ns), because the twelve
short gates of the write chain take only 276 ps from TRIP to TAP_W at ff,
in a deck of the sense timing alone with RBL driven by a bench inverter
(outside CI). With the four plain inverters at 0.5 um channel length the
same deck gave 653 ps, at 0.6 um 808 ps and at 1.0 um 1615 ps. The four
inverters are now 0.42/0.60 and 0.84/0.60 um, which keeps TRIP's load and
the chain's gated stages as they were. The least margin is now 59.1% at ff,
and every corner and crossing of section 59 is over 90% except ff. The
chain stays quiet in reads, since WRITE holds its first gate.

The longer write ends a write cycle later, by 0.5 ns at ff and 1.0 ns at
ss. The benches whose writes are timed were run again on commit fc5a207
(`signoff sim`, extracted column with schematic gates). Their figures and
those of the clean-clone run of commit f99ba41 are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - f99ba41
     - fc5a207
   * - pattern, ss, half 0
     - function errors
     - 0
     - 0
   * - pattern, ff, half 0
     - function errors
     - 0
     - 0
   * - capture, ss
     - errors, hold margin ns
     - 0, 0.1482
     - 0, 0.1482
   * - setup, ss
     - errors, setup margin ns
     - 0, 0.1506
     - 0, 0.1506
   * - sleep_entry, ss, offset 0.3
     - errors
     - 0
     - no figure
   * - read, ff
     - access ns, split mV, ratio %
     - 1.541, 292.6, 61.43
     - 1.541, 292.6, 61.46
   * - read, ff
     - amplifier split mV, amplifier ratio %
     - 160.2, 52.82
     - 160.2, 52.87

The sleep entry bench at ss gave no figure, because VVDD was 0.181 V at the
end of its run, 10.5 ns after the write edge, against the 0.16 V that it
takes as sleep. The write had completed and the header was off. VVDD now
falls below 10% of VDD 10.38 ns after the edge, so the bench runs 12 ns past
the edge. At ss it gives 0 errors with SLEEP at -0.5, 0, 0.05 and 0.3 ns
from the edge (commit af8c9fc). The read bench at tt, run on the same
commit, gave the figures of f99ba41 (2.013 ns, 349.6 mV, 64.83%, 3.951 pJ),
since the chain does not switch in reads. On the same commit the pattern
bench at sf (half 0) and the sleep entry bench at sf (offset 0.3) gave 0
errors, the setup bench at sf 0 errors and a margin of 0.1687 ns (as in
f99ba41), and the early write bench at ff, -40 C, 0 errors.

61. Write margin: bench cost
============================

The bench first ran both circuits in one deck and set the search's pulse
with `alterparam` and `reset`. Every reset expands the deck again, and the
slice's expansion alone takes about 22 s at tt (ngspice's rusage on a copy
of the deck). With the pulse set by `alter` instead, a run at tt still took
5.2 minutes, since every time point of the search evaluated the idle slice
as well. ngspice's `.if` could have chosen one circuit for each run, but
with it in the deck the kit's capacitor and resistor parameters were left
undefined. The two circuits are therefore two decks of one command bench.
On commit fc5a207 a run took 40.6 s of CPU time at tt and 36.1 s at ff,
with the slice's deck about 24 s and 20 s of it and the search about 13 s.

62. Read bench on solid and checkerboard words
==============================================

A bitline of one column runs 0.39 um from the opposite bitline of the next
(5.95 fF), so the data of the neighbours moves the split. Checkerboard
words make the facing lines move together, and solid words, which March C-
writes as its first background, make them move apart. The read bench read
only solid words. It now reads both patterns, and each has a screen read
and a production read of the same word in row 15. The schedule is given in
the following table.

.. list-table::
   :header-rows: 1

   * - Edge ns
     - Period ns
     - Cycle
     - Q after it
     - Role
   * - 16
     - 20
     - read row 15
     - 0x5555
     - checkerboard, measured production read
   * - 36
     - 10
     - read row 15
     - 0x5555
     - filler, TM rises
   * - 46
     - 10
     - read row 15, TM high
     - 0x5555
     - checkerboard screen read
   * - 56
     - 10
     - write 0xFFFF to row 15
     - 0x5555
     -
   * - 66
     - 10
     - read row 15, TM high
     - 0xFFFF
     - solid screen read
   * - 76
     - 20
     - read row 0
     - 0x0000
     - solid, measured
   * - 96
     - 20
     - read row 15
     - 0xFFFF
     - solid, measured production read
   * - 116
     -
     - edge only, row 0
     -
     - moves the address inside the last measured read

Row 15 starts with 0x5555 and the output latches with 0xAAAA, so the first
read toggles every Q bit, eight rising and eight falling, and is the
checkerboard's only measured read. The solid reads alternate with row 0 as
before, so two reads give every Q bit one rise and one fall. Each measured
read's energy is the supply charge plus the charge into the input pins over
its own 20 ns cycle, and each pattern's energy is the mean over its measured
reads. The checkerboard word reads a 0 in column 15, so its splits are taken
from BLB and SC as the high lines. The bench prints each pattern's figures
(access_solid_ns, split_checker_mv, ratio_sa_solid_pct, energy_checker_pj
and so on), and the locked figures take the worse pattern: the smaller
splits, the larger energy and access time, and the screen ratios farther
from 60%.

Every measured read is followed by a read with the same TM. A write after a
measured read would put the next cycle's WEN edge, the WEN latch, READ,
RDEN_N into sixteen output latches and the data latches' loading into the
read's cycle. D is low in every read, because the CLK pin loads more then.
With D held high in the reads, an earlier version of the bench gave
37.4 fF on the CLK pin and 3.923 pJ for the solid reads at tt, against
46.1 fF and 3.951 pJ with D low, since the data latches' clock devices see
a different charge through their input stacks.

The solid reads of the new bench give the figures of the old bench at every
corner within 0.1 mV, 0.03 points and 0.0002 pJ. The following table
compares the old bench (commit 46782b3) with the new one (commit 6a1be1b),
each run with `signoff sim signoff/hokrel.toml read --corner CORNER
--samples 0 -j 1` (extracted column, schematic gates, outside CI). Each
figure of the new bench is given as solid / checkerboard, and the worse
one is the locked figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - access ns
     - split mV
     - ratio %
     - amplifier split mV
     - amplifier ratio %
     - energy pJ
   * - tt, old
     - 2.013
     - 349.6
     - 64.84
     - 170.0
     - 58.25
     - 3.951
   * - tt, new
     - 2.013 / 2.011
     - 349.6 / 347.0
     - 64.85 / 65.20
     - 170.0 / 167.8
     - 58.26 / 58.85
     - 3.951 / 3.754
   * - ss, old
     - 3.079
     - 260.6
     - 64.50
     - 141.6
     - 59.68
     - 3.104
   * - ss, new
     - 3.079 / 3.079
     - 260.6 / 258.8
     - 64.49 / 64.73
     - 141.6 / 139.8
     - 59.66 / 59.84
     - 3.104 / 2.970
   * - ff, old
     - 1.541
     - 292.6
     - 61.43
     - 160.2
     - 52.82
     - 5.140
   * - ff, new
     - 1.541 / 1.540
     - 292.6 / 291.3
     - 61.46 / 61.64
     - 160.2 / 160.0
     - 52.82 / 52.73
     - 5.140 / 4.890
   * - sf, old
     - 2.565
     - 302.5
     - 63.72
     - 131.6
     - 55.88
     - 3.093
   * - sf, new
     - 2.565 / 2.562
     - 302.5 / 300.7
     - 63.74 / 63.87
     - 131.6 / 130.3
     - 55.88 / 56.02
     - 3.093 / 2.947
   * - fs, old
     - 2.502
     - 358.9
     - 66.34
     - 166.6
     - 58.19
     - 3.053
   * - fs, new
     - 2.502 / 2.499
     - 358.8 / 356.1
     - 66.35 / 66.54
     - 166.5 / 164.3
     - 58.26 / 58.26
     - 3.053 / 2.888

Each column is extracted alone, so the slice carries no coupling between
neighbouring bitlines yet, and the patterns differ only by the bit read in
column 15 and by the neighbours' data. The checkerboard gives splits 1.3 to
2.8 mV smaller and screen ratios up to 0.35 points higher, and the solid
reads take 0.13 to 0.25 pJ more, since they change the address. The
shield lines between columns will bring each neighbour's effect into the
extraction as ground capacitance.

The first version of the bench wrote the checkerboard words between four
measured reads and ran 166 ns, which took 307 s of CPU at tt while other
runs shared the machine, against 130 s for the old bench in the same
conditions. A print step of 50 ps instead of 20 ps halved the time but moved
the access by 42 ps, the pin energy by 0.073 pJ and the screen ratio by
1.8 points, so the step stays at 20 ps. The schedule above runs 116 ns and
took 172 s at tt in the same conditions, 1.32 times the old bench, which is
about 2.2 minutes on an idle core. The datasheet's read curve now takes the
solid production read at 96 ns.

63. Read energy by block and the attempts to reduce it
======================================================

The read energy at tt is 3.951 pJ against the 4 pJ of the specification,
and the precharge equalizer, the shield lines between columns and the
drawn periphery's wiring will each add to it. The breakdown below comes
from copies of the read deck with a 0 V source in each block's VVDD and VDD
branch inside the slice (ngspice at tt outside CI, extracted column,
schematic gates). The old deck is that of commit 46782b3, over its two
measured reads, and the new one that of commit 6a1be1b, over each pattern's
measured reads. The header's own share is its VDD current less what the
blocks draw from VVDD. Figures are in pJ a read.

.. list-table::
   :header-rows: 1

   * - Block
     - old deck
     - new deck, solid
     - new deck, checkerboard
   * - columns (precharge, amplifiers, write drivers)
     - 1.106
     - 1.106
     - 1.098
   * - control
     - 0.641
     - 0.641
     - 0.549
   * - output latches with their Q loads
     - 0.577
     - 0.576
     - 0.576
   * - row drivers
     - 0.512
     - 0.512
     - 0.507
   * - sense timing
     - 0.457
     - 0.457
     - 0.458
   * - replica
     - 0.258
     - 0.258
     - 0.259
   * - predecode
     - 0.165
     - 0.165
     - 0.086
   * - header logic
     - 0.072
     - 0.071
     - 0.073
   * - input pins
     - 0.164
     - 0.164
     - 0.149
   * - total
     - 3.951
     - 3.951
     - 3.754

A second copy of the old deck split the control, the sense timing, the
replica and the predecode by gate group. Its largest shares, in pJ a read,
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - Energy
     - Load that sets it
   * - SAE driver
     - 0.271
     - 32 isolation gates, 16 tails and the SAE wire of the drawn columns
   * - precharge driver
     - 0.142
     - 34 precharge gates and the PRE_N wire of the drawn columns
   * - replica bitline precharge
     - 0.127
     - RBL falls to -36 mV in every read, with the trip gates on it
   * - address latches
     - 0.108
     - four address bits change in every solid read
   * - latch enable LEN, LEN_N
     - 0.105
     - seven pin latches and 10 fF of wire
   * - predecode high and low pairs
     - 0.093 and 0.072
     - row gates and predecode wire
   * - WLEN drivers
     - 0.086
     - four predecode gates, the replica's gate and wire
   * - production trip
     - 0.085
     - WOFF into four predecode gates, the replica and SAE gates
   * - cycle start (ARM, GO)
     - 0.073
     -
   * - replica wordline driver
     - 0.068
     - four driver gates, clamp and wire
   * - WLEN latch
     - 0.061
     -
   * - end of cycle (IDLE)
     - 0.047
     -

The columns, the Q loads (about 0.41 pJ), the SAE and PRE_N drivers with
the loads of the drawn columns and the row drivers with the wordline's 32
access gates account for about 2.4 pJ, which no change to the periphery can
reach. Bringing the worse pattern to 3.45 pJ on today's column would take
0.50 pJ from the remaining 1.5 pJ (the pins included), a third of it. The attempts below were
each run with the read bench of commit 6a1be1b (`signoff sim
signoff/hokrel.toml BENCH --corner CORNER --samples 0 -j 1`, extracted
column, schematic gates, outside CI).

.. list-table::
   :header-rows: 1

   * - Change
     - Runs and figures
     - Kept
   * - data latches clocked by LDN instead of the CLK pin, so that their
       0.84 um clock devices switch only ahead of writes, LDN inverter
       1.26/2.52 um
     - capture at ff: LDN at 90% 0.227 ns after CLK, against a clock to Q
       of 0.140 ns, hold margin -0.088 ns (the row wants at least 0)
     - no
   * - the same with an LDN inverter of 2.0/5.0 um
     - capture at ff: LDN 0.155 ns, hold margin -0.016 ns
     - no
   * - replica amplifier node loaded by the gates of an output latch's
       input pair, drains on the rails, in place of an inverter whose
       output switched in every read
     - read at tt: 3.926 pJ (solid) and 3.728 pJ (checkerboard), splits
       348.7 / 346.1 mV, ratios 64.83 / 65.18%, amplifier 169.4 / 167.2 mV
       and 58.23 / 58.83%, access 2.012 ns
     - yes

The kept change gives the read figures below at the five corners, each as
solid / checkerboard, and every row is met. The pattern bench at ss (half
0) gave no error, and the sleep bench at ff 11.28 nA with CLK low, 11.32 nA
with CLK high and 3.91 nA always on, as before. The wake bench at ss,
-40 C gave 15.32 ns and no flipped bit.

.. list-table::
   :header-rows: 1

   * - Corner
     - access ns
     - split mV
     - ratio %
     - amplifier split mV
     - amplifier ratio %
     - energy pJ
   * - tt
     - 2.012 / 2.010
     - 348.7 / 346.1
     - 64.83 / 65.18
     - 169.4 / 167.2
     - 58.23 / 58.83
     - 3.926 / 3.728
   * - ss
     - 3.078 / 3.078
     - 259.9 / 258.1
     - 64.45 / 64.68
     - 141.1 / 139.3
     - 59.54 / 59.77
     - 3.091 / 2.958
   * - ff
     - 1.540 / 1.539
     - 291.6 / 290.2
     - 61.42 / 61.61
     - 159.5 / 159.2
     - 52.72 / 52.64
     - 5.076 / 4.825
   * - sf
     - 2.564 / 2.561
     - 301.8 / 300.1
     - 63.69 / 63.83
     - 131.2 / 129.9
     - 55.80 / 55.94
     - 3.076 / 2.930
   * - fs
     - 2.501 / 2.498
     - 358.1 / 355.3
     - 66.31 / 66.50
     - 166.1 / 163.8
     - 58.19 / 58.20
     - 3.049 / 2.884

The data latches close on the CLK pin because the user's flip-flops change
D one clock to Q after the same edge. Any gate between the pin and the
latches' clock devices delays the close past that launch at ff, so the
16 clock devices stay on the pin. They are about 20 fF of its 46.1 fF
(section 32 halved them for 10 fF).

The other candidates were not run, for the reasons below.

- The wordline already ends at SAE. At tt the production read's wordline
  falls through VDD/2 0.04 ns after SAE rises, and the bitline moves about
  70 mV after SAE, which is worth about 0.03 pJ over sixteen columns.
- The SAE load (32 isolation PFETs of 0.84 um, 16 tails and wire) belongs to
  the drawn amplifier.
- The replica bitline falls from 0.9 V to 0.2 V in 0.14 ns, so RWL would
  have to end within about 0.1 ns of the production trip to save more than
  a few hundredths of a pJ, and an earlier RWL end moves both taps.
- The output latches' own share is about 0.17 pJ for sixteen latches, which
  is close to the charge of their own nodes and the Q driver's gates.

The bitline screen ratio at the three -40 C crossings was not attempted,
since the read energy did not come under 3.6 pJ.

With the shield lines and the precharge equalizer of section 58 merged
(commit 07ebd48, `make layout`, the same runs), the read bench gave the
figures below, each as solid / checkerboard. The read energy at tt is
4.066 pJ, over the 4 pJ limit, against 4.089 pJ for the same drawing
without the replica change. The other rows are met.

.. list-table::
   :header-rows: 1

   * - Corner
     - access ns
     - split mV
     - ratio %
     - amplifier split mV
     - amplifier ratio %
     - energy pJ
   * - tt
     - 2.052 / 2.051
     - 303.4 / 302.3
     - 67.26 / 67.41
     - 162.7 / 161.4
     - 61.04 / 61.28
     - 4.066 (missed) / 3.855
   * - ss
     - 3.142 / 3.143
     - 231.0 / 230.2
     - 66.73 / 66.82
     - 136.3 / 135.2
     - 62.34 / 62.49
     - 3.199 / 3.054
   * - sf
     - 2.614 / 2.612
     - 260.2 / 259.5
     - 66.42 / 66.43
     - 127.3 / 126.6
     - 58.94 / 58.89
     - 3.183 / 3.027

On the shielded drawing the splits of the two patterns differ by 0.7 to
1.1 mV, and the solid reads still take the larger energy.
On the merged drawing the old bench's deck took 142.5 s of CPU at tt and
this one 179.6 s, each beside one other run of the read path bench, which
is 1.26 times as long.

64. Read energy and screen ratio with the shielded columns
==========================================================

The shields and the equalizer of section 58 took the read energy at tt to
4.089 pJ, over the specification's 4 pJ, and the bitline screen ratio to
67.3% at tt and 68.9% at fs, so that mismatch samples of the read path
reached 71.9% at tt. Every attempt below ran the read bench at tt
(`signoff sim signoff/hokrel.toml read --corner tt --samples 0 -j 1`,
extracted column, schematic gates, outside CI) on copies of commit bfe5d31
(single-pattern read bench) or, for the last two rows, of the merged
two-pattern bench. Figures are energy, bitline split, bitline ratio,
amplifier split and amplifier ratio.

.. list-table::
   :header-rows: 1

   * - Change
     - tt figures
     - Kept
   * - replica wordline driver at drive 0.20 and 0.30 (from 0.12)
     - 4.049 and 4.039 pJ, 244 and 221 mV, 60.9 and 57.6%, 122 and
       107 mV, 48.9 and 42.8% (amplifier ratio under 50%)
     - no
   * - replica wordline driver at drive 0.14 and 0.16
     - 4.073 and 4.062 pJ, 280 and 265 mV, 65.0 and 63.4%, 147 and
       137 mV, 56.9 and 53.9%
     - 0.15 kept
   * - wordline driver pull-down 5.0 um, and 6.0 um with a 1.6 um final
       gate pull-up
     - 4.091 and 4.067 pJ, ratio 65.1 and 60.9%, amplifier ratio 59.3 and
       52.1%
     - no
   * - final row gate 0.84/0.64 um
     - 4.091 pJ, the slower WN edge spends in the driver what the
       predecode lines save
     - no
   * - data latches' clock devices 0.42 um
     - 0.029 pJ less
     - yes
   * - replica precharge device 2.0 um on RBL
     - 0.005 pJ less
     - yes
   * - every pin latch's clock device 0.42 um
     - 0.020 pJ less, setup margin at ss 0.090 ns (0.151 before, TM the
       worst pin)
     - yes
   * - LD gate pull-up 2.5 um (from 4.0)
     - no energy change, setup margin at ss 0.033 ns
     - no
   * - Q pull-up 0.64 um (from 0.84), two-pattern bench
     - 3.986 pJ with drive 0.15 (3.995 without), access 2.059 ns
     - yes

The kept set gives the figures below (two-pattern read bench on the merged
design, worse pattern). The amplifier split at sf and the amplifier ratio at
sf and ff are the figures closest to their rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - access ns
     - split mV
     - ratio %
     - amplifier split mV
     - amplifier ratio %
     - energy pJ
   * - tt
     - 2.059
     - 275.6
     - 64.75
     - 143.0
     - 56.26
     - 3.986
   * - ss
     - 3.165
     - 213.4
     - 64.28
     - 121.9
     - 58.27
     - 3.171
   * - ff
     - 1.574
     - 246.0
     - 62.12
     - 143.2
     - 52.96
     - 5.129
   * - sf
     - 2.636
     - 234.1
     - 63.27
     - 109.9
     - 52.75
     - 3.124
   * - fs
     - 2.551
     - 286.5
     - 66.44
     - 143.0
     - 56.69
     - 3.119

The screen ratio and the amplifier ratio move together with the replica's
start, 6 to 8 points apart, because the amplifier nodes lag the bitlines
behind the isolation devices by about the same voltage in both reads. The
50 to 70% window is therefore shared by the two, and the replica start that
centres the bitline ratio leaves the amplifier ratio about 3 points above
its floor at sf and ff. The 3.6 pJ wanted is out of reach with this cell
and amplifier. About 2.4 pJ sits in the columns, the wordline's access
gates, the SAE and PRE_N loads of the drawn columns and the bench's Q
loads (section 63), so it stays on the pending list with its best figure.

The read path bench first read row 15 straight after its awake start, and
its screen ratio came out 2 points above the whole slice's (69.3 against
67.3% at tt, commit e67b2ba), because that first read after the start is
not like a read that follows another cycle. A read of row 0 now comes first,
which gave 67.1% for the solid word, within 0.2 points of the read bench
(commit bfe5d31).

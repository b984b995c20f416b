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
slowly at 1.6 V and 85 C. The device is now 8 um wide.

12. Simulation cost
===================

The slice holds 1618 MOSFETs, and each bench adds 384 in its sixteen kit
flip-flop loads and two in each pin driver. The full macro holds 2518. The
table below gives the CPU time of each bench in the `.ci/run` on a clean clone
of commit 27a2658, read from the start and end times of each run's files,
with up to eight runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run, minutes
   * - pattern
     - 10
     - 70.8
     - 7.8
   * - read
     - 5
     - 15.4
     - 3.4
   * - offset
     - 50
     - 16.5
     - 0.4
   * - wake
     - 10
     - 14.3
     - 1.8
   * - wake_stopped
     - 10
     - 12.7
     - 1.5
   * - sleep_entry
     - 5
     - 13.8
     - 3.0
   * - sleep
     - 1
     - 1.4
     - 1.4
   * - snm
     - 1
     - under 0.1
     - under 0.1

The pattern bench runs 32 cycles of 10 ns, so a clock cycle of the slice cost
about 13 to 15 s in that run. The sign-off took 19 minutes for its rows and
3 minutes for the planted fault, and the whole `.ci/run` 23 minutes with 158
CPU-minutes. Every slice run holds about 2 GB of memory, almost all of it
ngspice's own device data rather than saved traces, so no more than about ten
slice runs fit in the machine's 24 GB at once.

13. Runs outside CI at the crossings
====================================

The read bench, the offset bench (nominal, no mismatch) and the noise-margin
bench were run once at three crossings of the specification's ranges, with
the kit's models loaded directly and nominal passives. No block stopped
working and no row was missed. The table below gives the read bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - access_ns
     - split_mv
     - ratio_pct
     - energy_pj
   * - ss, 1.6 V, -40 C
     - 2.48
     - 440
     - 61.4
     - 3.13
   * - ff, 1.95 V, -40 C
     - 1.15
     - 516
     - 63.9
     - 4.76
   * - ff, 1.6 V, 85 C
     - 1.63
     - 259
     - 62.5
     - 3.20

The read noise margin was 554, 526 and 498 mV and the nominal offset under
1 mV at the same crossings. The case of passives set against the transistors
was not run. The only kit passive in the slice is the MIM decoupling on VVDD,
so it bears on the wake benches, which have not yet been run that way. The
pattern, wake and sleep benches were not run at the crossings.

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

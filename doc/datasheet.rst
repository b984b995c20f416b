==========================================
Hokrel 16 x 16 low-leakage SRAM datasheet
==========================================

1. Description
==============

Hokrel is a synchronous single-port SRAM of 16 words by 16 bits in SKY130
for a microcontroller that sleeps most of the time. A read is self-timed by
a replica bitline of sixteen dummy cells, which trips the sense amplifiers
after a bitline split of a few hundred millivolts at every corner. A test
pin (TM) moves that trip earlier, so that a production tester can reject
parts whose weakest cell gives too little split. In sleep a PFET header
removes the supply of the periphery while the array, the output latches
and a few always-on gates stay on VDD, so the array and Q keep their data.
An arbiter between SLEEP and the clock makes sure that a cycle is either
run to its end or not started.

The macro is built as shown below. The periphery runs on the gated supply
VVDD.

.. code-block:: text

                 VDD (always on) --------------------------------------+
                   |                                                    |
   SLEEP --> delay --> arbiter <-- cycle request                        |
                         +--> sleep state --> header PFETs --> VVDD     |
                         +--> cycle grant                               |
                   VVDD detector, minimum delay --> READY, RDEN_N       |
                                                                        |
   CLK --> input latches, cycle request, WLEN latch                     |
   CEN, WEN, TM, A[3:0] --> input latches --> predecode --> row drivers |
   D[15:0] --> data latches --> write drivers     |  WL[15:0] + clamps  |
                                  +------------+  +-v----------------+  |
                        RWL ----->|  replica   |  | 16 x 16 6T array |<-+
                                  |  column    |  | columns 0 to 15  |
                                  +-----+------+  +--------+---------+
                                        | RBL              | BL, BLB x 16
                                  screen trip,      precharge, write driver,
                                  production trip   isolated latch amplifier
                                  TM select (reads)        |
                                  SAE, DONE -------------->+
                                                           v
                                     output latch on VDD, enabled by RDEN_N --> Q[15:0]

A March C- self-test controller in sky130_fd_sc_hd (section 7) and a
real-number SystemVerilog model (section 9) are delivered with the macro.

2. Pins
=======

The pins of the macro are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock. A cycle starts on the rising edge.
   * - CEN
     - input
     - Chip enable, active low. High makes the edge a no-operation.
   * - WEN
     - input
     - Write enable, active low.
   * - TM
     - input
     - Test mode. High selects the margin-screen sense trip for reads. Writes
       are not affected.
   * - A[3:0]
     - input
     - Word address.
   * - D[15:0]
     - input
     - Write data.
   * - Q[15:0]
     - output
     - Read data. Q holds the word read until the next read's access, is
       unchanged by writes and is kept through sleep and wake-up. It is
       undefined after power-up until the first read.
   * - SLEEP
     - input
     - High removes power from the periphery. The array keeps its data.
   * - VDD, VSS
     - supply
     - 1.6 to 1.95 V.

Every input reaches transistor gates only. The input capacitances at tt on
the schematic are 32.4 fF on CLK and 2.1 fF on A (read bench, run of commit
8ea922a), and 1.5 fF on D, 1.6 fF on CEN and TM, 4.0 fF on WEN and 4.5 fF
on SLEEP (a copy of the read deck of commit 54bbbfb, README section 2).
CLK needs a clock buffer.

3. Operating conditions
=======================

The macro is specified over the conditions in the following table. Five
process corners are signed off, each at its own supply and temperature:
tt at 1.8 V and 25 C, ss at 1.6 V and 85 C with high resistance and
capacitance, ff at 1.95 V and 85 C with low ones, sf at 1.6 V and 85 C, and
fs at 1.6 V and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.6
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -40
     - 25
     - 85
     - C

Every figure in this datasheet was taken with each Q pin loaded by the D
input of a sky130_fd_sc_hd__dfxtp_1 and 10 fF of wire, and every input
driven by an inverter of kit devices from a 0.1 ns edge.

4. Timing
=========

4.1 Read and write cycles
-------------------------

Inputs are taken on the rising edge of CLK. The timing rules hold at every
corner and are listed in the following table. Each one has a bench case
that applies it (README, section 3).

.. list-table::
   :header-rows: 1
   :widths: 10 48 10 10 8

   * - Symbol
     - Parameter
     - Min
     - Max
     - Unit
   * - t_CYC
     - Clock period
     - 10
     -
     - ns
   * - t_CH
     - CLK high time
     - 2.5
     -
     - ns
   * - t_CL
     - CLK low time before a rising edge
     - 1.5
     -
     - ns
   * - t_AS
     - Setup of A, D, CEN and TM before CLK rises
     - 0.7
     -
     - ns
   * - t_WES
     - Setup of WEN before CLK rises
     - 1.2
     -
     - ns
   * - t_H
     - Hold of every input after CLK rises
     - 0.16
     -
     - ns
   * - t_ACC
     - Read access, CLK to the last Q bit at VDD/2
     -
     - 4.5
     - ns

Inputs launched by the user's flip-flops on the same clock edge are not
taken by that edge, because the latches close on the CLK pin itself and
the flip-flop's clock-to-Q exceeds t_H. A read cycle is drawn below.

.. code-block:: text

              |<-------------------- t_CYC -------------------->|
              |<- t_CH ->|                                      |
   CLK  ______/''''''''''\______________________________________/''''
   A, CEN ==X=====X=============================================X====
            |<t_AS>|<t_H>
   WEN  ==X=========X===============================================
          |<-t_WES->|
   Q    ==========================X=================================
              |<---- t_ACC ---->|  held until the next read's access

4.2 Sleep and wake-up
---------------------

SLEEP may change at either clock level and at any offset from an edge.
The rules that follow from the arbiter are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 45

   * - Condition
     - Behaviour
   * - SLEEP high at least t_SLS = 0.4 ns before CLK rises
     - The edge is ignored.
   * - SLEEP rising within t_SLS before CLK rises
     - The edge is either ignored or completed, never partly written.
   * - SLEEP rising at or after CLK rises
     - The cycle completes, then sleep is entered. Q keeps the word read.
   * - CLK stopped high or low
     - Sleep is entered once the macro is idle.
   * - Edges in sleep and during the wake ramp
     - Ignored. Q and the array keep their data.
   * - SLEEP falling
     - CEN must stay high until t_WS = 12 ns after SLEEP falls. The first
       edge at t_WS reads or writes normally.

The wake-up ramp at ss is drawn below (doc/wake_ss.png, `make curves`, from
the wake_stopped bench of the clean-clone run of commit 8ea922a, extracted
column with schematic gates).
SLEEP falls at 2 ns, VVDD rises through the header, READY follows, and the
edge at t_WS reads the stored word.

.. image:: wake_ss.png

5. Electrical characteristics
=============================

The figures below come from one `.ci/run` on a clean clone of commit
8ea922a (signoff/hokrel.toml, `make check`). Every one was simulated on the
extracted read column, load columns and replica column with the periphery
gates as schematics with estimated wire loads, at the corner's own supply and
temperature. The wake-up is the worse of -40 C and 85 C at each corner. The
electrical characteristics are listed in the following table with their
limits.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Read access (ns)
     - 4.5 max
     - 2.059
     - 3.165
     - 1.574
     - 2.636
     - 2.551
   * - Bitline split at SAE (mV)
     - 100 min
     - 275.6
     - 213.4
     - 246.0
     - 234.1
     - 286.5
   * - Split at the amplifier nodes (mV)
     - 100 min
     - 143.0
     - 121.9
     - 143.2
     - 109.9
     - 143.0
   * - Screen ratio, bitlines (%)
     - 50 to 70
     - 64.75
     - 64.28
     - 62.12
     - 63.27
     - 66.44
   * - Screen ratio, amplifier nodes (%)
     - 50 to 70
     - 56.26
     - 58.27
     - 52.96
     - 52.75
     - 56.69
   * - Wake-up, SLEEP falling to the first read (ns)
     - 20 max
     - 14.09
     - 15.40
     - 13.59
     - 15.02
     - 14.58
   * - Input hold margin (ns)
     - 0 min
     - 0.081
     - 0.148
     - 0.052
     - 0.093
     - 0.122
   * - Input setup margin (ns)
     - 0 min
     - 0.277
     - 0.090
     - 0.381
     - 0.104
     - 0.257
   * - Write margin, pulse over the shortest flipping pulse (%)
     - 30 min
     - 111.3
     - 99.7
     - 57.6
     - 115.8
     - 144.7

The figures that the specification sets at one corner are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 50 14 12 12

   * - Parameter
     - Corner
     - Limit
     - Value
   * - Sleep current, CLK low (uA)
     - ff
     - 1.2 max
     - 0.0109
   * - Sleep current, CLK high (uA)
     - ff
     - 1.2 max
     - 0.0110
   * - Always-on share of the sleep current (uA)
     - ff
     - 0.05 max
     - 0.0036
   * - Read energy per 16-bit read at 50 MHz, supply and input pins (pJ)
     - tt
     - 4.0 max
     - 3.986
   * - Sense amplifier offset, sigma of 50 seeded samples (mV)
     - tt
     - 10 max
     - 8.01
   * - Read static noise margin of the cell (mV)
     - ss
     - 180 min, stretch
     - 490.7

The read bench reads solid words (0x0000 and 0xFFFF) and checkerboard
words (0x5555 and 0xAAAA), and every read figure is the worse of the two
patterns. The solid words are the worse pattern for the energy, since the
address changes in every solid read (3.986 against 3.785 pJ at tt). The
read energy splits into 3.866 pJ from VDD and 0.120 pJ into the input
pins. The write margin at ff, the least, is a 1.581 ns write pulse against
1.003 ns for the shortest pulse that flips the extracted cell, and 52.1%
on the worst of 8 seeded mismatch samples. The supply's peak current while
the header charges VVDD on wake-up is 10.3 mA at sf, -40 C, 19.1 to 21.0 mA
at tt and 24.5 mA at ff, 85 C (wake_stopped bench, same run). At the crossings of the supply and temperature ranges, run
outside CI on commit d2e80f1, the screen ratio on the bitlines exceeds 70%
at -40 C (72.9% at sf, 1.6 V and 72.7% at ff, 1.95 V), and the amplifier
ratio at sf, 1.6 V, -40 C is 42.3%, under 50%. This case is listed as open
in signoff/pending.

6. Test mode and margin screen
==============================

With TM high, reads fire the sense amplifiers from the replica's early
screen trip instead of the production trip. The bitline split at that
moment is the screen ratio times the production split, 61 to 66% at the
five corners (section 5). A cell that still reads correctly with TM high
has at least that share of a nominal cell's split margin, so a tester that
runs its read pattern with TM high rejects weak cells that would pass at
the production trip. TM must meet t_AS like the other inputs, and
writes always end at the production tap, so a March test can run entirely
with TM high.

A read cycle at ss with TM low is drawn below (doc/read_ss.png, `make
curves`, the solid production read of the read bench in the clean-clone
run of commit 8ea922a, extracted column with schematic gates). The replica bitline (RBL) trips SAE, which latches the split
between ST and SC and ends the wordline.

.. image:: read_ss.png

7. Self-test
============

rtl/hokrel_bist.sv is a March C- self-test controller in synthesisable
SystemVerilog that drives the macro's pins from the macro's own CLK. The
tester asserts start, and the controller runs the six March C- elements
over all sixteen words, first with a solid background and then with a
checkerboard (words alternate 0x5555 and 0xAAAA with the address), and
raises done. fail stays high from the first wrong word. A run is 320
operations, about 3.2 us at the 10 ns clock. The controller's pins are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - The macro's CLK.
   * - rst_n
     - input
     - Asynchronous reset, active low. Every output is known while it is low.
   * - start
     - input
     - Starts a run. Held high, the controller stays finished.
   * - screen
     - input
     - Drives TM for the whole run, so that the test runs at the margin
       screen.
   * - done, fail
     - output
     - Run finished, and a word read back wrong.
   * - mem_cen, mem_wen, mem_tm, mem_a, mem_d
     - output
     - To the macro's CEN, WEN, TM, A and D.
   * - mem_q
     - input
     - From the macro's Q.

Each operation is launched on a rising edge for the macro's next edge, and
a read's Q is compared on the edge after that, so every input meets the
macro's setup, hold and CLK rules and no read's Q is taken before the next
edge. The testbench (benches/bist_tb.sv, bench bist) runs the controller on
the model and injects every target fault into the model's array from the
bench side. The fault coverage is listed in the following table (bench bist
on the model in Icarus, clean-clone run of commit f99ba41).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - Fault class
     - Cases
     - Escaped
   * - Stuck-at 0 and 1, every cell
     - 512
     - 0
   * - Transition up and down, every cell
     - 512
     - 0
   * - Inversion coupling, between words
     - 128
     - 0
   * - Idempotent coupling, between words
     - 256
     - 0
   * - Address reaching no word
     - 64
     - 0
   * - Word reached by no address
     - 80
     - 0
   * - Address reaching two words
     - 160
     - 0
   * - Two addresses reaching one word
     - 80
     - 0

On a fault-free model the bench finds no failure in production or screen
mode, and no output of the controller is unknown at any edge from reset
on. The controller is placed and routed in sky130_fd_sc_hd by the kit's
stock OpenROAD flow (flow/run.sh, `make flow`, bench flow, run of commit
f99ba41). It holds 257
cells (29 flip-flops) in 2,183 um2 of cell area on a 4,058 um2 core, routes
with no DRC, antenna or unrouted-net violation, and has worst slacks of
2.457 ns (setup) and 0.681 ns (hold) at the slow corner (ss, 1.60 V,
100 C) and 4.669 ns and 0.189 ns at the fast corner (ff, 1.95 V, -40 C),
with a 5% early and late derate.

8. Layout
=========

The read column, which holds sixteen cells, precharge, write driver and
sense amplifier, is drawn in Magic from the kit's device generators
(layout/hokrel_column.tcl) and extracted into every bench. The drawn cells
are listed in the following table (bounding boxes of the drawing built by
`make layout` since commit 9077031; signoff's hokrel_column.area_um2 is
500.19 in the run of 8ea922a). The column pitch is 6.4 um. A VSS shield in
metal 2 runs along both side edges of every cell, so each bitline couples
to ground rather than to the next column's bitline (0.31 fF between two
columns extracted together outside CI, against 5.95 fF without the
shields). The precharge cell holds the equalizer between BL and BLB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Cell
     - Size (um)
     - Area (um2)
   * - hokrel_bitcell
     - 6.4 x 3.85
     - 24.6
   * - hokrel_precharge
     - 6.4 x 2.3
     - 14.7
   * - hokrel_write_driver
     - 6.4 x 4.8
     - 30.7
   * - hokrel_sense_amp
     - 6.4 x 9.45
     - 60.5
   * - hokrel_column
     - 6.4 x 78.15
     - 500.2

The column passes the kit's KLayout rules and Magic's full rules with no
error and matches its schematic in LVS (signoff/hokrel_column.toml, run of
commit 8ea922a). The
periphery gates, the header and the replica drivers are schematic only.
The picture below is drawn by `make layout-png` from the GDS of commit
86e3965.

.. image:: hokrel_column.png

9. Model
========

model/hokrel.sv is a real-number SystemVerilog model of the macro for
system simulation. It has the macro's pins, with VDD, VSS and the junction
temperature TEMP as `real` inputs, and a parameter CORNER (0 tt, 1 ss, 2 ff,
3 sf, 4 fs). It stores data and follows every rule of section 4, and a rule
that is broken leaves X where the outcome is not certain: in Q, in the word
written, or in every word that an unknown address may name. Q changes at the
access time that the model computes for the supply, temperature and TM of
each read, and the bitline split of the last read is kept in the real
variable split_mv. The model is compiled with model/hokrel_fit.svh, which
`make model-fit` writes from the fits of the last sign-off run.

The model's equations follow the read path, as listed in the following
table. V is VDD - VSS and theta is the absolute temperature over the fit's
own.

.. list-table::
   :header-rows: 1
   :widths: 28 52

   * - Quantity
     - Equation
   * - Stage delay (control, row, output)
     - k V / (V - Vt)^alpha x theta^mu, one Vt, own k, alpha and mu
   * - Cell read current
     - I0 (V - Vtc)^alphac / theta^muc
   * - Replica current
     - the cell's supply law, its own temperature exponent
   * - Sense delay, WLEN to SAE
     - tau V / Ireplica + gates on the row stage's law, tau and gates for
       each delay code
   * - Access time
     - control + sense + output
   * - Bitline split
     - Icell (sense - (1 + rise) row) / Cbl, with a temperature law for Cbl
       and a linear one for rise

The parameters are fitted at each corner by the model bench
(hokrel/model.py). Its block runs are the slice's read path (header,
control, predecode, row drivers, replica and sense timing, the drawn
critical column and the output latches) with each of the fifteen load
columns cut to its row-15 cell, precharge, write driver and amplifier,
which load the wordline, PRE_N, WE and SAE as before. They run at 1.6, 1.8
and 1.95 V at the corner's temperature and at the corner's supply at the
other end of the temperature range. The fit misses its own delays and
currents by at most 1.8% and its splits by at most 5%. The model is then
run in Icarus and compared with transistor reads of the whole slice at the
corner's supply and at 1.7 V, a supply that the fit does not use. The
results are listed in the following table (same run as section 5).

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 14 14 10

   * - Corner
     - Temp (C)
     - VDD (V)
     - Slice (ns)
     - Model (ns)
     - Error (%)
   * - tt
     - 25
     - 1.80
     - 2.080
     - 2.086
     - 0.29
   * - tt
     - 25
     - 1.70
     - 2.324
     - 2.327
     - 0.12
   * - ss
     - 85
     - 1.60
     - 3.211
     - 3.214
     - 0.11
   * - ss
     - 85
     - 1.70
     - 2.835
     - 2.842
     - 0.26
   * - ff
     - 85
     - 1.95
     - 1.586
     - 1.591
     - 0.29
   * - ff
     - 85
     - 1.70
     - 1.944
     - 1.952
     - 0.43
   * - sf
     - 85
     - 1.60
     - 2.666
     - 2.673
     - 0.27
   * - sf
     - 85
     - 1.70
     - 2.366
     - 2.375
     - 0.37
   * - fs
     - -40
     - 1.60
     - 2.579
     - 2.584
     - 0.19
   * - fs
     - -40
     - 1.70
     - 2.237
     - 2.241
     - 0.17

The slice reads here start awake and read row 15 once, so they differ by
up to 0.05 ns from the read bench of section 5, which takes the worse of
two reads after a wake-up. The model's bitline split at each corner's own
supply is 293, 218, 267, 236 and 294 mV (tt, ss, ff, sf, fs) with screen
ratios of 61.7 to 65.2%. The curve below (doc/access_supply.png, `make
curves`, same run) draws the model's access time over the supply range at each
corner, with the transistor reads as circles.

.. image:: access_supply.png

The model is not compared with transistors away from each corner's own
temperature. There it rests on the temperature laws fitted to one block
run at the other end of the range.

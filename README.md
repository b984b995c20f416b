# Hokrel

Hokrel is a 256-bit synchronous SRAM macro, 16 words of 16 bits, in SKY130 for
a microcontroller that sleeps most of the time. Reads are self-timed. A replica
bitline of sixteen dummy cells trips two gates, an early one that serves the
margin screen and a later one that fires the sense amplifiers in production and
ends the wordline. A test-mode pin (TM) selects the screen trip so that a
production tester can reject parts with weak cells. A PFET header removes power
from the periphery in sleep while the array keeps its data, and an arbiter
between SLEEP and the clock makes sure that a cycle is either run to its end or
not started.

Every block is a hand-written SPICE subcircuit in `spice/`, and every bench is
a plain ngspice deck in `benches/`. The read column (sixteen cells, precharge,
write driver and sense amplifier) is drawn in Magic by `layout/hokrel_column.tcl`
from the kit's device generators, and its extraction replaces the schematic
column in every bench. A real-number SystemVerilog model (`model/`), fitted
at every corner from block runs of the read path, stands in for the macro in
system simulation, and a March C- self-test controller (`rtl/`) is built in
sky130_fd_sc_hd by the kit's stock OpenROAD flow (`flow/`). The datasheet is
doc/datasheet.rst.

## 1. Block diagram

The macro is built and simulated as shown below. The periphery runs on the
gated supply VVDD, and the array, the header logic, the clamps and the
output latches on VDD.

```
               VDD (always on) ----------------------------------------+
                 |                                                      |
 SLEEP --> delay --> arbiter <-- cycle request                          |
                       +--> sleep state --> header PFETs --> VVDD       |
                       +--> cycle grant                                 |
                 VVDD detector, minimum delay --> READY latch, RDEN_N   |
                                                                        |
 CLK --> input latch clocks, cycle request, WLEN set-reset latch        |
 CEN, WEN, TM, A[3:0] --> input latches --> predecode --> row drivers   |
 D[15:0] --> data latches --> write drivers       |  WL[15:0] + clamps  |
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
```

## 2. Pins

The macro's pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock. A cycle starts on the rising edge. |
| CEN | input | Chip enable, active low. High makes the edge a no-operation. |
| WEN | input | Write enable, active low. |
| TM | input | Test mode. High selects the margin-screen sense trip for reads. |
| A[3:0] | input | Word address. |
| D[15:0] | input | Write data. |
| Q[15:0] | output | Read data, held until the next read, unchanged by writes and kept through sleep and wake-up. Undefined after power-up until the first read. |
| SLEEP | input | High removes power from the periphery. The array keeps its data. |
| VDD, VSS | supply | 1.6 to 1.95 V, 1.8 V typical. |

Every input reaches transistor gates only. The table below gives each input's
capacitance at tt, measured as the charge that one rising edge draws from
the pin's driver. CLK and A come from the read bench in the clean-clone run
of commit 8ea922a (CLK over the two measured solid reads, A over one address
change, extracted column with schematic gates). The others come from a copy
of the read deck of commit 54bbbfb with one rise on each pin while CLK is
low and the macro idle (outside CI, schematic), and the devices on those
pins have not changed since.

| Pin | Capacitance |
|---|---|
| CLK | 32.4 fF |
| A[3:0] | 2.1 fF |
| D[15:0] | 1.5 fF |
| CEN, TM | 1.6 fF |
| WEN | 4.0 fF |
| SLEEP | 4.5 fF |

The CLK pin needs a clock buffer (the benches use an inverter of 3.4/6.7 um).

## 3. Pin timing

The rules below hold at every corner. Each has a bench case that applies it,
named in the last column, and the figures come from those benches on the
extracted column with schematic gates. Inputs are latched on the rising CLK
edge, and latches close on the CLK pin itself, so inputs launched by the
user's flip-flops on the same edge are not taken.

| Rule | Value | Bench case |
|---|---|---|
| Setup of A, D, CEN and TM before CLK rises | 0.7 ns | setup (inputs change 0.7 ns before the edge), rows setup_errors and setup_margin |
| Setup of WEN before CLK rises | 1.2 ns | setup |
| Hold of every input after CLK rises | 0.11 ns at tt, 0.16 ns at ss, 0.09 ns at ff, 0.13 ns at sf, 0.13 ns at fs | capture (every input from a kit sky130_fd_sc_hd__dfxtp_1 on CLK), rows capture_errors and capture_hold_margin |
| Clock period and CLK high time | at least 10 ns and 2.5 ns; reads measured at 20 ns | pattern, read |
| CLK low time before a rising edge | at least 1.5 ns | capture and setup, CLK low for exactly 1.5 ns before every edge |
| SLEEP high at least t_SLS before CLK rises | t_SLS = 0.4 ns; that edge is ignored | sleep_entry at -0.5 ns |
| SLEEP rising at or after CLK rises | that edge's cycle completes, then sleep is entered | sleep_entry at 0, +0.05 and +0.3 ns |
| SLEEP rising at or after a read's CLK edge | Q holds the word read until the next read, through sleep and wake-up | sleep_read at 0, +0.05 and +0.3 ns, Q checked before the next edge and after wake-up |
| SLEEP rising within t_SLS before CLK rises | the edge is either ignored or completed, never partly written | sleep_entry, the old or the new word and no other bit |
| SLEEP with CLK stopped high or low | sleep is entered once the macro is idle | sleep at ff with CLK low and with CLK high |
| CEN high until t_WS after SLEEP falls | t_WS = 12 ns; edges before READY rises are ignored and Q keeps its word | wake (write edges in deep sleep, at the release and on the VVDD ramp) |
| CEN low between READY and t_WS | READY rises 1.7 ns after SLEEP falls at ff, -40 C and later elsewhere; an edge after READY is executed | wake_early (a write 6 ns after the release at ff, -40 C, read back at t_WS) |
| CLK held low through sleep | the first edge t_WS after SLEEP falls reads | wake_stopped |

The SLEEP race point lay 0.06 to 0.24 ns before the CLK edge at the pins over
the corners and both temperature ends (a deck of the header and control of
commit 748aed9, run outside CI), which set t_SLS with at least 0.14 ns of
margin. The control's clock inverter has been made smaller since, and that
deck has not been run again. The sleep_entry cases at -0.5 and 0 ns still
give the ignored and the completed write at every corner.

## 4. Bitcell and drawn column

The 6T cell is sized for a low read current, so that the bitlines fall
slowly enough for the replica timing to fire the amplifiers at a split of a
few hundred millivolts. Its devices are listed in the following table.

| Device | W/L (um) | Reason |
|---|---|---|
| Access | 0.42/2.00 | about 25 uA of read current at tt, a bitline slope near 1 mV/ps |
| Pull-down | 0.55/0.15 | beta ratio of 17 against the access device, for read stability |
| Pull-up | 0.42/1.00 | weak, so that the access device and write driver win a write at sf |

The column is drawn with every device from the kit's generators and every
wire painted by the script, so the cell is larger than a compiled one. The
column pitch is 6.4 um. A VSS shield in metal 2 runs along both side edges
of every cell and is tied to VSS by a via at each edge in every cell, so
each bitline couples to ground instead of to the next column's bitline,
and a column extracted alone carries its full bitline load. The shields of
two abutted columns merge into one 0.28 um line. Two hokrel_column cells
placed at this pitch and extracted together (Magic, capacitance only, run
outside CI on the drawing of commit 9077031) give 0.31 fF between one
column's BLB and the next column's BL, where the unshielded 6.0 um column
gave 5.95 fF. The precharge cell holds an equalizer PFET (0.42/0.15 um)
between BL and BLB, gated by PRE_N. Cell areas are given in the following
table (drawn bounding boxes of the drawing of commit 9077031; signoff's
hokrel_column.area_um2 is 500.19).

| Cell | Size (um) | Area (um2) |
|---|---|---|
| hokrel_bitcell | 6.4 x 3.85 | 24.6 |
| hokrel_precharge | 6.4 x 2.3 | 14.7 |
| hokrel_write_driver | 6.4 x 4.8 | 30.7 |
| hokrel_sense_amp | 6.4 x 9.45 | 60.5 |
| hokrel_column (16 cells and periphery) | 6.4 x 78.15 | 500.2 |

The sense amplifier's latch pair (1.5/0.5 um a side) is drawn A B B A in
one row, each device in two halves, so both have their centroid on the
column axis. The extracted wiring per column is listed in the following
table (signoff extract of the drawing of commit 9077031, against the
unshielded drawing of commit 46782b3).

| Net | Shielded, 6.4 um | Unshielded, 6.0 um |
|---|---|---|
| BL, BLB | 15.0 fF | 10.0 fF |
| ST, SC | 4.22 fF | 4.21, 4.20 fF |
| wordline (WL0 next to the precharge strap) | 2.49 fF (2.78 fF) | 2.35 fF |
| SAE | 1.74 fF | 1.57 fF |
| PRE_N | 2.19 fF | 1.46 fF |
| whole column (hokrel_column.wiring_fF) | 154.4 fF | 138.1 fF |

The bitline gains what it used to couple to its neighbour, and PRE_N gains
the equalizer's contacts and the VSS strap that ties the shields in the
precharge cell. The fifteen load columns of the slice and the replica
column are drawn from the same script, so every bench carries the drawn
wiring in all sixteen columns and on the replica bitline. The Hokrel design
notes, sections 40 to 43, give the estimates the first drawing replaced,
and section 58 the shields and the equalizer.

`make layout` builds the GDS, .mag and extraction under build/layout, and
`make layout-png` draws doc/hokrel_column.png and doc/hokrel_latch.png from
the GDS with KLayout's Python.

![read column](doc/hokrel_column.png) ![latch pair](doc/hokrel_latch.png)

## 5. Real-number model

`model/hokrel.sv` has the macro's pins, with VDD, VSS and the temperature
TEMP as `real` inputs and a parameter CORNER (0 to 4 for tt, ss, ff, sf and
fs). It stores data, follows every rule of section 3, and leaves X in Q or
in the array where a broken rule or an unknown input makes the outcome
uncertain. Q changes at the access time that the model computes for each
read from the supply, temperature and TM:

| Stage | Equation |
|---|---|
| CLK to WLEN, WLEN to WL15, SAE to Q | k V / (V - Vt)^alpha, times theta^mu |
| Cell read current | I0 (V - Vtc)^alphac / theta^muc |
| WLEN to SAE | tau V / Ireplica plus gates, for each delay code |
| Bitline split | Icell (sense - (1 + rise) row) / Cbl |

Here theta is the absolute temperature over the fit's own. The model bench
(`hokrel/model.py`, bench `model`) fits these at each corner from block
runs of the read path: the slice with each load column cut to the blocks
that load the wordline, PRE_N, WE and SAE, at 1.6, 1.8 and 1.95 V and at the
other end of the temperature range, all in one ngspice run. It then runs
the model in Icarus and compares its access time with two transistor reads
of the whole slice, at the corner's supply and at 1.7 V, which the fit does
not use. `make model-fit` writes `model/hokrel_fit.svh`, the parameters of
all five corners, from the last sign-off run, and `tests/test_fit.py` and
`tests/test_model.py` test the fit on synthetic data and the model's pin
rules in Icarus. The model's error at every corner and both supplies is in
the datasheet, section 9.

## 6. Self-test and flow

`rtl/hokrel_bist.sv` runs March C- over the sixteen words with a solid and a
checkerboard background when the tester raises start, and reports on done
and fail. It launches each operation on the edge before the macro samples it
and compares a read's Q one edge later, which keeps every pin within the
rules of section 3. The bench `bist` (`benches/bist_tb.sv`, `hokrel/bist.py`,
`make bist`) runs it on the model in Icarus at tt, 1.8 V, 25 C, checks the
fault-free runs in production and screen mode operation by operation,
counts unknown outputs from reset on, and injects every target fault into
the model's array from the bench side (clean-clone run of f99ba41):

| Fault class | Cases | Escaped |
|---|---|---|
| stuck-at 0 and 1 | 512 | 0 |
| transition up and down | 512 | 0 |
| inversion coupling between words | 128 | 0 |
| idempotent coupling between words | 256 | 0 |
| address reaching no word | 64 | 0 |
| word reached by no address | 80 | 0 |
| address reaching two words | 160 | 0 |
| two addresses reaching one word | 80 | 0 |

`flow/run.sh` (`make flow`, bench `flow`) builds the controller afresh under
build/flow with the kit's stock OpenROAD flow on sky130hd, at the slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) corners, and times the
routed design in OpenSTA one corner at a time with a 5% early and late
derate. The macro's pin timing sets the budgets of the mem_* ports from the
mean clock arrival at the registers. The block holds 257 cells (29
flip-flops) in 2,183 um2 of cell area on a 4,058 um2 core and routes with
no DRC error, antenna violation or unrouted net. In the run of f99ba41 its
worst slacks are
2.457 ns setup and 0.681 ns hold at slow, and 4.669 ns and 0.189 ns at
fast.

## 7. Results

The table below lists every row of the macro's sign-off configuration with
its limit and the worst figure at each corner. It was written by
`hokrel/results.py` from the values file of one `.ci/run` on a clean clone of
commit 8ea922a, whose verdict was SIGNOFF PASS for signoff/hokrel.toml (37 of
37 rows met, three planted faults caught) and for signoff/hokrel_column.toml.
In every transistor bench the read column, the fifteen load columns, the
replica column, the bitcells and the column periphery are the extracted
drawing (capacitance only, shielded columns at a 6.4 um pitch), and the
gates of the periphery (control, predecode, row drivers, sense timing,
header and output latches) are schematic with estimated wire loads. That is
what "extracted column, schematic gates" means. The SNM row runs the
extracted bitcell alone, which signoff labels "configured". The wake rows
run at -40 C and 85 C at each corner, and the worse of the two is shown.

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 |  |  |  |  | extracted column, schematic gates |
| function | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| read_access | at most 4.5 | ns | 2.059 | 3.165 | 1.574 | 2.636 | 2.551 | extracted column, schematic gates |
| bitline_split | at least 100 | mV | 275.6 | 213.4 | 246 | 234.1 | 286.5 | extracted column, schematic gates |
| offset_sigma | at most 10 | mV | 8.006 |  |  |  |  | extracted column, schematic gates |
| screen_ratio | at least 50, at most 70 | % | 64.75 | 64.28 | 62.12 | 63.27 | 66.44 | extracted column, schematic gates |
| wake_up | at most 20 | ns | 14.09 | 15.4 | 13.59 | 15.02 | 14.58 | extracted column, schematic gates |
| wake_retention | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| sleep_current | at most 1.2 | uA |  |  | 0.01093 |  |  | extracted column, schematic gates |
| read_energy | at most 4 | pJ | 3.986 |  |  |  |  | extracted column, schematic gates |
| read_access_stretch (stretch) | at most 3.5 | ns | 2.059 | 3.165 | 1.574 | 2.636 | 2.551 | extracted column, schematic gates |
| read_snm_stretch (stretch) | at least 180 | mV |  | 490.7 |  |  |  | configured |
| model_access | at most 15 | % | 0.291 | 0.261 | 0.426 | 0.37 | 0.191 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| bist_bench | at most 0 |  | 0 |  |  |  |  | model in Icarus |
| bist_faults | at most 0 |  | 0 |  |  |  |  | model in Icarus |
| bist_reset | at most 0 |  | 0 |  |  |  |  | model in Icarus |
| flow_setup | at least 0 | ns | 2.457 |  |  |  |  | routed self-test logic |
| flow_hold | at least 0 | ns | 0.1885 |  |  |  |  | routed self-test logic |
| flow_violations | at most 0 |  | 0 |  |  |  |  | routed self-test logic |
| model_fit_delays | at most 5 | % | 0.446 | 0.17 | 1.782 | 0.182 | 1.169 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| model_fit_splits | at most 8 | % | 4.402 | 4.963 | 3.528 | 4.886 | 3.363 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| model_split | at least 100 | mV | 293 | 218.4 | 267.1 | 236.4 | 293.6 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| model_screen_ratio | at least 50, at most 70 | % | 64.97 | 61.74 | 61.76 | 62.49 | 65.15 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| wake_stopped_clock | at most 20 | ns | 14.09 | 15.4 | 13.59 | 15.02 | 14.58 | extracted column, schematic gates |
| sleep_entry | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| sleep_read | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| wake_early_write | at most 0 |  |  |  | 0 |  |  | extracted column, schematic gates |
| sleep_current_clock_high | at most 1.2 | uA |  |  | 0.01098 |  |  | extracted column, schematic gates |
| sleep_always_on | at most 0.05 | uA |  |  | 0.003562 |  |  | extracted column, schematic gates |
| capture_errors | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| capture_hold_margin | at least 0 | ns | 0.08134 | 0.1482 | 0.05186 | 0.09307 | 0.1215 | extracted column, schematic gates |
| setup_errors | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| setup_margin | at least 0 | ns | 0.2766 | 0.08982 | 0.3809 | 0.1043 | 0.2574 | extracted column, schematic gates |
| amplifier_split | at least 100 | mV | 143 | 121.9 | 143.2 | 109.9 | 143 | extracted column, schematic gates |
| amplifier_screen_ratio | at least 50, at most 70 | % | 56.26 | 58.27 | 52.96 | 52.75 | 56.69 | extracted column, schematic gates |
| read_mismatch_split | at least 100 | mV | 276.8 |  |  |  |  | extracted column, schematic gates |
| read_mismatch_ratio | at least 50, at most 70 | % | 68.97 |  |  |  |  | extracted column, schematic gates |
| write_margin | at least 30 | % | 111.3 | 99.67 | 57.56 | 115.8 | 144.7 | extracted column, schematic gates |
| write_margin_mismatch | at least 30 | % |  |  | 52.13 |  |  | extracted column, schematic gates |

Rows from model_fit_delays on are the project's own. The read bench reads
solid words (0xFFFF in row 15 against row 0, which reads 0x0000) and the
checkerboard (0x5555 and 0xAAAA in row 15), and every read figure above is
the worse of the two patterns. The solid words are the worse pattern for
the energy at every corner (3.986 against 3.785 pJ at tt, because the
address changes in every solid read), and the two patterns' splits and
ratios differ by under 1.5 mV and 0.5 points. The read energy counts the
supply and the charge into every input pin (3.866 and 0.120 pJ at tt). The
write margin is the macro's write pulse over the shortest pulse that flips
the extracted cell, both measured as the wordline's time above VDD/2 (at ff
1.581 ns against 1.003 ns). The offset sigma is over the locked 50 seeded
samples. The header's in-rush peak on wake-up is given in the datasheet.

The planted faults, each a patch in tests/faults/ applied to a copy, are
listed in the following table with the check that caught them in that run.

| Fault | Slip | Caught by |
|---|---|---|
| production_tap_on_trip | production SAE gate wired to the screen trip | read_mismatch_ratio (95.2 to 99.6% on all 8 samples) |
| screen_trip_pfet_narrow | screen trip PFET at 0.42 um for 4.20 um | model_screen_ratio (106.7 to 115.9%) |
| march_order_swapped | March element 3 writes before it reads | bist_faults (20 escapes) |
| bitline_contact_missing | BLB contact of the cell left out of the drawing | LVS of hokrel_column |

The drawn column has its own configuration, signoff/hokrel_column.toml, at
tt, ss and ff. In the same run it passed the kit's KLayout deck and Magic's
full rules with no error, matched its schematic in LVS with the load and
replica columns, and met its column bench rows, which are listed in the
following table (extracted).

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| column_split | at least 100 | mV | 474.7 | 146.4 | 646.9 | extracted |
| column_amplifier_split | at least 100 | mV | 382.8 | 106.7 | 542.9 | extracted |
| column_function | at most 0 |  | 0 | 0 | 0 | extracted |

At the crossings of the supply and temperature ranges, run outside CI with
`signoff sim sweeps/crossings.toml read` on commit d2e80f1, the bitline
screen ratio is 72.9% at sf, 1.6 V, -40 C and 72.7% at ff, 1.95 V, -40 C,
over 70%, and the amplifier screen ratio is 42.3% at sf, 1.6 V, -40 C,
under 50%. The write bench at the four crossings gives at least 90.6% of
margin (commit fc5a207, doc/design_notes.rst, section 59). The cold
screen ratio, the offset aim of 7 mV and the read energy aim of 3.6 pJ
stand on the pending list with their recorded attempts (doc/design_notes.rst,
sections 44, 45, 53, 55, 63 and 64).

## 8. Use

The project needs ngspice, Magic with the kit's sky130A technology, Icarus
Verilog, OpenROAD with Yosys, KLayout and the OpenROAD flow scripts
(FLOW_HOME), and `signoff`, the sign-off command that runs every bench at
every corner, checks and extracts the drawn column, and holds each figure
to the specification. Only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list,
`signoff/pending`.

On a fresh machine two commands do all the work. The first installs the
packages and runs the read bench at the typical corner, and the second runs the
tests and the whole sign-off:

```
make read
make check
```

`bash .ci/run` runs the same check and first confirms that the committed decks
match their generator, `hokrel/benches.py`. A `.ci/run` on a clean clone of
commit 8ea922a took 34.2 minutes on 8 cores and about 194 CPU-minutes of
bench runs, over the 25 minutes aimed at. The macro's rows took 24.8
minutes (1485 s), its three planted faults 8.9 minutes (534 s), and the
drawn column's configuration about 13 s. The bench runs took the CPU
minutes in the following table (from the run folders' file times, so each
includes waiting for the machine's other runs).

| Bench | Runs | CPU minutes |
|---|---|---|
| pattern | 10 | 29.8 |
| sleep_entry | 20 | 21.1 |
| sleep_read | 15 | 18.5 |
| offset | 50 | 18.2 |
| model | 5 | 16.7 |
| read | 5 | 16.0 |
| setup | 5 | 12.3 |
| read_path | 8 | 12.3 |
| capture | 5 | 11.4 |
| wake | 10 | 10.1 |
| wake_stopped | 10 | 9.4 |
| write | 13 | 8.6 |
| sleep | 3 | 5.0 |
| flow | 1 | 2.1 |
| bist | 1 | 1.4 |
| wake_early | 1 | 1.0 |
| snm | 1 | under 0.1 |

The mismatch rows of the read and the planted production-tap fault run on
the read path bench, the cut slice of the model bench, rather than on the
whole read bench, and the offset search takes ten steps instead of
fourteen. About 22 s of every slice run goes to expanding the netlist
before the transient starts, so the 20 sleep_entry and 15 sleep_read runs,
each one case of SLEEP timing, are the next place to save time.

`make model-fit` and `make curves` rewrite model/hokrel_fit.svh and the
datasheet's curves (doc/access_supply.png, doc/read_ss.png,
doc/wake_ss.png) from the last `make check`. The committed ones come from
the clean-clone run of 8ea922a.

## 9. Layout of the project

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file; the slice (`hokrel_slice`) and the full macro (`hokrel`) |
| layout/ | the Magic script that draws the read column and its cells |
| benches/ | ngspice decks (read, pattern, wake, wake_stopped, sleep_entry, capture, setup, the two model decks and the two write decks are generated) and the Icarus testbenches of the model and the self-test |
| model/ | the real-number model and its fitted parameters (`make model-fit`) |
| rtl/ | the March C- self-test controller |
| flow/ | the OpenROAD flow of the controller: configuration, constraints, script |
| hokrel/ | Python: bench generator, model bench and fit, write bench, self-test bench runner, waveform reading, pattern post script, results table, datasheet curves |
| signoff/ | configurations of the macro (`hokrel.toml`) and of the drawn column (`hokrel_column.toml`), the copy of the locked limits, pending list |
| sweeps/ | corners at the range crossings and their script (`make crossings`, outside CI) |
| tests/ | pytest cases on synthetic inputs and the model's pin rules; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| doc/ | datasheet, design review record, design notes, curves and layout pictures |

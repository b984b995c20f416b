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
capacitance at tt on the schematic, measured as the charge that one rising
edge draws from the pin's driver. CLK and A come from the read bench (CLK
over its two measured cycles, A over one address change), the others from a
copy of the read deck of commit 54bbbfb with one rise on each pin while CLK
is low and the macro idle (outside CI). The devices on those pins have not
changed since.

| Pin | Capacitance |
|---|---|
| CLK | 46.1 fF |
| A[3:0] | 2.0 fF |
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
commit f99ba41, whose verdict was SIGNOFF PASS for signoff/hokrel.toml (35 of
35 rows met, three planted faults caught) and for signoff/hokrel_column.toml.
In every transistor bench the read column, the fifteen load columns, the
replica column, the bitcells and the column periphery are the extracted
drawing (capacitance only), and the gates of the periphery (control,
predecode, row drivers, sense timing, header and output latches) are
schematic with estimated wire loads. That is what "extracted column,
schematic gates" means. The SNM row runs the extracted bitcell alone, which
signoff labels "configured". The wake rows run at -40 C and 85 C at each
corner, and the worse of the two is shown.

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 |  |  |  |  | extracted column, schematic gates |
| function | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| read_access | at most 4.5 | ns | 2.013 | 3.079 | 1.541 | 2.565 | 2.502 | extracted column, schematic gates |
| bitline_split | at least 100 | mV | 349.6 | 260.6 | 292.6 | 302.5 | 358.9 | extracted column, schematic gates |
| offset_sigma | at most 10 | mV | 7.939 |  |  |  |  | extracted column, schematic gates |
| screen_ratio | at least 50, at most 70 | % | 64.84 | 64.5 | 61.43 | 63.72 | 66.34 | extracted column, schematic gates |
| wake_up | at most 20 | ns | 14.05 | 15.33 | 13.56 | 14.97 | 14.53 | extracted column, schematic gates |
| wake_retention | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| sleep_current | at most 1.2 | uA |  |  | 0.01128 |  |  | extracted column, schematic gates |
| read_energy | at most 4 | pJ | 3.951 |  |  |  |  | extracted column, schematic gates |
| read_access_stretch (stretch) | at most 3.5 | ns | 2.013 | 3.079 | 1.541 | 2.565 | 2.502 | extracted column, schematic gates |
| read_snm_stretch (stretch) | at least 180 | mV |  | 490.7 |  |  |  | configured |
| model_access | at most 15 | % | 0.314 | 0.085 | 0.319 | 0.236 | 0.126 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| bist_bench | at most 0 |  | 0 |  |  |  |  | model in Icarus |
| bist_faults | at most 0 |  | 0 |  |  |  |  | model in Icarus |
| bist_reset | at most 0 |  | 0 |  |  |  |  | model in Icarus |
| flow_setup | at least 0 | ns | 2.457 |  |  |  |  | routed self-test logic |
| flow_hold | at least 0 | ns | 0.1885 |  |  |  |  | routed self-test logic |
| flow_violations | at most 0 |  | 0 |  |  |  |  | routed self-test logic |
| model_fit_delays | at most 5 | % | 0.645 | 0.435 | 1.308 | 0.534 | 1.319 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| model_fit_splits | at most 8 | % | 5.161 | 5.549 | 3.928 | 5.876 | 3.882 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| model_split | at least 100 | mV | 367.9 | 263.5 | 320.3 | 301.9 | 362.3 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| model_screen_ratio | at least 50, at most 70 | % | 64.94 | 61.78 | 62.16 | 62.33 | 64.78 | model fitted to block runs, against slice reads (extracted column, schematic gates) |
| wake_stopped_clock | at most 20 | ns | 14.05 | 15.32 | 13.56 | 14.97 | 14.53 | extracted column, schematic gates |
| sleep_entry | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| sleep_read | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| wake_early_write | at most 0 |  |  |  | 0 |  |  | extracted column, schematic gates |
| sleep_current_clock_high | at most 1.2 | uA |  |  | 0.01132 |  |  | extracted column, schematic gates |
| sleep_always_on | at most 0.05 | uA |  |  | 0.003909 |  |  | extracted column, schematic gates |
| capture_errors | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| capture_hold_margin | at least 0 | ns | 0.07853 | 0.1482 | 0.04815 | 0.08999 | 0.121 | extracted column, schematic gates |
| setup_errors | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted column, schematic gates |
| setup_margin | at least 0 | ns | 0.3127 | 0.1506 | 0.4028 | 0.1687 | 0.2888 | extracted column, schematic gates |
| amplifier_split | at least 100 | mV | 170 | 141.6 | 160.2 | 131.6 | 166.6 | extracted column, schematic gates |
| amplifier_screen_ratio | at least 50, at most 70 | % | 58.25 | 59.68 | 52.82 | 55.88 | 58.19 | extracted column, schematic gates |
| read_mismatch_split | at least 100 | mV | 325.1 |  |  |  |  | extracted column, schematic gates |
| read_mismatch_ratio | at least 50, at most 70 | % | 67.51 |  |  |  |  | extracted column, schematic gates |

Rows from model_fit_delays on are the project's own. The read energy counts
the supply and the charge into every input pin (3.787 and 0.164 pJ at tt).
The offset sigma is over the locked 50 seeded samples. Over 100 seeds the
same amplifier gives 8.55 mV (doc/design_notes.rst, section 44). The header's
in-rush peak on wake-up is 10.3 to 24.5 mA (wake_stopped bench, ss at -40 C
to ff at 85 C). The commit after f99ba41 changed only the model's rule for a
short CLK high time, its pin-rule cases and the documents, and its own
clean-clone run is named in section 8.

The planted faults, each a patch in tests/faults/ applied to a copy, are
listed in the following table with the check that caught them in that run.

| Fault | Slip | Caught by |
|---|---|---|
| production_tap_on_trip | production SAE gate wired to the screen trip | screen_ratio |
| screen_trip_pfet_narrow | screen trip PFET at 0.42 um for 4.20 um | model_screen_ratio (107 to 117%) |
| march_order_swapped | March element 3 writes before it reads | bist_faults (20 escapes) |
| bitline_contact_missing | BLB contact of the cell left out of the drawing | LVS of hokrel_column |

The drawn column has its own configuration, signoff/hokrel_column.toml, at
tt, ss and ff. In the same run it passed the kit's KLayout deck and Magic's
full rules with no error, matched its schematic in LVS with the load and
replica columns, and met its column bench rows, which are listed in the
following table (extracted).

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| column_split | at least 100 | mV | 578.2 | 171.3 | 784.9 | extracted |
| column_amplifier_split | at least 100 | mV | 453.6 | 122.2 | 643.0 | extracted |
| column_function | at most 0 |  | 0 | 0 | 0 | extracted |

At the crossings of the supply and temperature ranges (`make crossings`,
outside CI), every bench ran without error, but the screen ratio on the
bitlines is over 70% at -40 C (73.8% at sf, 1.6 V), and the offset sigma
over 100 seeds is above the plan's 7 mV aim. Both stand on the pending list
with three recorded attempts each (doc/design_notes.rst, sections 45, 53 and
55). At ff, 1.95 V, -40 C the sleep bench now gives 2.52 nA (section 54).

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
commit f99ba41 took 27.2 minutes on 8 cores and 163 CPU-minutes. The macro's
rows took 19.6 minutes (1174 s), its three planted faults 7.3 minutes
(436 s), and the drawn column's configuration about 12 s. The bench runs
took the CPU minutes in the following table (from the run folders' file
times, so each includes waiting for the machine's other runs).

| Bench | Runs | CPU minutes |
|---|---|---|
| offset | 50 | 22.4 |
| read | 13 | 22.1 |
| pattern | 10 | 19.6 |
| sleep_read | 15 | 15.4 |
| model | 5 | 14.5 |
| sleep_entry | 20 | 14.4 |
| capture | 5 | 9.1 |
| setup | 5 | 8.5 |
| wake_stopped | 10 | 7.7 |
| wake | 10 | 6.5 |
| sleep | 3 | 3.3 |
| flow | 1 | 2.0 |
| bist | 1 | 1.2 |
| wake_early | 1 | 0.9 |
| snm | 1 | under 0.1 |

A clean-clone `.ci/run` of commit 7e55633, which changed only the model's
CLK high-time rule and its pin-rule cases, also ended in SIGNOFF PASS on both
configurations with the same values file, in 26.5 minutes and 162
CPU-minutes (macro rows 1121 s, faults 446 s).

`make model-fit` and `make curves` rewrite model/hokrel_fit.svh and the
datasheet's curves (doc/access_supply.png, doc/read_ss.png,
doc/wake_ss.png) from the last `make check`. The committed ones come from
the run of f99ba41.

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

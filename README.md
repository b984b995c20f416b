# Hokrel

Hokrel is a 256-bit synchronous SRAM macro, 16 words of 16 bits, in SKY130 for
a microcontroller that sleeps most of the time. Reads are self-timed: a replica
bitline of sixteen dummy cells trips an inverter, and an inverter chain after it
fires the sense amplifiers. A test-mode pin (TM) moves the sense enable to a
shorter tap so that a production tester can reject parts with weak cells. A
PFET header removes power from the periphery in sleep while the array keeps its
data.

Every block is a hand-written SPICE subcircuit in `spice/`, and every bench is
a plain ngspice deck in `benches/`. The read column is not drawn yet, and the
real-number model, the March C- self-test and the datasheet are not built yet
(see the pending list below).

## 1. Block diagram

The macro is built and simulated as shown below. The periphery runs on the
gated supply VVDD, and the array, the header logic and the clamps on VDD.

```
               VDD (always on) ----------------------------------------+
                 |                                                      |
 SLEEP, CLK --> sleep latch --> header PFETs --> VVDD (periphery)       |
                 +--> VVDD detector, minimum delay --> READY latch      |
                                                                        |
 CLK --> clock buffer --> ARM, WLEN set-reset latch                     |
 CEN, WEN, A[3:0] --> input latches --> predecode --> row drivers       |
 D[15:0] --> data latches --> write drivers       |  WL[15:0] + clamps  |
                                  +------------+  +-v----------------+  |
                        RWL ----->|  replica   |  | 16 x 16 6T array |<-+
                                  |  column    |  | columns 0 to 15  |
                                  +-----+------+  +--------+---------+
                                        | RBL              | BL, BLB x 16
                                  trip inverter     precharge, write driver,
                                  delay chain       isolated latch amplifier
                                  TM tap (reads)           |
                                  SAE, ISO, DONE --------->+
                                                           v
                                            node buffers, set-reset latch --> Q[15:0]
```

## 2. Results

The table below lists every row of the sign-off configuration with its limit
and the worst figure at each corner. It was written by `hokrel/results.py` from
the values file of one `.ci/run` on a clean clone of commit 27a2658, whose
sign-off verdict was OPEN. Every figure comes from the schematic netlists with
estimated wire loads, since no block is drawn yet. The wake rows run at -40 C
and 85 C at each corner, and the worse of the two is shown. Rows with no
figure belong to parts not built yet, which stand on the pending list.

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 |  |  |  |  | schematic |
| function | at most 0 |  | 0 | 0 | 0 | 0 | 0 | schematic |
| read_access | at most 4.5 | ns | 1.556 | 2.353 | 1.214 | 1.97 | 1.924 | schematic |
| bitline_split | at least 100 | mV | 350.8 | 262.4 | 317.6 | 291.9 | 370.8 | schematic |
| offset_sigma | at most 10 | mV | 8.884 |  |  |  |  | schematic |
| screen_ratio | at least 50, at most 70 | % | 62.23 | 61.86 | 62.47 | 62.41 | 62.84 | schematic |
| wake_up | at most 20 | ns | 5.579 | 6.501 | 5.22 | 6.226 | 5.937 | schematic |
| wake_retention | at most 0 |  | 0 | 0 | 0 | 0 | 0 | schematic |
| sleep_current | at most 1.2 | uA |  |  | 0.4224 |  |  | schematic |
| read_energy | at most 4 | pJ | 3.924 |  |  |  |  | schematic |
| read_access_stretch (stretch) | at most 3.5 | ns | 1.556 | 2.353 | 1.214 | 1.97 | 1.924 | schematic |
| read_snm_stretch (stretch) | at least 180 | mV |  | 490.7 |  |  |  | schematic |
| model_access | at most 15 | % |  |  |  |  |  | not measured |
| bist_bench | at most 0 |  |  |  |  |  |  | not measured |
| bist_faults | at most 0 |  |  |  |  |  |  | not measured |
| bist_reset | at most 0 |  |  |  |  |  |  | not measured |
| flow_setup | at least 0 | ns |  |  |  |  |  | not measured |
| flow_hold | at least 0 | ns |  |  |  |  |  | not measured |
| flow_violations | at most 0 |  |  |  |  |  |  | not measured |
| wake_stopped_clock | at most 20 | ns | 13.58 | 14.5 | 13.22 | 14.23 | 13.95 | schematic |
| sleep_entry | at most 0 |  | 0 | 0 | 0 | 0 | 0 | schematic |

The rows wake_stopped_clock and sleep_entry are the project's own. The first
reads at the first CLK edge exactly t_WS (12 ns) after SLEEP falls, with the
clock stopped low through the whole of sleep. The second raises SLEEP 0.3 ns
after a write's clock edge and reads the word back after waking.

## 3. Use

The project needs ngspice and `signoff`, the sign-off command that runs every
bench at every corner and holds each figure to the specification. Only its last
line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list, `signoff/pending`.

On a fresh machine two commands do all the work. The first installs the
packages and runs the read bench at the typical corner, and the second runs the
tests and the whole sign-off:

```
make read
make check
```

`bash .ci/run` runs the same check and first confirms that the committed decks
match their generator, `hokrel/benches.py`. The `.ci/run` named in section 2
took 23 minutes on 8 cores and 158 CPU-minutes, most of them in the pattern
bench.

## 4. Layout of the project

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file; the slice (`hokrel_slice`) and the full macro (`hokrel`) |
| benches/ | ngspice decks; read, pattern, wake, wake_stopped and sleep_entry are generated |
| hokrel/ | Python: bench generator, waveform reading, pattern post script, results table |
| signoff/ | configuration, the copy of the locked limits, pending list |
| tests/ | pytest cases on synthetic inputs; tests/faults/ holds the planted faults |
| doc/ | design review record and design notes |

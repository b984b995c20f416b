* ==============================================================================
* hokrel_replica.spice - replica column, wordline driver and bitline load
* ==============================================================================
* Four driver cells hold a wired 0 and discharge RBL when RWL rises, at about
* the current of sixteen real cells. RBL carries a drawn column's sixteen
* access junctions, precharge, write driver, amplifier input and wire, and the
* four drivers' junctions. RWL carries only the four driver gates, so the
* replica starts a little ahead of the selected wordline. RWL ends with the
* real wordlines at WOFF, which is the production trip.

* RBL on to the trip gates of the sense timing, 11 um of metal 1 outside the
* drawn column
.param wire_replica = 2f

.subckt hokrel_replica WLEN WOFF PRE_N RBL VDD VVDD VSS
* replica wordline path, the predecode gate and a small row driver. Drive
* 0.15 rather than 0.12 starts the replica about 30 ps earlier at tt, which
* holds the screen ratio near 65% with the shielded columns' heavier lines.
XRPG VVDD VVDD WLEN RPN VVDD VSS hokrel_nand3 wn=0.84 wp=0.64
XRPI RPN  WOFF RPH  VVDD VSS hokrel_nor2 wn=0.84 wp=1.50
XRWD VVDD RPH  RWL  VVDD VDD VSS hokrel_row_driver drive=0.15 wire=5f

* driver cells, access L=0.5 for four times a cell's current at a sixteenth
* of its gate charge, pull-down gate on VDD as a stored 0
XA0  RBL RWL R0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD0  R0  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA1  RBL RWL R1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD1  R1  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA2  RBL RWL R2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD2  R2  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA3  RBL RWL R3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD3  R3  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63

* The replica column is drawn as a read column of sixteen idle load cells,
* so RBL carries the extracted bitline of a real column, its sixteen access
* junctions, precharge, write driver and amplifier input, and the four
* driver junctions on top of them.
XRC  RBL RBLB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+    PRE_N VVDD VSS VSS RST RSC VDD VVDD VSS hokrel_column_replica
* output latch gates on the replica's amplifier node, as on a read column's;
* their drains sit on the rails, so nothing switches behind them
XOLP VVDD RST VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOLN VSS  RST VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* own precharge, 2.0 um, so that RBL climbs back through the trip gates'
* switching range about five times faster than through the column's device
XRPP RBL  PRE_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWTRIP RBL VSS {wire_replica}
.ends hokrel_replica

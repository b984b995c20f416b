* ==============================================================================
* hokrel_precharge.spice - bitline precharge and equalizer on VVDD
* ==============================================================================
.subckt hokrel_precharge BL BLB PRE_N VVDD
* minimum width, enough to restore a written 25 fF bitline in a 10 ns
* cycle at ss in the pattern bench
XP0  BL  PRE_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1  BLB PRE_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equalizer, minimum size: the two precharge devices do the restoring, and
* this one only evens out the last millivolts, for the least gate on PRE_N
XP2  BL  PRE_N BLB  VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends hokrel_precharge

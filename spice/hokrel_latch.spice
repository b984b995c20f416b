* ==============================================================================
* hokrel_latch.spice - transparent-high D latch, both polarities out
* ==============================================================================
* Q is the storage node itself, so its loads must stay small.
.subckt hokrel_latch D EN EN_N Q QN VP VN
* input gate
XN0  D   EN   Q   VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0  D   EN_N Q   VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* forward inverter
XP1  QN  Q    VP  VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1  QN  Q    VN  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* keeper, off while transparent
XP2  K0  QN   VP  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XP3  Q   EN   K0  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
XN2  Q   EN_N K1  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XN3  K1  QN   VN  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
.ends hokrel_latch

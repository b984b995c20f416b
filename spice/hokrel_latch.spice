* ==============================================================================
* hokrel_latch.spice - transparent-high D latch, clocked-inverter input
* ==============================================================================
* D reaches gates only. A pass gate at D would put a PFET drain on the pin,
* whose junction to the gated well conducts from a high pin into VVDD in
* sleep. Q is driven, QN is the storage node.
.subckt hokrel_latch D EN EN_N Q QN VP VN
* input stage, on while EN is high
XP0  X0  D    VP  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XP1  QN  EN_N X0  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
XN1  QN  EN   X1  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XN0  X1  D    VN  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42

* output inverter
XP2  Q   QN   VP  VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2  Q   QN   VN  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* keeper, off while transparent
XP3  K0  Q    VP  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XP4  QN  EN   K0  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
XN4  QN  EN_N K1  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XN3  K1  Q    VN  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
.ends hokrel_latch

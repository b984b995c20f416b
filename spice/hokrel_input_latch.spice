* ==============================================================================
* hokrel_input_latch.spice - pin latch, closed by the CLK pin itself
* ==============================================================================
* CK is the CLK pin. Its PFET cuts the pull-up as the pin rises, and EN, one
* gate from the pin, cuts the pull-down, so both data polarities are held
* before a flip-flop driving D can change it on the same edge. EN_N, a gate
* later, only has to hold the pull-up off while CLK is low and a cycle is still
* running. D and CK reach gates only, to keep pin drivers out of VVDD in sleep.
* Q and QN are both driven, so the storage node S sees one gate and turns in
* the setup time; behind the three-high pull-up it could not carry the
* predecode or WRITE loads.
.subckt hokrel_input_latch D CK EN EN_N Q QN VP VN wck=0.42 wqp=1.26 wqn=0.64 wbp=1.68 wbn=0.84
* input stage, CK next to S so no stack charge reaches it after the cut
* D wide, as the pin drives it and the stack is three high. CK is minimum
* width, since it switches on the CLK pin in every cycle and only has to cut
* the pull-up, which it does at the same pin voltage whatever its width.
XP0  X0  D    VP  VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.96 ps=2.26
XP1  X2  EN_N X0  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.12 ps=1.12
XP5  S   CK   X2  VP sky130_fd_pr__pfet_01v8 w={wck} l=0.15 ad={0.29*wck} as={0.145*wck} pd={2*wck+0.58} ps={2*wck+0.28}
XN1  S   EN   X1  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XN0  X1  D    VN  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42

* outputs, QN for up to four gate inputs and wire by default
XP2  Q   S    VP  VP sky130_fd_pr__pfet_01v8 w={wqp} l=0.15 ad={0.29*wqp} as={0.29*wqp} pd={2*wqp+0.58} ps={2*wqp+0.58}
XN2  Q   S    VN  VN sky130_fd_pr__nfet_01v8 w={wqn} l=0.15 ad={0.29*wqn} as={0.29*wqn} pd={2*wqn+0.58} ps={2*wqn+0.58}
XP6  QN  Q    VP  VP sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58}
XN6  QN  Q    VN  VN sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}

* keeper, off while transparent
XP3  K0  Q    VP  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XP4  S   EN   K0  VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
XN4  S   EN_N K1  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XN3  K1  Q    VN  VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
.ends hokrel_input_latch

* ==============================================================================
* hokrel_nor3.spice - sized three-input NOR
* ==============================================================================
.subckt hokrel_nor3 A B C Y VP VN wn=0.42 wp=1.26
* A next to the output
XP0  Y  A  X0 VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.14*wp} pd={2*wp+0.58} ps={2*wp+0.28}
XP1  X0 B  X1 VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.14*wp} as={0.14*wp} pd={2*wp+0.28} ps={2*wp+0.28}
XP2  X1 C  VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.14*wp} as={0.29*wp} pd={2*wp+0.28} ps={2*wp+0.58}
XN0  Y  A  VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN1  Y  B  VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN2  Y  C  VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends hokrel_nor3

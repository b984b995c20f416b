* ==============================================================================
* hokrel_nor2.spice - sized two-input NOR
* ==============================================================================
.subckt hokrel_nor2 A B Y VP VN wn=0.42 wp=1.68
* A next to the output
XP0  Y  A  X  VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.14*wp} pd={2*wp+0.58} ps={2*wp+0.28}
XP1  X  B  VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.14*wp} as={0.29*wp} pd={2*wp+0.28} ps={2*wp+0.58}
XN0  Y  A  VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN1  Y  B  VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends hokrel_nor2

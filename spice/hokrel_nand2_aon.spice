* ==============================================================================
* hokrel_nand2_aon.spice - always-on two-input NAND, hvt pull-ups
* ==============================================================================
.subckt hokrel_nand2_aon A B Y VP VN wn=0.84 wp=0.84
XP0  Y  A  VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XP1  Y  B  VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* A next to the output
XN0  Y  A  X  VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.14*wn} pd={2*wn+0.58} ps={2*wn+0.28}
XN1  X  B  VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.14*wn} as={0.29*wn} pd={2*wn+0.28} ps={2*wn+0.58}
.ends hokrel_nand2_aon

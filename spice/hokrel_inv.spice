* ==============================================================================
* hokrel_inv.spice - sized static inverter
* ==============================================================================
* Junction areas assume a 0.29 um contacted diffusion beside the gate.
.subckt hokrel_inv A Y VP VN wn=0.42 wp=0.84 lgn=0.15 lgp=0.15
XP0  Y  A  VP VP sky130_fd_pr__pfet_01v8 w={wp} l={lgp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN0  Y  A  VN VN sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends hokrel_inv

* ==============================================================================
* hokrel_inv_aon.spice - always-on inverter, hvt pull-up
* ==============================================================================
* The regular PFET leaks about 50 nA/um when off at ff, 1.95 V, 85 C, the hvt
* one under 0.1 nA/um, so every always-on gate whose output sits low in sleep
* takes this cell.
.subckt hokrel_inv_aon A Y VP VN wn=0.42 wp=0.84
XP0  Y  A  VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN0  Y  A  VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends hokrel_inv_aon

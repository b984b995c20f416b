* ==============================================================================
* hokrel_write_driver.spice - column write driver
* ==============================================================================
* DN is the data latch's inverted output: DN low writes a 1 (BLB pulled low).
.subckt hokrel_write_driver BL BLB DN WE VVDD VSS
* data true for the BLB side
XP0  DT  DN   VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.111 as=0.111 pd=1.37 ps=1.37
XN0  DT  DN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.111 as=0.111 pd=1.37 ps=1.37
* pull-down stacks, strong against the cell's long pull-up
XN1  BL  WE   X0   VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.265 as=0.140 pd=2.53 ps=1.28
XN2  X0  DN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.140 as=0.265 pd=1.28 ps=2.53
XN3  BLB WE   X1   VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.265 as=0.140 pd=2.53 ps=1.28
XN4  X1  DT   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.140 as=0.265 pd=1.28 ps=2.53
.ends hokrel_write_driver

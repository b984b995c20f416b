* ==============================================================================
* hokrel_bitcell_load.spice - unselected cell seen from bitlines and wordline
* ==============================================================================
* The storage nodes are not simulated. An unselected cell holding 0 on its BL
* side is the worst leakage against a read of 1, so the BL side sits on VSS.
.subckt hokrel_bitcell_load BL BLB WL VDD VSS
* access devices as in the cell
XPG0  BL  WL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XPG1  BLB WL  VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
.ends hokrel_bitcell_load

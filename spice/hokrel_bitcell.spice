* ==============================================================================
* hokrel_bitcell.spice - 6T SRAM bitcell, read-stable sizing
* ==============================================================================
.subckt hokrel_bitcell BL BLB WL VDD VSS
* pull-down, beta ratio against the long access device
XPD0  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XPD1  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
* pull-up, long so the access device wins a write at sf
XPU0  Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XPU1  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
* access, long channel sets the read current near 25 uA at tt
XPG0  BL  WL  Q   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XPG1  BLB WL  QB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
.ends hokrel_bitcell

* ==============================================================================
* hokrel_replica.spice - replica column, wordline driver and bitline load
* ==============================================================================
* All sixteen cells hold a wired 0 and discharge RBL when RWL rises. The bitline
* carries the same precharge, write driver, amplifier input and wire as a real
* column, and RWL carries a row's worth of access gates.
.subckt hokrel_replica WLEN PRE_N RBL VDD VVDD VSS
* replica wordline driver, a row driver with its decode inputs tied high
XRWD VVDD VVDD WLEN RWL VVDD VDD VSS hokrel_row_driver

* driver cells, pull-down gate on VDD as a stored 0
XA0  RBL RWL R0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD0  R0  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA1  RBL RWL R1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD1  R1  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA2  RBL RWL R2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD2  R2  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA3  RBL RWL R3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD3  R3  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA4  RBL RWL R4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD4  R4  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA5  RBL RWL R5  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD5  R5  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA6  RBL RWL R6  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD6  R6  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA7  RBL RWL R7  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD7  R7  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA8  RBL RWL R8  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD8  R8  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA9  RBL RWL R9  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD9  R9  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA10 RBL RWL R10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD10 R10 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA11 RBL RWL R11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD11 R11 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA12 RBL RWL R12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD12 R12 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA13 RBL RWL R13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD13 R13 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA14 RBL RWL R14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD14 R14 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA15 RBL RWL R15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD15 R15 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63

* column periphery seen by RBL
XPRE RBL RBLB PRE_N VVDD hokrel_precharge
XWD  RBL RBLB VVDD VSS VVDD VSS hokrel_write_driver
XSA  RBL RBLB VSS VSS VVDD RST RSC VVDD VSS hokrel_sense_amp
XOL  RST ROL  VVDD VSS hokrel_inv
CWRBL  RBL  VSS 8f
CWRBLB RBLB VSS 8f
.ends hokrel_replica

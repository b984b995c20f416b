* ==============================================================================
* hokrel_row_driver.spice - final decode gate, wordline driver and clamp
* ==============================================================================
.subckt hokrel_row_driver PA PB WLEN WL VVDD VDD VSS
* final gate
XG   PA  PB  WLEN WN VVDD VSS hokrel_nand3 wn=1.80 wp=1.00
* driver, 32 access gates of 0.42/2.0 and wire, about 250 fF
XDRV WN  WL  VVDD VSS hokrel_inv wn=3.00 wp=9.00
* always-on clamp, weak so the driver reaches 95% at fs
XCL  WL  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimate, 45 um across the array
CWWL WL  VSS 8f
.ends hokrel_row_driver

* ==============================================================================
* hokrel_row_driver.spice - final decode gate, wordline driver and clamp
* ==============================================================================
.subckt hokrel_row_driver PA PB WL VVDD VDD VSS drive=1 wire=1f
* final gate
XG   PA  PB  WN   VVDD VSS hokrel_nand2 wn={max(1.20*drive,0.42)} wp={max(1.00*drive,0.42)}
* driver, 32 access gates of 0.42/2.0 and wire, about 250 fF, with a strong
* pull-down so that a read's wordline ends soon after WOFF
XDRV WN  WL  VVDD VSS hokrel_inv wn={max(3.00*drive,0.42)} wp={max(6.00*drive,0.42)}
* always-on clamp, 4 um long so the driver overpowers it by a wide ratio
XCL  WL  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimate, by default the driver to the array's edge; the wordline
* across the array is part of the extracted columns
CWWL WL  VSS {wire}
.ends hokrel_row_driver

* ==============================================================================
* hokrel_column.spice - read column: 16 cells and the column periphery
* ==============================================================================
.subckt hokrel_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN WE SAE ST SC VDD VVDD VSS
* cells, row 0 nearest the sense amplifier
XC0  BL BLB WL0  VDD VSS hokrel_bitcell
XC1  BL BLB WL1  VDD VSS hokrel_bitcell
XC2  BL BLB WL2  VDD VSS hokrel_bitcell
XC3  BL BLB WL3  VDD VSS hokrel_bitcell
XC4  BL BLB WL4  VDD VSS hokrel_bitcell
XC5  BL BLB WL5  VDD VSS hokrel_bitcell
XC6  BL BLB WL6  VDD VSS hokrel_bitcell
XC7  BL BLB WL7  VDD VSS hokrel_bitcell
XC8  BL BLB WL8  VDD VSS hokrel_bitcell
XC9  BL BLB WL9  VDD VSS hokrel_bitcell
XC10 BL BLB WL10 VDD VSS hokrel_bitcell
XC11 BL BLB WL11 VDD VSS hokrel_bitcell
XC12 BL BLB WL12 VDD VSS hokrel_bitcell
XC13 BL BLB WL13 VDD VSS hokrel_bitcell
XC14 BL BLB WL14 VDD VSS hokrel_bitcell
XC15 BL BLB WL15 VDD VSS hokrel_bitcell
* periphery
XPRE BL BLB PRE_N VVDD hokrel_precharge
XWD  BL BLB DN WE VVDD VSS hokrel_write_driver
XSA  BL BLB SAE ST SC VVDD VSS hokrel_sense_amp
.ends hokrel_column

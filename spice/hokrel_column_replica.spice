* ==============================================================================
* hokrel_column_replica.spice - column of load cells under the replica
* ==============================================================================
* Drawn as a read column with every row a load cell, so the replica bitline
* has a column's wiring and junctions and no storage node left undefined.
.subckt hokrel_column_replica BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN WE SAE ST SC VDD VVDD VSS
* load cells
XC0  BL BLB WL0  VDD VSS hokrel_bitcell_load
XC1  BL BLB WL1  VDD VSS hokrel_bitcell_load
XC2  BL BLB WL2  VDD VSS hokrel_bitcell_load
XC3  BL BLB WL3  VDD VSS hokrel_bitcell_load
XC4  BL BLB WL4  VDD VSS hokrel_bitcell_load
XC5  BL BLB WL5  VDD VSS hokrel_bitcell_load
XC6  BL BLB WL6  VDD VSS hokrel_bitcell_load
XC7  BL BLB WL7  VDD VSS hokrel_bitcell_load
XC8  BL BLB WL8  VDD VSS hokrel_bitcell_load
XC9  BL BLB WL9  VDD VSS hokrel_bitcell_load
XC10 BL BLB WL10 VDD VSS hokrel_bitcell_load
XC11 BL BLB WL11 VDD VSS hokrel_bitcell_load
XC12 BL BLB WL12 VDD VSS hokrel_bitcell_load
XC13 BL BLB WL13 VDD VSS hokrel_bitcell_load
XC14 BL BLB WL14 VDD VSS hokrel_bitcell_load
XC15 BL BLB WL15 VDD VSS hokrel_bitcell_load
* periphery
XPRE BL BLB PRE_N VVDD hokrel_precharge
XWD  BL BLB DN WE VVDD VSS hokrel_write_driver
XSA  BL BLB SAE ST SC VVDD VSS hokrel_sense_amp
.ends hokrel_column_replica

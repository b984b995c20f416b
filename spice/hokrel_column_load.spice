* ==============================================================================
* hokrel_column_load.spice - column with the critical row's cell only
* ==============================================================================
* The other fifteen rows are load cells, so only row 15 stores data here. BL
* and BLB are ports, so that the slice names each load column's bitlines.
.subckt hokrel_column_load BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN WE SAE ST SC VDD VVDD VSS
* load cells
XL0  BL BLB WL0  VDD VSS hokrel_bitcell_load
XL1  BL BLB WL1  VDD VSS hokrel_bitcell_load
XL2  BL BLB WL2  VDD VSS hokrel_bitcell_load
XL3  BL BLB WL3  VDD VSS hokrel_bitcell_load
XL4  BL BLB WL4  VDD VSS hokrel_bitcell_load
XL5  BL BLB WL5  VDD VSS hokrel_bitcell_load
XL6  BL BLB WL6  VDD VSS hokrel_bitcell_load
XL7  BL BLB WL7  VDD VSS hokrel_bitcell_load
XL8  BL BLB WL8  VDD VSS hokrel_bitcell_load
XL9  BL BLB WL9  VDD VSS hokrel_bitcell_load
XL10 BL BLB WL10 VDD VSS hokrel_bitcell_load
XL11 BL BLB WL11 VDD VSS hokrel_bitcell_load
XL12 BL BLB WL12 VDD VSS hokrel_bitcell_load
XL13 BL BLB WL13 VDD VSS hokrel_bitcell_load
XL14 BL BLB WL14 VDD VSS hokrel_bitcell_load
* critical row
XC15 BL BLB WL15 VDD VSS hokrel_bitcell
* periphery
XPRE BL BLB PRE_N VVDD hokrel_precharge
XWD  BL BLB DN WE VVDD VSS hokrel_write_driver
XSA  BL BLB SAE ST SC VVDD VSS hokrel_sense_amp
.ends hokrel_column_load

* ==============================================================================
* hokrel_slice.spice - transient slice: critical row, critical column, periphery
* ==============================================================================
* Row 15 is the critical row and column 15 the critical column, farthest from
* the row drivers. Columns 0 to 14 carry a real cell on row 15 only.
.subckt hokrel_slice CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM SLEEP VDD VSS
* sleep and ready
XHDR SLEEP CLK IDLE GOREQ GRANT_N READ READY RDEN_N VDD VVDD VSS hokrel_header

* control
XCTL CLK CEN WEN TM A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 READY TRIP TAP_W RST_N
+ A0Q A0N A1Q A1N A2Q A2N A3Q A3N DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ WLEN PRE_N WE READ WRITE IDLE TMQ GOREQ GRANT_N VVDD VSS hokrel_control

* row decode
XPD A0Q A0N A1Q A1N A2Q A2N A3Q A3N WLEN WOFF PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 VVDD VSS hokrel_predecode
XRD0  PL0 PH0 WL0  VVDD VDD VSS hokrel_row_driver
XRD1  PL1 PH0 WL1  VVDD VDD VSS hokrel_row_driver
XRD2  PL2 PH0 WL2  VVDD VDD VSS hokrel_row_driver
XRD3  PL3 PH0 WL3  VVDD VDD VSS hokrel_row_driver
XRD4  PL0 PH1 WL4  VVDD VDD VSS hokrel_row_driver
XRD5  PL1 PH1 WL5  VVDD VDD VSS hokrel_row_driver
XRD6  PL2 PH1 WL6  VVDD VDD VSS hokrel_row_driver
XRD7  PL3 PH1 WL7  VVDD VDD VSS hokrel_row_driver
XRD8  PL0 PH2 WL8  VVDD VDD VSS hokrel_row_driver
XRD9  PL1 PH2 WL9  VVDD VDD VSS hokrel_row_driver
XRD10 PL2 PH2 WL10 VVDD VDD VSS hokrel_row_driver
XRD11 PL3 PH2 WL11 VVDD VDD VSS hokrel_row_driver
XRD12 PL0 PH3 WL12 VVDD VDD VSS hokrel_row_driver
XRD13 PL1 PH3 WL13 VVDD VDD VSS hokrel_row_driver
XRD14 PL2 PH3 WL14 VVDD VDD VSS hokrel_row_driver
XRD15 PL3 PH3 WL15 VVDD VDD VSS hokrel_row_driver

* self-timing
XREP WLEN WOFF PRE_N RBL VDD VVDD VSS hokrel_replica
XTIM RBL TMQ READ WRITE SAE WOFF RST_N TRIP TAP_W VVDD VSS hokrel_sense_timing

* columns
XCOL0  BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN0 WE SAE ST0 SC0 VDD VVDD VSS hokrel_column_load
XCOL1  BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN1 WE SAE ST1 SC1 VDD VVDD VSS hokrel_column_load
XCOL2  BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN2 WE SAE ST2 SC2 VDD VVDD VSS hokrel_column_load
XCOL3  BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN3 WE SAE ST3 SC3 VDD VVDD VSS hokrel_column_load
XCOL4  BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN4 WE SAE ST4 SC4 VDD VVDD VSS hokrel_column_load
XCOL5  BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN5 WE SAE ST5 SC5 VDD VVDD VSS hokrel_column_load
XCOL6  BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN6 WE SAE ST6 SC6 VDD VVDD VSS hokrel_column_load
XCOL7  BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN7 WE SAE ST7 SC7 VDD VVDD VSS hokrel_column_load
XCOL8  BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN8 WE SAE ST8 SC8 VDD VVDD VSS hokrel_column_load
XCOL9  BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN9 WE SAE ST9 SC9 VDD VVDD VSS hokrel_column_load
XCOL10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN10 WE SAE ST10 SC10 VDD VVDD VSS hokrel_column_load
XCOL11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN11 WE SAE ST11 SC11 VDD VVDD VSS hokrel_column_load
XCOL12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN12 WE SAE ST12 SC12 VDD VVDD VSS hokrel_column_load
XCOL13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN13 WE SAE ST13 SC13 VDD VVDD VSS hokrel_column_load
XCOL14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN14 WE SAE ST14 SC14 VDD VVDD VSS hokrel_column_load
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN15 WE SAE ST15 SC15 VDD VVDD VSS hokrel_column

* outputs
XDO0  ST0 SC0 RDEN_N Q0 VDD VSS hokrel_dout
XDO1  ST1 SC1 RDEN_N Q1 VDD VSS hokrel_dout
XDO2  ST2 SC2 RDEN_N Q2 VDD VSS hokrel_dout
XDO3  ST3 SC3 RDEN_N Q3 VDD VSS hokrel_dout
XDO4  ST4 SC4 RDEN_N Q4 VDD VSS hokrel_dout
XDO5  ST5 SC5 RDEN_N Q5 VDD VSS hokrel_dout
XDO6  ST6 SC6 RDEN_N Q6 VDD VSS hokrel_dout
XDO7  ST7 SC7 RDEN_N Q7 VDD VSS hokrel_dout
XDO8  ST8 SC8 RDEN_N Q8 VDD VSS hokrel_dout
XDO9  ST9 SC9 RDEN_N Q9 VDD VSS hokrel_dout
XDO10 ST10 SC10 RDEN_N Q10 VDD VSS hokrel_dout
XDO11 ST11 SC11 RDEN_N Q11 VDD VSS hokrel_dout
XDO12 ST12 SC12 RDEN_N Q12 VDD VSS hokrel_dout
XDO13 ST13 SC13 RDEN_N Q13 VDD VSS hokrel_dout
XDO14 ST14 SC14 RDEN_N Q14 VDD VSS hokrel_dout
XDO15 ST15 SC15 RDEN_N Q15 VDD VSS hokrel_dout
.ends hokrel_slice

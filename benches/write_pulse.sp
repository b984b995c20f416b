Hokrel write pulse
* wordline pulse of the macro's write of the critical cell
* Written by hokrel/benches.py; edit the generator, not this file.

* levels above the leaf cells
.include spice/hokrel_dout.spice
.include spice/hokrel_row_driver.spice
.include spice/hokrel_predecode.spice
.include spice/hokrel_replica.spice
.include spice/hokrel_sense_timing.spice
.include spice/hokrel_control.spice
.include spice/hokrel_header.spice

* supplies, the macro's through bond wire and package, the bench's own drivers on VB
VDDS   VDDP 0 {vdd}
RPKG   VDDP VDD 0.5
VBENCH VB  0 {vdd}

* macro
XDUT CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM SLEEP VDD 0 model_path

* Q loads, the D-input stage of a kit sky130_fd_sc_hd__dfxtp_1 and 10 fF of wire
XQLP0 QX0 Q0 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN0 QX0 Q0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ0 Q0 0 10f
XQLP1 QX1 Q1 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN1 QX1 Q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ1 Q1 0 10f
XQLP2 QX2 Q2 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN2 QX2 Q2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ2 Q2 0 10f
XQLP3 QX3 Q3 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN3 QX3 Q3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ3 Q3 0 10f
XQLP4 QX4 Q4 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN4 QX4 Q4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ4 Q4 0 10f
XQLP5 QX5 Q5 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN5 QX5 Q5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ5 Q5 0 10f
XQLP6 QX6 Q6 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN6 QX6 Q6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ6 Q6 0 10f
XQLP7 QX7 Q7 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN7 QX7 Q7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ7 Q7 0 10f
XQLP8 QX8 Q8 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN8 QX8 Q8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ8 Q8 0 10f
XQLP9 QX9 Q9 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN9 QX9 Q9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ9 Q9 0 10f
XQLP10 QX10 Q10 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN10 QX10 Q10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ10 Q10 0 10f
XQLP11 QX11 Q11 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN11 QX11 Q11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ11 Q11 0 10f
XQLP12 QX12 Q12 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN12 QX12 Q12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ12 Q12 0 10f
XQLP13 QX13 Q13 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN13 QX13 Q13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ13 Q13 0 10f
XQLP14 QX14 Q14 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN14 QX14 Q14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ14 Q14 0 10f
XQLP15 QX15 Q15 VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN15 QX15 Q15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ15 Q15 0 10f

* read path: the slice with its load columns cut
.subckt model_column WL PRE_N DN WE SAE ST SC VDD VVDD VSS
XC15 BL BLB WL VDD VSS hokrel_bitcell
XPRE BL BLB PRE_N VVDD hokrel_precharge
XWD  BL BLB DN WE VVDD VSS hokrel_write_driver
XSA  BL BLB SAE ST SC VVDD VSS hokrel_sense_amp
.ends model_column

.subckt model_path CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM SLEEP VDD VSS
XHDR SLEEP CLK IDLE GOREQ GRANT_N READ READY RDEN_N VDD VVDD VSS hokrel_header

XCTL CLK CEN WEN TM A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 READY TRIP TAP_W RST_N
+ A0Q A0N A1Q A1N A2Q A2N A3Q A3N DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ WLEN PRE_N WE READ WRITE IDLE TMQ GOREQ GRANT_N VVDD VSS hokrel_control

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

XREP WLEN WOFF PRE_N RBL VDD VVDD VSS hokrel_replica
XTIM RBL TMQ READ WRITE SAE WOFF RST_N TRIP TAP_W VVDD VSS hokrel_sense_timing

XCOL0 WL15 PRE_N DN0 WE SAE ST0 SC0 VDD VVDD VSS model_column
XCOL1 WL15 PRE_N DN1 WE SAE ST1 SC1 VDD VVDD VSS model_column
XCOL2 WL15 PRE_N DN2 WE SAE ST2 SC2 VDD VVDD VSS model_column
XCOL3 WL15 PRE_N DN3 WE SAE ST3 SC3 VDD VVDD VSS model_column
XCOL4 WL15 PRE_N DN4 WE SAE ST4 SC4 VDD VVDD VSS model_column
XCOL5 WL15 PRE_N DN5 WE SAE ST5 SC5 VDD VVDD VSS model_column
XCOL6 WL15 PRE_N DN6 WE SAE ST6 SC6 VDD VVDD VSS model_column
XCOL7 WL15 PRE_N DN7 WE SAE ST7 SC7 VDD VVDD VSS model_column
XCOL8 WL15 PRE_N DN8 WE SAE ST8 SC8 VDD VVDD VSS model_column
XCOL9 WL15 PRE_N DN9 WE SAE ST9 SC9 VDD VVDD VSS model_column
XCOL10 WL15 PRE_N DN10 WE SAE ST10 SC10 VDD VVDD VSS model_column
XCOL11 WL15 PRE_N DN11 WE SAE ST11 SC11 VDD VVDD VSS model_column
XCOL12 WL15 PRE_N DN12 WE SAE ST12 SC12 VDD VVDD VSS model_column
XCOL13 WL15 PRE_N DN13 WE SAE ST13 SC13 VDD VVDD VSS model_column
XCOL14 WL15 PRE_N DN14 WE SAE ST14 SC14 VDD VVDD VSS model_column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DN15 WE SAE ST15 SC15 VDD VVDD VSS hokrel_column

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
.ends model_path

* pin drivers
VS_CLK S_CLK 0 PWL(0 {vdd} 1.0000n {vdd} 1.1000n 0 3.5000n 0 3.6000n {vdd})
XB_CLK S_CLK CLK VB 0 hokrel_inv wn=3.36 wp=6.72
VS_CEN S_CEN 0 PWL(0 {vdd})
XB_CEN S_CEN CEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_WEN S_WEN 0 PWL(0 {vdd})
XB_WEN S_WEN WEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_TM S_TM 0 PWL(0 {vdd})
XB_TM S_TM TM VB 0 hokrel_inv wn=0.84 wp=1.68
VS_SLEEP S_SLEEP 0 PWL(0 {vdd})
XB_SLEEP S_SLEEP SLEEP VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A0 S_A0 0 PWL(0 0)
XB_A0 S_A0 A0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A1 S_A1 0 PWL(0 0)
XB_A1 S_A1 A1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A2 S_A2 0 PWL(0 0)
XB_A2 S_A2 A2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A3 S_A3 0 PWL(0 0)
XB_A3 S_A3 A3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D0 S_D0 0 PWL(0 {vdd})
XB_D0 S_D0 D0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D1 S_D1 0 PWL(0 {vdd})
XB_D1 S_D1 D1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D2 S_D2 0 PWL(0 {vdd})
XB_D2 S_D2 D2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D3 S_D3 0 PWL(0 {vdd})
XB_D3 S_D3 D3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D4 S_D4 0 PWL(0 {vdd})
XB_D4 S_D4 D4 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D5 S_D5 0 PWL(0 {vdd})
XB_D5 S_D5 D5 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D6 S_D6 0 PWL(0 {vdd})
XB_D6 S_D6 D6 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D7 S_D7 0 PWL(0 {vdd})
XB_D7 S_D7 D7 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D8 S_D8 0 PWL(0 {vdd})
XB_D8 S_D8 D8 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D9 S_D9 0 PWL(0 {vdd})
XB_D9 S_D9 D9 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D10 S_D10 0 PWL(0 {vdd})
XB_D10 S_D10 D10 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D11 S_D11 0 PWL(0 {vdd})
XB_D11 S_D11 D11 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D12 S_D12 0 PWL(0 {vdd})
XB_D12 S_D12 D12 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D13 S_D13 0 PWL(0 {vdd})
XB_D13 S_D13 D13 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D14 S_D14 0 PWL(0 {vdd})
XB_D14 S_D14 D14 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D15 S_D15 0 PWL(0 {vdd})
XB_D15 S_D15 D15 VB 0 hokrel_inv wn=0.84 wp=1.68

* idle and awake start
.ic v(xdut.vvdd)={vdd} v(xdut.xhdr.slq)=0 v(xdut.xhdr.slqb)={vdd} v(xdut.xhdr.rdq)={vdd} v(xdut.xhdr.rdqn)=0 v(xdut.xctl.wlen_i)=0
+ v(xdut.xctl.wlenb_i)={vdd} v(xdut.xdo0.qt)=0 v(xdut.xdo0.qb)={vdd} v(xdut.xdo1.qt)=0 v(xdut.xdo1.qb)={vdd} v(xdut.xdo2.qt)=0
+ v(xdut.xdo2.qb)={vdd} v(xdut.xdo3.qt)=0 v(xdut.xdo3.qb)={vdd} v(xdut.xdo4.qt)=0 v(xdut.xdo4.qb)={vdd} v(xdut.xdo5.qt)=0
+ v(xdut.xdo5.qb)={vdd} v(xdut.xdo6.qt)=0 v(xdut.xdo6.qb)={vdd} v(xdut.xdo7.qt)=0 v(xdut.xdo7.qb)={vdd} v(xdut.xdo8.qt)=0
+ v(xdut.xdo8.qb)={vdd} v(xdut.xdo9.qt)=0 v(xdut.xdo9.qb)={vdd} v(xdut.xdo10.qt)=0 v(xdut.xdo10.qb)={vdd} v(xdut.xdo11.qt)=0
+ v(xdut.xdo11.qb)={vdd} v(xdut.xdo12.qt)=0 v(xdut.xdo12.qb)={vdd} v(xdut.xdo13.qt)=0 v(xdut.xdo13.qb)={vdd} v(xdut.xdo14.qt)=0
+ v(xdut.xdo14.qb)={vdd} v(xdut.xdo15.qt)=0 v(xdut.xdo15.qb)={vdd} v(xdut.xcol15.xc0_q)=0 v(xdut.xcol15.xc0_qb)={vdd} v(xdut.xcol15.xc1_q)=0
+ v(xdut.xcol15.xc1_qb)={vdd} v(xdut.xcol15.xc2_q)=0 v(xdut.xcol15.xc2_qb)={vdd} v(xdut.xcol15.xc3_q)=0 v(xdut.xcol15.xc3_qb)={vdd} v(xdut.xcol15.xc4_q)=0
+ v(xdut.xcol15.xc4_qb)={vdd} v(xdut.xcol15.xc5_q)=0 v(xdut.xcol15.xc5_qb)={vdd} v(xdut.xcol15.xc6_q)=0 v(xdut.xcol15.xc6_qb)={vdd} v(xdut.xcol15.xc7_q)=0
+ v(xdut.xcol15.xc7_qb)={vdd} v(xdut.xcol15.xc8_q)=0 v(xdut.xcol15.xc8_qb)={vdd} v(xdut.xcol15.xc9_q)=0 v(xdut.xcol15.xc9_qb)={vdd} v(xdut.xcol15.xc10_q)=0
+ v(xdut.xcol15.xc10_qb)={vdd} v(xdut.xcol15.xc11_q)=0 v(xdut.xcol15.xc11_qb)={vdd} v(xdut.xcol15.xc12_q)=0 v(xdut.xcol15.xc12_qb)={vdd} v(xdut.xcol15.xc13_q)=0
+ v(xdut.xcol15.xc13_qb)={vdd} v(xdut.xcol15.xc14_q)=0 v(xdut.xcol15.xc14_qb)={vdd} v(xdut.xcol15.xc15_q)={vdd} v(xdut.xcol15.xc15_qb)=0 v(xdut.xcol0.xc15.q)={vdd}
+ v(xdut.xcol0.xc15.qb)=0 v(xdut.xcol1.xc15.q)={vdd} v(xdut.xcol1.xc15.qb)=0 v(xdut.xcol2.xc15.q)={vdd} v(xdut.xcol2.xc15.qb)=0 v(xdut.xcol3.xc15.q)={vdd}
+ v(xdut.xcol3.xc15.qb)=0 v(xdut.xcol4.xc15.q)={vdd} v(xdut.xcol4.xc15.qb)=0 v(xdut.xcol5.xc15.q)={vdd} v(xdut.xcol5.xc15.qb)=0 v(xdut.xcol6.xc15.q)={vdd}
+ v(xdut.xcol6.xc15.qb)=0 v(xdut.xcol7.xc15.q)={vdd} v(xdut.xcol7.xc15.qb)=0 v(xdut.xcol8.xc15.q)={vdd} v(xdut.xcol8.xc15.qb)=0 v(xdut.xcol9.xc15.q)={vdd}
+ v(xdut.xcol9.xc15.qb)=0 v(xdut.xcol10.xc15.q)={vdd} v(xdut.xcol10.xc15.qb)=0 v(xdut.xcol11.xc15.q)={vdd} v(xdut.xcol11.xc15.qb)=0 v(xdut.xcol12.xc15.q)={vdd}
+ v(xdut.xcol12.xc15.qb)=0 v(xdut.xcol13.xc15.q)={vdd} v(xdut.xcol13.xc15.qb)=0 v(xdut.xcol14.xc15.q)={vdd} v(xdut.xcol14.xc15.qb)=0

.save v(VDD) v(xdut.ready) v(xdut.wlen) v(xdut.wl15) v(xdut.xcol15.xc15_q) v(xdut.xcol15.xc15_qb)

.tran 20p 7n

.control
set num_threads=1
run
meas tran vsup find v(VDD) at=1n
let half = vsup/2
meas tran ready_start find v(xdut.ready) at=0.5n
meas tran wlen_start find v(xdut.wlen) at=0.5n
if ready_start < half or wlen_start > half
  echo error: the macro did not start idle and ready
  quit 1
end
meas tran wordline_rise when v(xdut.wl15)=$&half rise=1
meas tran wordline_fall when v(xdut.wl15)=$&half fall=1
meas tran cell_q find v(xdut.xcol15.xc15_q) at=6.9n
meas tran cell_qb find v(xdut.xcol15.xc15_qb) at=6.9n
let pulse_ns = (wordline_fall - wordline_rise) * 1e9
let written = 0
if cell_qb - cell_q > half
  let written = 1
end
print pulse_ns
print written
print cell_q
print cell_qb
quit
.endc
.end

Hokrel capture bench
* inputs launched by kit flip-flops on the macro's CLK net
* Written by hokrel/benches.py; edit the generator, not this file.

* levels above the leaf cells
.include spice/hokrel_dout.spice
.include spice/hokrel_row_driver.spice
.include spice/hokrel_predecode.spice
.include spice/hokrel_column.spice
.include spice/hokrel_column_load.spice
.include spice/hokrel_replica.spice
.include spice/hokrel_sense_timing.spice
.include spice/hokrel_control.spice
.include spice/hokrel_header.spice
.include spice/hokrel_slice.spice

* supplies, the macro's through bond wire and package, the bench's own drivers on VB
VDDS   VDDP 0 {vdd}
RPKG   VDDP VDD 0.5
VBENCH VB  0 {vdd}

* macro
XDUT CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM SLEEP VDD 0 hokrel_slice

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

* clock, every cycle but the last, which only sets levels
VS_CLK S_CLK 0 PWL(0 {vdd} 1.0000n {vdd} 1.1000n 0 3.0000n 0 3.1000n {vdd} 10.0000n {vdd} 10.1000n 0 14.0000n 0 14.1000n {vdd} 18.0000n {vdd} 18.1000n 0 22.0000n 0 22.1000n {vdd} 26.0000n {vdd} 26.1000n 0 30.0000n 0 30.1000n {vdd} 34.0000n {vdd} 34.1000n 0 38.0000n 0 38.1000n {vdd} 42.0000n {vdd} 42.1000n 0 46.0000n 0 46.1000n {vdd})
XB_CLK S_CLK CLK VB 0 hokrel_inv wn=3.36 wp=6.72

* sleep
VS_SLEEP S_SLEEP 0 PWL(0 0 2.0000n 0 2.1000n {vdd})
XB_SLEEP S_SLEEP SLEEP VB 0 hokrel_inv wn=0.84 wp=1.68

* flip-flops on CLK, Q straight to the pins
VS_CEN_F S_CEN_F 0 PWL(0 0 8.0000n 0 8.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_CEN_F S_CEN_F CEN_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_CEN CLK CEN_F 0 0 VB VB CEN sky130_fd_sc_hd__dfxtp_1
VS_WEN_F S_WEN_F 0 PWL(0 {vdd} 24.0000n {vdd} 24.1000n 0 40.0000n 0 40.1000n {vdd})
XB_WEN_F S_WEN_F WEN_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_WEN CLK WEN_F 0 0 VB VB WEN sky130_fd_sc_hd__dfxtp_1
VS_TM_F S_TM_F 0 PWL(0 0 8.0000n 0 8.1000n {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0 40.0000n 0 40.1000n {vdd})
XB_TM_F S_TM_F TM_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_TM CLK TM_F 0 0 VB VB TM sky130_fd_sc_hd__dfxtp_1
VS_A0_F S_A0_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_A0_F S_A0_F A0_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_A0 CLK A0_F 0 0 VB VB A0 sky130_fd_sc_hd__dfxtp_1
VS_A1_F S_A1_F 0 PWL(0 {vdd} 8.0000n {vdd} 8.1000n 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_A1_F S_A1_F A1_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_A1 CLK A1_F 0 0 VB VB A1 sky130_fd_sc_hd__dfxtp_1
VS_A2_F S_A2_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_A2_F S_A2_F A2_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_A2 CLK A2_F 0 0 VB VB A2 sky130_fd_sc_hd__dfxtp_1
VS_A3_F S_A3_F 0 PWL(0 {vdd} 8.0000n {vdd} 8.1000n 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_A3_F S_A3_F A3_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_A3 CLK A3_F 0 0 VB VB A3 sky130_fd_sc_hd__dfxtp_1
VS_D0_F S_D0_F 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0)
XB_D0_F S_D0_F D0_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D0 CLK D0_F 0 0 VB VB D0 sky130_fd_sc_hd__dfxtp_1
VS_D1_F S_D1_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_D1_F S_D1_F D1_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D1 CLK D1_F 0 0 VB VB D1 sky130_fd_sc_hd__dfxtp_1
VS_D2_F S_D2_F 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0)
XB_D2_F S_D2_F D2_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D2 CLK D2_F 0 0 VB VB D2 sky130_fd_sc_hd__dfxtp_1
VS_D3_F S_D3_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_D3_F S_D3_F D3_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D3 CLK D3_F 0 0 VB VB D3 sky130_fd_sc_hd__dfxtp_1
VS_D4_F S_D4_F 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0)
XB_D4_F S_D4_F D4_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D4 CLK D4_F 0 0 VB VB D4 sky130_fd_sc_hd__dfxtp_1
VS_D5_F S_D5_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_D5_F S_D5_F D5_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D5 CLK D5_F 0 0 VB VB D5 sky130_fd_sc_hd__dfxtp_1
VS_D6_F S_D6_F 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0)
XB_D6_F S_D6_F D6_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D6 CLK D6_F 0 0 VB VB D6 sky130_fd_sc_hd__dfxtp_1
VS_D7_F S_D7_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_D7_F S_D7_F D7_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D7 CLK D7_F 0 0 VB VB D7 sky130_fd_sc_hd__dfxtp_1
VS_D8_F S_D8_F 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0)
XB_D8_F S_D8_F D8_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D8 CLK D8_F 0 0 VB VB D8 sky130_fd_sc_hd__dfxtp_1
VS_D9_F S_D9_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_D9_F S_D9_F D9_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D9 CLK D9_F 0 0 VB VB D9 sky130_fd_sc_hd__dfxtp_1
VS_D10_F S_D10_F 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0)
XB_D10_F S_D10_F D10_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D10 CLK D10_F 0 0 VB VB D10 sky130_fd_sc_hd__dfxtp_1
VS_D11_F S_D11_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_D11_F S_D11_F D11_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D11 CLK D11_F 0 0 VB VB D11 sky130_fd_sc_hd__dfxtp_1
VS_D12_F S_D12_F 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0)
XB_D12_F S_D12_F D12_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D12 CLK D12_F 0 0 VB VB D12 sky130_fd_sc_hd__dfxtp_1
VS_D13_F S_D13_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_D13_F S_D13_F D13_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D13 CLK D13_F 0 0 VB VB D13 sky130_fd_sc_hd__dfxtp_1
VS_D14_F S_D14_F 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 24.0000n 0 24.1000n {vdd} 32.0000n {vdd} 32.1000n 0)
XB_D14_F S_D14_F D14_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D14 CLK D14_F 0 0 VB VB D14 sky130_fd_sc_hd__dfxtp_1
VS_D15_F S_D15_F 0 PWL(0 0 16.0000n 0 16.1000n {vdd} 24.0000n {vdd} 24.1000n 0 32.0000n 0 32.1000n {vdd} 40.0000n {vdd} 40.1000n 0)
XB_D15_F S_D15_F D15_F VB 0 hokrel_inv wn=0.84 wp=1.68
XFF_D15 CLK D15_F 0 0 VB VB D15 sky130_fd_sc_hd__dfxtp_1

* deep sleep start
.ic v(xdut.vvdd)=0 v(xdut.xhdr.slq)={vdd} v(xdut.xhdr.slqb)=0 v(xdut.xhdr.rdq)=0 v(xdut.xhdr.rdqn)={vdd} v(xdut.xdo0.qt)=0
+ v(xdut.xdo0.qb)={vdd} v(xdut.xdo1.qt)=0 v(xdut.xdo1.qb)={vdd} v(xdut.xdo2.qt)=0 v(xdut.xdo2.qb)={vdd} v(xdut.xdo3.qt)=0
+ v(xdut.xdo3.qb)={vdd} v(xdut.xdo4.qt)=0 v(xdut.xdo4.qb)={vdd} v(xdut.xdo5.qt)=0 v(xdut.xdo5.qb)={vdd} v(xdut.xdo6.qt)=0
+ v(xdut.xdo6.qb)={vdd} v(xdut.xdo7.qt)=0 v(xdut.xdo7.qb)={vdd} v(xdut.xdo8.qt)=0 v(xdut.xdo8.qb)={vdd} v(xdut.xdo9.qt)=0
+ v(xdut.xdo9.qb)={vdd} v(xdut.xdo10.qt)=0 v(xdut.xdo10.qb)={vdd} v(xdut.xdo11.qt)=0 v(xdut.xdo11.qb)={vdd} v(xdut.xdo12.qt)=0
+ v(xdut.xdo12.qb)={vdd} v(xdut.xdo13.qt)=0 v(xdut.xdo13.qb)={vdd} v(xdut.xdo14.qt)=0 v(xdut.xdo14.qb)={vdd} v(xdut.xdo15.qt)=0
+ v(xdut.xdo15.qb)={vdd} v(xdut.xcol15.xc0.q)={vdd} v(xdut.xcol15.xc0.qb)=0 v(xdut.xcol15.xc1.q)=0 v(xdut.xcol15.xc1.qb)={vdd} v(xdut.xcol15.xc2.q)=0
+ v(xdut.xcol15.xc2.qb)={vdd} v(xdut.xcol15.xc3.q)=0 v(xdut.xcol15.xc3.qb)={vdd} v(xdut.xcol15.xc4.q)=0 v(xdut.xcol15.xc4.qb)={vdd} v(xdut.xcol15.xc5.q)=0
+ v(xdut.xcol15.xc5.qb)={vdd} v(xdut.xcol15.xc6.q)=0 v(xdut.xcol15.xc6.qb)={vdd} v(xdut.xcol15.xc7.q)=0 v(xdut.xcol15.xc7.qb)={vdd} v(xdut.xcol15.xc8.q)=0
+ v(xdut.xcol15.xc8.qb)={vdd} v(xdut.xcol15.xc9.q)=0 v(xdut.xcol15.xc9.qb)={vdd} v(xdut.xcol15.xc10.q)=0 v(xdut.xcol15.xc10.qb)={vdd} v(xdut.xcol15.xc11.q)=0
+ v(xdut.xcol15.xc11.qb)={vdd} v(xdut.xcol15.xc12.q)=0 v(xdut.xcol15.xc12.qb)={vdd} v(xdut.xcol15.xc13.q)=0 v(xdut.xcol15.xc13.qb)={vdd} v(xdut.xcol15.xc14.q)=0
+ v(xdut.xcol15.xc14.qb)={vdd} v(xdut.xcol15.xc15.q)=0 v(xdut.xcol15.xc15.qb)={vdd} v(xdut.xcol0.xc15.q)={vdd} v(xdut.xcol0.xc15.qb)=0 v(xdut.xcol1.xc15.q)=0
+ v(xdut.xcol1.xc15.qb)={vdd} v(xdut.xcol2.xc15.q)={vdd} v(xdut.xcol2.xc15.qb)=0 v(xdut.xcol3.xc15.q)=0 v(xdut.xcol3.xc15.qb)={vdd} v(xdut.xcol4.xc15.q)={vdd}
+ v(xdut.xcol4.xc15.qb)=0 v(xdut.xcol5.xc15.q)=0 v(xdut.xcol5.xc15.qb)={vdd} v(xdut.xcol6.xc15.q)={vdd} v(xdut.xcol6.xc15.qb)=0 v(xdut.xcol7.xc15.q)=0
+ v(xdut.xcol7.xc15.qb)={vdd} v(xdut.xcol8.xc15.q)={vdd} v(xdut.xcol8.xc15.qb)=0 v(xdut.xcol9.xc15.q)=0 v(xdut.xcol9.xc15.qb)={vdd} v(xdut.xcol10.xc15.q)={vdd}
+ v(xdut.xcol10.xc15.qb)=0 v(xdut.xcol11.xc15.q)=0 v(xdut.xcol11.xc15.qb)={vdd} v(xdut.xcol12.xc15.q)={vdd} v(xdut.xcol12.xc15.qb)=0 v(xdut.xcol13.xc15.q)=0
+ v(xdut.xcol13.xc15.qb)={vdd} v(xdut.xcol14.xc15.q)={vdd} v(xdut.xcol14.xc15.qb)=0

.save v(VDD) v(CLK) v(xdut.xctl.len) v(xdut.xctl.ld) v(CEN) v(WEN) v(TM) v(A0)
.save v(A1) v(A2) v(A3) v(D0) v(D1) v(D2) v(D3) v(D4)
.save v(D5) v(D6) v(D7) v(D8) v(D9) v(D10) v(D11) v(D12)
.save v(D13) v(D14) v(D15) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4)
.save v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12)
.save v(Q13) v(Q14) v(Q15) v(xdut.xcol15.xc0.q) v(xdut.xcol15.xc1.q) v(xdut.xcol15.xc2.q) v(xdut.xcol15.xc3.q) v(xdut.xcol15.xc4.q)
.save v(xdut.xcol15.xc5.q) v(xdut.xcol15.xc6.q) v(xdut.xcol15.xc7.q) v(xdut.xcol15.xc8.q) v(xdut.xcol15.xc9.q) v(xdut.xcol15.xc10.q) v(xdut.xcol15.xc11.q) v(xdut.xcol15.xc12.q)
.save v(xdut.xcol15.xc13.q) v(xdut.xcol15.xc14.q) v(xdut.xcol15.xc15.q) v(xdut.xcol0.xc15.q) v(xdut.xcol1.xc15.q) v(xdut.xcol2.xc15.q) v(xdut.xcol3.xc15.q) v(xdut.xcol4.xc15.q)
.save v(xdut.xcol5.xc15.q) v(xdut.xcol6.xc15.q) v(xdut.xcol7.xc15.q) v(xdut.xcol8.xc15.q) v(xdut.xcol9.xc15.q) v(xdut.xcol10.xc15.q) v(xdut.xcol11.xc15.q) v(xdut.xcol12.xc15.q)
.save v(xdut.xcol13.xc15.q) v(xdut.xcol14.xc15.q)

.tran 20p 50n

.control
set num_threads=1
run
meas tran vsup find v(VDD) at=1n
let half = vsup/2
let high = 0.9 * vsup
let low = 0.1 * vsup
let bad = 0
let flipped = 0
meas tran q0_0 find v(Q0) at=41.8n
meas tran q0_1 find v(Q1) at=41.8n
meas tran q0_2 find v(Q2) at=41.8n
meas tran q0_3 find v(Q3) at=41.8n
meas tran q0_4 find v(Q4) at=41.8n
meas tran q0_5 find v(Q5) at=41.8n
meas tran q0_6 find v(Q6) at=41.8n
meas tran q0_7 find v(Q7) at=41.8n
meas tran q0_8 find v(Q8) at=41.8n
meas tran q0_9 find v(Q9) at=41.8n
meas tran q0_10 find v(Q10) at=41.8n
meas tran q0_11 find v(Q11) at=41.8n
meas tran q0_12 find v(Q12) at=41.8n
meas tran q0_13 find v(Q13) at=41.8n
meas tran q0_14 find v(Q14) at=41.8n
meas tran q0_15 find v(Q15) at=41.8n
if q0_0 > half
  let bad = bad + 1
end
if q0_1 < half
  let bad = bad + 1
end
if q0_2 > half
  let bad = bad + 1
end
if q0_3 < half
  let bad = bad + 1
end
if q0_4 > half
  let bad = bad + 1
end
if q0_5 < half
  let bad = bad + 1
end
if q0_6 > half
  let bad = bad + 1
end
if q0_7 < half
  let bad = bad + 1
end
if q0_8 > half
  let bad = bad + 1
end
if q0_9 < half
  let bad = bad + 1
end
if q0_10 > half
  let bad = bad + 1
end
if q0_11 < half
  let bad = bad + 1
end
if q0_12 > half
  let bad = bad + 1
end
if q0_13 < half
  let bad = bad + 1
end
if q0_14 > half
  let bad = bad + 1
end
if q0_15 < half
  let bad = bad + 1
end
meas tran q1_0 find v(Q0) at=49.8n
meas tran q1_1 find v(Q1) at=49.8n
meas tran q1_2 find v(Q2) at=49.8n
meas tran q1_3 find v(Q3) at=49.8n
meas tran q1_4 find v(Q4) at=49.8n
meas tran q1_5 find v(Q5) at=49.8n
meas tran q1_6 find v(Q6) at=49.8n
meas tran q1_7 find v(Q7) at=49.8n
meas tran q1_8 find v(Q8) at=49.8n
meas tran q1_9 find v(Q9) at=49.8n
meas tran q1_10 find v(Q10) at=49.8n
meas tran q1_11 find v(Q11) at=49.8n
meas tran q1_12 find v(Q12) at=49.8n
meas tran q1_13 find v(Q13) at=49.8n
meas tran q1_14 find v(Q14) at=49.8n
meas tran q1_15 find v(Q15) at=49.8n
if q1_0 > half
  let bad = bad + 1
end
if q1_1 > half
  let bad = bad + 1
end
if q1_2 > half
  let bad = bad + 1
end
if q1_3 > half
  let bad = bad + 1
end
if q1_4 > half
  let bad = bad + 1
end
if q1_5 > half
  let bad = bad + 1
end
if q1_6 > half
  let bad = bad + 1
end
if q1_7 > half
  let bad = bad + 1
end
if q1_8 > half
  let bad = bad + 1
end
if q1_9 > half
  let bad = bad + 1
end
if q1_10 > half
  let bad = bad + 1
end
if q1_11 > half
  let bad = bad + 1
end
if q1_12 > half
  let bad = bad + 1
end
if q1_13 > half
  let bad = bad + 1
end
if q1_14 > half
  let bad = bad + 1
end
if q1_15 > half
  let bad = bad + 1
end
meas tran cell_0_15 find v(xdut.xcol15.xc0.q) at=49.9n
if cell_0_15 > half
  let flipped = flipped + 1
end
meas tran cell_1_15 find v(xdut.xcol15.xc1.q) at=49.9n
if cell_1_15 > half
  let flipped = flipped + 1
end
meas tran cell_2_15 find v(xdut.xcol15.xc2.q) at=49.9n
if cell_2_15 > half
  let flipped = flipped + 1
end
meas tran cell_3_15 find v(xdut.xcol15.xc3.q) at=49.9n
if cell_3_15 > half
  let flipped = flipped + 1
end
meas tran cell_4_15 find v(xdut.xcol15.xc4.q) at=49.9n
if cell_4_15 > half
  let flipped = flipped + 1
end
meas tran cell_5_15 find v(xdut.xcol15.xc5.q) at=49.9n
if cell_5_15 > half
  let flipped = flipped + 1
end
meas tran cell_6_15 find v(xdut.xcol15.xc6.q) at=49.9n
if cell_6_15 > half
  let flipped = flipped + 1
end
meas tran cell_7_15 find v(xdut.xcol15.xc7.q) at=49.9n
if cell_7_15 > half
  let flipped = flipped + 1
end
meas tran cell_8_15 find v(xdut.xcol15.xc8.q) at=49.9n
if cell_8_15 > half
  let flipped = flipped + 1
end
meas tran cell_9_15 find v(xdut.xcol15.xc9.q) at=49.9n
if cell_9_15 > half
  let flipped = flipped + 1
end
meas tran cell_10_15 find v(xdut.xcol15.xc10.q) at=49.9n
if cell_10_15 > half
  let flipped = flipped + 1
end
meas tran cell_11_15 find v(xdut.xcol15.xc11.q) at=49.9n
if cell_11_15 > half
  let flipped = flipped + 1
end
meas tran cell_12_15 find v(xdut.xcol15.xc12.q) at=49.9n
if cell_12_15 > half
  let flipped = flipped + 1
end
meas tran cell_13_15 find v(xdut.xcol15.xc13.q) at=49.9n
if cell_13_15 > half
  let flipped = flipped + 1
end
meas tran cell_14_15 find v(xdut.xcol15.xc14.q) at=49.9n
if cell_14_15 > half
  let flipped = flipped + 1
end
meas tran cell_15_15 find v(xdut.xcol15.xc15.q) at=49.9n
if cell_15_15 < half
  let flipped = flipped + 1
end
meas tran cell_15_0 find v(xdut.xcol0.xc15.q) at=49.9n
if cell_15_0 > half
  let flipped = flipped + 1
end
meas tran cell_15_1 find v(xdut.xcol1.xc15.q) at=49.9n
if cell_15_1 < half
  let flipped = flipped + 1
end
meas tran cell_15_2 find v(xdut.xcol2.xc15.q) at=49.9n
if cell_15_2 > half
  let flipped = flipped + 1
end
meas tran cell_15_3 find v(xdut.xcol3.xc15.q) at=49.9n
if cell_15_3 < half
  let flipped = flipped + 1
end
meas tran cell_15_4 find v(xdut.xcol4.xc15.q) at=49.9n
if cell_15_4 > half
  let flipped = flipped + 1
end
meas tran cell_15_5 find v(xdut.xcol5.xc15.q) at=49.9n
if cell_15_5 < half
  let flipped = flipped + 1
end
meas tran cell_15_6 find v(xdut.xcol6.xc15.q) at=49.9n
if cell_15_6 > half
  let flipped = flipped + 1
end
meas tran cell_15_7 find v(xdut.xcol7.xc15.q) at=49.9n
if cell_15_7 < half
  let flipped = flipped + 1
end
meas tran cell_15_8 find v(xdut.xcol8.xc15.q) at=49.9n
if cell_15_8 > half
  let flipped = flipped + 1
end
meas tran cell_15_9 find v(xdut.xcol9.xc15.q) at=49.9n
if cell_15_9 < half
  let flipped = flipped + 1
end
meas tran cell_15_10 find v(xdut.xcol10.xc15.q) at=49.9n
if cell_15_10 > half
  let flipped = flipped + 1
end
meas tran cell_15_11 find v(xdut.xcol11.xc15.q) at=49.9n
if cell_15_11 < half
  let flipped = flipped + 1
end
meas tran cell_15_12 find v(xdut.xcol12.xc15.q) at=49.9n
if cell_15_12 > half
  let flipped = flipped + 1
end
meas tran cell_15_13 find v(xdut.xcol13.xc15.q) at=49.9n
if cell_15_13 < half
  let flipped = flipped + 1
end
meas tran cell_15_14 find v(xdut.xcol14.xc15.q) at=49.9n
if cell_15_14 > half
  let flipped = flipped + 1
end
meas tran t_clk0 when v(CLK)=$&half rise=1 td=9n
meas tran t_c2q_cen_0 when v(CEN)=$&half cross=1 td=10n
let c2q_cen_0 = t_c2q_cen_0 - t_clk0
meas tran t_c2q_tm_0 when v(TM)=$&half cross=1 td=10n
let c2q_tm_0 = t_c2q_tm_0 - t_clk0
meas tran t_c2q_a1_0 when v(A1)=$&half cross=1 td=10n
let c2q_a1_0 = t_c2q_a1_0 - t_clk0
meas tran t_c2q_a3_0 when v(A3)=$&half cross=1 td=10n
let c2q_a3_0 = t_c2q_a3_0 - t_clk0
meas tran t_clk1 when v(CLK)=$&half rise=1 td=17n
meas tran t_c2q_tm_1 when v(TM)=$&half cross=1 td=18n
let c2q_tm_1 = t_c2q_tm_1 - t_clk1
meas tran t_c2q_a0_1 when v(A0)=$&half cross=1 td=18n
let c2q_a0_1 = t_c2q_a0_1 - t_clk1
meas tran t_c2q_a1_1 when v(A1)=$&half cross=1 td=18n
let c2q_a1_1 = t_c2q_a1_1 - t_clk1
meas tran t_c2q_a2_1 when v(A2)=$&half cross=1 td=18n
let c2q_a2_1 = t_c2q_a2_1 - t_clk1
meas tran t_c2q_a3_1 when v(A3)=$&half cross=1 td=18n
let c2q_a3_1 = t_c2q_a3_1 - t_clk1
meas tran t_c2q_d0_1 when v(D0)=$&half cross=1 td=18n
let c2q_d0_1 = t_c2q_d0_1 - t_clk1
meas tran t_c2q_d1_1 when v(D1)=$&half cross=1 td=18n
let c2q_d1_1 = t_c2q_d1_1 - t_clk1
meas tran t_c2q_d2_1 when v(D2)=$&half cross=1 td=18n
let c2q_d2_1 = t_c2q_d2_1 - t_clk1
meas tran t_c2q_d3_1 when v(D3)=$&half cross=1 td=18n
let c2q_d3_1 = t_c2q_d3_1 - t_clk1
meas tran t_c2q_d4_1 when v(D4)=$&half cross=1 td=18n
let c2q_d4_1 = t_c2q_d4_1 - t_clk1
meas tran t_c2q_d5_1 when v(D5)=$&half cross=1 td=18n
let c2q_d5_1 = t_c2q_d5_1 - t_clk1
meas tran t_c2q_d6_1 when v(D6)=$&half cross=1 td=18n
let c2q_d6_1 = t_c2q_d6_1 - t_clk1
meas tran t_c2q_d7_1 when v(D7)=$&half cross=1 td=18n
let c2q_d7_1 = t_c2q_d7_1 - t_clk1
meas tran t_c2q_d8_1 when v(D8)=$&half cross=1 td=18n
let c2q_d8_1 = t_c2q_d8_1 - t_clk1
meas tran t_c2q_d9_1 when v(D9)=$&half cross=1 td=18n
let c2q_d9_1 = t_c2q_d9_1 - t_clk1
meas tran t_c2q_d10_1 when v(D10)=$&half cross=1 td=18n
let c2q_d10_1 = t_c2q_d10_1 - t_clk1
meas tran t_c2q_d11_1 when v(D11)=$&half cross=1 td=18n
let c2q_d11_1 = t_c2q_d11_1 - t_clk1
meas tran t_c2q_d12_1 when v(D12)=$&half cross=1 td=18n
let c2q_d12_1 = t_c2q_d12_1 - t_clk1
meas tran t_c2q_d13_1 when v(D13)=$&half cross=1 td=18n
let c2q_d13_1 = t_c2q_d13_1 - t_clk1
meas tran t_c2q_d14_1 when v(D14)=$&half cross=1 td=18n
let c2q_d14_1 = t_c2q_d14_1 - t_clk1
meas tran t_c2q_d15_1 when v(D15)=$&half cross=1 td=18n
let c2q_d15_1 = t_c2q_d15_1 - t_clk1
meas tran t_clk2 when v(CLK)=$&half rise=1 td=25n
meas tran t_c2q_wen_2 when v(WEN)=$&half cross=1 td=26n
let c2q_wen_2 = t_c2q_wen_2 - t_clk2
meas tran t_c2q_tm_2 when v(TM)=$&half cross=1 td=26n
let c2q_tm_2 = t_c2q_tm_2 - t_clk2
meas tran t_c2q_a0_2 when v(A0)=$&half cross=1 td=26n
let c2q_a0_2 = t_c2q_a0_2 - t_clk2
meas tran t_c2q_a1_2 when v(A1)=$&half cross=1 td=26n
let c2q_a1_2 = t_c2q_a1_2 - t_clk2
meas tran t_c2q_a2_2 when v(A2)=$&half cross=1 td=26n
let c2q_a2_2 = t_c2q_a2_2 - t_clk2
meas tran t_c2q_a3_2 when v(A3)=$&half cross=1 td=26n
let c2q_a3_2 = t_c2q_a3_2 - t_clk2
meas tran t_c2q_d0_2 when v(D0)=$&half cross=1 td=26n
let c2q_d0_2 = t_c2q_d0_2 - t_clk2
meas tran t_c2q_d1_2 when v(D1)=$&half cross=1 td=26n
let c2q_d1_2 = t_c2q_d1_2 - t_clk2
meas tran t_c2q_d2_2 when v(D2)=$&half cross=1 td=26n
let c2q_d2_2 = t_c2q_d2_2 - t_clk2
meas tran t_c2q_d3_2 when v(D3)=$&half cross=1 td=26n
let c2q_d3_2 = t_c2q_d3_2 - t_clk2
meas tran t_c2q_d4_2 when v(D4)=$&half cross=1 td=26n
let c2q_d4_2 = t_c2q_d4_2 - t_clk2
meas tran t_c2q_d5_2 when v(D5)=$&half cross=1 td=26n
let c2q_d5_2 = t_c2q_d5_2 - t_clk2
meas tran t_c2q_d6_2 when v(D6)=$&half cross=1 td=26n
let c2q_d6_2 = t_c2q_d6_2 - t_clk2
meas tran t_c2q_d7_2 when v(D7)=$&half cross=1 td=26n
let c2q_d7_2 = t_c2q_d7_2 - t_clk2
meas tran t_c2q_d8_2 when v(D8)=$&half cross=1 td=26n
let c2q_d8_2 = t_c2q_d8_2 - t_clk2
meas tran t_c2q_d9_2 when v(D9)=$&half cross=1 td=26n
let c2q_d9_2 = t_c2q_d9_2 - t_clk2
meas tran t_c2q_d10_2 when v(D10)=$&half cross=1 td=26n
let c2q_d10_2 = t_c2q_d10_2 - t_clk2
meas tran t_c2q_d11_2 when v(D11)=$&half cross=1 td=26n
let c2q_d11_2 = t_c2q_d11_2 - t_clk2
meas tran t_c2q_d12_2 when v(D12)=$&half cross=1 td=26n
let c2q_d12_2 = t_c2q_d12_2 - t_clk2
meas tran t_c2q_d13_2 when v(D13)=$&half cross=1 td=26n
let c2q_d13_2 = t_c2q_d13_2 - t_clk2
meas tran t_c2q_d14_2 when v(D14)=$&half cross=1 td=26n
let c2q_d14_2 = t_c2q_d14_2 - t_clk2
meas tran t_c2q_d15_2 when v(D15)=$&half cross=1 td=26n
let c2q_d15_2 = t_c2q_d15_2 - t_clk2
meas tran t_clk3 when v(CLK)=$&half rise=1 td=33n
meas tran t_c2q_tm_3 when v(TM)=$&half cross=1 td=34n
let c2q_tm_3 = t_c2q_tm_3 - t_clk3
meas tran t_c2q_a0_3 when v(A0)=$&half cross=1 td=34n
let c2q_a0_3 = t_c2q_a0_3 - t_clk3
meas tran t_c2q_a1_3 when v(A1)=$&half cross=1 td=34n
let c2q_a1_3 = t_c2q_a1_3 - t_clk3
meas tran t_c2q_a2_3 when v(A2)=$&half cross=1 td=34n
let c2q_a2_3 = t_c2q_a2_3 - t_clk3
meas tran t_c2q_a3_3 when v(A3)=$&half cross=1 td=34n
let c2q_a3_3 = t_c2q_a3_3 - t_clk3
meas tran t_c2q_d0_3 when v(D0)=$&half cross=1 td=34n
let c2q_d0_3 = t_c2q_d0_3 - t_clk3
meas tran t_c2q_d1_3 when v(D1)=$&half cross=1 td=34n
let c2q_d1_3 = t_c2q_d1_3 - t_clk3
meas tran t_c2q_d2_3 when v(D2)=$&half cross=1 td=34n
let c2q_d2_3 = t_c2q_d2_3 - t_clk3
meas tran t_c2q_d3_3 when v(D3)=$&half cross=1 td=34n
let c2q_d3_3 = t_c2q_d3_3 - t_clk3
meas tran t_c2q_d4_3 when v(D4)=$&half cross=1 td=34n
let c2q_d4_3 = t_c2q_d4_3 - t_clk3
meas tran t_c2q_d5_3 when v(D5)=$&half cross=1 td=34n
let c2q_d5_3 = t_c2q_d5_3 - t_clk3
meas tran t_c2q_d6_3 when v(D6)=$&half cross=1 td=34n
let c2q_d6_3 = t_c2q_d6_3 - t_clk3
meas tran t_c2q_d7_3 when v(D7)=$&half cross=1 td=34n
let c2q_d7_3 = t_c2q_d7_3 - t_clk3
meas tran t_c2q_d8_3 when v(D8)=$&half cross=1 td=34n
let c2q_d8_3 = t_c2q_d8_3 - t_clk3
meas tran t_c2q_d9_3 when v(D9)=$&half cross=1 td=34n
let c2q_d9_3 = t_c2q_d9_3 - t_clk3
meas tran t_c2q_d10_3 when v(D10)=$&half cross=1 td=34n
let c2q_d10_3 = t_c2q_d10_3 - t_clk3
meas tran t_c2q_d11_3 when v(D11)=$&half cross=1 td=34n
let c2q_d11_3 = t_c2q_d11_3 - t_clk3
meas tran t_c2q_d12_3 when v(D12)=$&half cross=1 td=34n
let c2q_d12_3 = t_c2q_d12_3 - t_clk3
meas tran t_c2q_d13_3 when v(D13)=$&half cross=1 td=34n
let c2q_d13_3 = t_c2q_d13_3 - t_clk3
meas tran t_c2q_d14_3 when v(D14)=$&half cross=1 td=34n
let c2q_d14_3 = t_c2q_d14_3 - t_clk3
meas tran t_c2q_d15_3 when v(D15)=$&half cross=1 td=34n
let c2q_d15_3 = t_c2q_d15_3 - t_clk3
meas tran t_clk4 when v(CLK)=$&half rise=1 td=41n
meas tran t_c2q_cen_4 when v(CEN)=$&half cross=1 td=42n
let c2q_cen_4 = t_c2q_cen_4 - t_clk4
meas tran t_c2q_wen_4 when v(WEN)=$&half cross=1 td=42n
let c2q_wen_4 = t_c2q_wen_4 - t_clk4
meas tran t_c2q_tm_4 when v(TM)=$&half cross=1 td=42n
let c2q_tm_4 = t_c2q_tm_4 - t_clk4
meas tran t_c2q_a0_4 when v(A0)=$&half cross=1 td=42n
let c2q_a0_4 = t_c2q_a0_4 - t_clk4
meas tran t_c2q_a1_4 when v(A1)=$&half cross=1 td=42n
let c2q_a1_4 = t_c2q_a1_4 - t_clk4
meas tran t_c2q_a2_4 when v(A2)=$&half cross=1 td=42n
let c2q_a2_4 = t_c2q_a2_4 - t_clk4
meas tran t_c2q_a3_4 when v(A3)=$&half cross=1 td=42n
let c2q_a3_4 = t_c2q_a3_4 - t_clk4
meas tran t_c2q_d1_4 when v(D1)=$&half cross=1 td=42n
let c2q_d1_4 = t_c2q_d1_4 - t_clk4
meas tran t_c2q_d3_4 when v(D3)=$&half cross=1 td=42n
let c2q_d3_4 = t_c2q_d3_4 - t_clk4
meas tran t_c2q_d5_4 when v(D5)=$&half cross=1 td=42n
let c2q_d5_4 = t_c2q_d5_4 - t_clk4
meas tran t_c2q_d7_4 when v(D7)=$&half cross=1 td=42n
let c2q_d7_4 = t_c2q_d7_4 - t_clk4
meas tran t_c2q_d9_4 when v(D9)=$&half cross=1 td=42n
let c2q_d9_4 = t_c2q_d9_4 - t_clk4
meas tran t_c2q_d11_4 when v(D11)=$&half cross=1 td=42n
let c2q_d11_4 = t_c2q_d11_4 - t_clk4
meas tran t_c2q_d13_4 when v(D13)=$&half cross=1 td=42n
let c2q_d13_4 = t_c2q_d13_4 - t_clk4
meas tran t_c2q_d15_4 when v(D15)=$&half cross=1 td=42n
let c2q_d15_4 = t_c2q_d15_4 - t_clk4
meas tran t_pin0 when v(CLK)=$&high rise=1 td=9n
meas tran t_len0 when v(xdut.xctl.len)=$&low fall=1 td=9n
let close_pin0 = t_pin0 - t_clk0
let close_len0 = t_len0 - t_clk0
meas tran t_ld0 when v(xdut.xctl.ld)=$&low fall=1 td=9n
let close_ld0 = t_ld0 - t_clk0
meas tran t_pin1 when v(CLK)=$&high rise=1 td=17n
meas tran t_len1 when v(xdut.xctl.len)=$&low fall=1 td=17n
let close_pin1 = t_pin1 - t_clk1
let close_len1 = t_len1 - t_clk1
meas tran t_ld1 when v(xdut.xctl.ld)=$&low fall=1 td=17n
let close_ld1 = t_ld1 - t_clk1
meas tran t_pin2 when v(CLK)=$&high rise=1 td=25n
meas tran t_len2 when v(xdut.xctl.len)=$&low fall=1 td=25n
let close_pin2 = t_pin2 - t_clk2
let close_len2 = t_len2 - t_clk2
meas tran t_ld2 when v(xdut.xctl.ld)=$&low fall=1 td=25n
let close_ld2 = t_ld2 - t_clk2
meas tran t_pin3 when v(CLK)=$&high rise=1 td=33n
meas tran t_len3 when v(xdut.xctl.len)=$&low fall=1 td=33n
let close_pin3 = t_pin3 - t_clk3
let close_len3 = t_len3 - t_clk3
meas tran t_pin4 when v(CLK)=$&high rise=1 td=41n
meas tran t_len4 when v(xdut.xctl.len)=$&low fall=1 td=41n
let close_pin4 = t_pin4 - t_clk4
let close_len4 = t_len4 - t_clk4
let close_pin = close_pin0
if close_pin1 > close_pin
  let close_pin = close_pin1
end
if close_pin2 > close_pin
  let close_pin = close_pin2
end
if close_pin3 > close_pin
  let close_pin = close_pin3
end
if close_pin4 > close_pin
  let close_pin = close_pin4
end
let close_pin_ns = close_pin * 1e9
print close_pin_ns
let close_len = close_len0
if close_len1 > close_len
  let close_len = close_len1
end
if close_len2 > close_len
  let close_len = close_len2
end
if close_len3 > close_len
  let close_len = close_len3
end
if close_len4 > close_len
  let close_len = close_len4
end
let close_len_ns = close_len * 1e9
print close_len_ns
let close_ld = close_ld0
if close_ld1 > close_ld
  let close_ld = close_ld1
end
if close_ld2 > close_ld
  let close_ld = close_ld2
end
let close_ld_ns = close_ld * 1e9
print close_ld_ns
let hold = close_pin
if close_len > hold
  let hold = close_len
end
if close_ld > hold
  let hold = close_ld
end
let c2q = c2q_cen_0
if c2q_tm_0 < c2q
  let c2q = c2q_tm_0
end
if c2q_a1_0 < c2q
  let c2q = c2q_a1_0
end
if c2q_a3_0 < c2q
  let c2q = c2q_a3_0
end
if c2q_tm_1 < c2q
  let c2q = c2q_tm_1
end
if c2q_a0_1 < c2q
  let c2q = c2q_a0_1
end
if c2q_a1_1 < c2q
  let c2q = c2q_a1_1
end
if c2q_a2_1 < c2q
  let c2q = c2q_a2_1
end
if c2q_a3_1 < c2q
  let c2q = c2q_a3_1
end
if c2q_d0_1 < c2q
  let c2q = c2q_d0_1
end
if c2q_d1_1 < c2q
  let c2q = c2q_d1_1
end
if c2q_d2_1 < c2q
  let c2q = c2q_d2_1
end
if c2q_d3_1 < c2q
  let c2q = c2q_d3_1
end
if c2q_d4_1 < c2q
  let c2q = c2q_d4_1
end
if c2q_d5_1 < c2q
  let c2q = c2q_d5_1
end
if c2q_d6_1 < c2q
  let c2q = c2q_d6_1
end
if c2q_d7_1 < c2q
  let c2q = c2q_d7_1
end
if c2q_d8_1 < c2q
  let c2q = c2q_d8_1
end
if c2q_d9_1 < c2q
  let c2q = c2q_d9_1
end
if c2q_d10_1 < c2q
  let c2q = c2q_d10_1
end
if c2q_d11_1 < c2q
  let c2q = c2q_d11_1
end
if c2q_d12_1 < c2q
  let c2q = c2q_d12_1
end
if c2q_d13_1 < c2q
  let c2q = c2q_d13_1
end
if c2q_d14_1 < c2q
  let c2q = c2q_d14_1
end
if c2q_d15_1 < c2q
  let c2q = c2q_d15_1
end
if c2q_wen_2 < c2q
  let c2q = c2q_wen_2
end
if c2q_tm_2 < c2q
  let c2q = c2q_tm_2
end
if c2q_a0_2 < c2q
  let c2q = c2q_a0_2
end
if c2q_a1_2 < c2q
  let c2q = c2q_a1_2
end
if c2q_a2_2 < c2q
  let c2q = c2q_a2_2
end
if c2q_a3_2 < c2q
  let c2q = c2q_a3_2
end
if c2q_d0_2 < c2q
  let c2q = c2q_d0_2
end
if c2q_d1_2 < c2q
  let c2q = c2q_d1_2
end
if c2q_d2_2 < c2q
  let c2q = c2q_d2_2
end
if c2q_d3_2 < c2q
  let c2q = c2q_d3_2
end
if c2q_d4_2 < c2q
  let c2q = c2q_d4_2
end
if c2q_d5_2 < c2q
  let c2q = c2q_d5_2
end
if c2q_d6_2 < c2q
  let c2q = c2q_d6_2
end
if c2q_d7_2 < c2q
  let c2q = c2q_d7_2
end
if c2q_d8_2 < c2q
  let c2q = c2q_d8_2
end
if c2q_d9_2 < c2q
  let c2q = c2q_d9_2
end
if c2q_d10_2 < c2q
  let c2q = c2q_d10_2
end
if c2q_d11_2 < c2q
  let c2q = c2q_d11_2
end
if c2q_d12_2 < c2q
  let c2q = c2q_d12_2
end
if c2q_d13_2 < c2q
  let c2q = c2q_d13_2
end
if c2q_d14_2 < c2q
  let c2q = c2q_d14_2
end
if c2q_d15_2 < c2q
  let c2q = c2q_d15_2
end
if c2q_tm_3 < c2q
  let c2q = c2q_tm_3
end
if c2q_a0_3 < c2q
  let c2q = c2q_a0_3
end
if c2q_a1_3 < c2q
  let c2q = c2q_a1_3
end
if c2q_a2_3 < c2q
  let c2q = c2q_a2_3
end
if c2q_a3_3 < c2q
  let c2q = c2q_a3_3
end
if c2q_d0_3 < c2q
  let c2q = c2q_d0_3
end
if c2q_d1_3 < c2q
  let c2q = c2q_d1_3
end
if c2q_d2_3 < c2q
  let c2q = c2q_d2_3
end
if c2q_d3_3 < c2q
  let c2q = c2q_d3_3
end
if c2q_d4_3 < c2q
  let c2q = c2q_d4_3
end
if c2q_d5_3 < c2q
  let c2q = c2q_d5_3
end
if c2q_d6_3 < c2q
  let c2q = c2q_d6_3
end
if c2q_d7_3 < c2q
  let c2q = c2q_d7_3
end
if c2q_d8_3 < c2q
  let c2q = c2q_d8_3
end
if c2q_d9_3 < c2q
  let c2q = c2q_d9_3
end
if c2q_d10_3 < c2q
  let c2q = c2q_d10_3
end
if c2q_d11_3 < c2q
  let c2q = c2q_d11_3
end
if c2q_d12_3 < c2q
  let c2q = c2q_d12_3
end
if c2q_d13_3 < c2q
  let c2q = c2q_d13_3
end
if c2q_d14_3 < c2q
  let c2q = c2q_d14_3
end
if c2q_d15_3 < c2q
  let c2q = c2q_d15_3
end
if c2q_cen_4 < c2q
  let c2q = c2q_cen_4
end
if c2q_wen_4 < c2q
  let c2q = c2q_wen_4
end
if c2q_tm_4 < c2q
  let c2q = c2q_tm_4
end
if c2q_a0_4 < c2q
  let c2q = c2q_a0_4
end
if c2q_a1_4 < c2q
  let c2q = c2q_a1_4
end
if c2q_a2_4 < c2q
  let c2q = c2q_a2_4
end
if c2q_a3_4 < c2q
  let c2q = c2q_a3_4
end
if c2q_d1_4 < c2q
  let c2q = c2q_d1_4
end
if c2q_d3_4 < c2q
  let c2q = c2q_d3_4
end
if c2q_d5_4 < c2q
  let c2q = c2q_d5_4
end
if c2q_d7_4 < c2q
  let c2q = c2q_d7_4
end
if c2q_d9_4 < c2q
  let c2q = c2q_d9_4
end
if c2q_d11_4 < c2q
  let c2q = c2q_d11_4
end
if c2q_d13_4 < c2q
  let c2q = c2q_d13_4
end
if c2q_d15_4 < c2q
  let c2q = c2q_d15_4
end
let errors = bad + flipped
let c2q_ns = c2q * 1e9
let hold_ns = hold * 1e9
let hold_margin_ns = c2q_ns - hold_ns
print errors
print c2q_ns
print hold_ns
print hold_margin_ns
if errors > 0
  echo wrong Q bits $&bad, wrong cells $&flipped
end
quit
.endc
.end

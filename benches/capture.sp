Hokrel capture bench
* inputs launched by kit flip-flops on the macro's CLK net
* Written by hokrel/benches.py; edit the generator, not this file.

* levels above the leaf cells
.include spice/hokrel_dout.spice
.include spice/hokrel_row_driver.spice
.include spice/hokrel_predecode.spice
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
VS_CLK S_CLK 0 PWL(0 {vdd} 1.0000n {vdd} 1.1000n 0 3.5000n 0 3.6000n {vdd} 10.0000n {vdd} 10.1000n 0 16.5000n 0 16.6000n {vdd} 18.0000n {vdd} 18.1000n 0 24.5000n 0 24.6000n {vdd} 26.0000n {vdd} 26.1000n 0 32.5000n 0 32.6000n {vdd} 34.0000n {vdd} 34.1000n 0 40.5000n 0 40.6000n {vdd} 42.0000n {vdd} 42.1000n 0 48.5000n 0 48.6000n {vdd})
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
+ v(xdut.xdo15.qb)={vdd} v(xdut.xcol15.xc0_q)={vdd} v(xdut.xcol15.xc0_qb)=0 v(xdut.xcol15.xc1_q)=0 v(xdut.xcol15.xc1_qb)={vdd} v(xdut.xcol15.xc2_q)=0
+ v(xdut.xcol15.xc2_qb)={vdd} v(xdut.xcol15.xc3_q)=0 v(xdut.xcol15.xc3_qb)={vdd} v(xdut.xcol15.xc4_q)=0 v(xdut.xcol15.xc4_qb)={vdd} v(xdut.xcol15.xc5_q)=0
+ v(xdut.xcol15.xc5_qb)={vdd} v(xdut.xcol15.xc6_q)=0 v(xdut.xcol15.xc6_qb)={vdd} v(xdut.xcol15.xc7_q)=0 v(xdut.xcol15.xc7_qb)={vdd} v(xdut.xcol15.xc8_q)=0
+ v(xdut.xcol15.xc8_qb)={vdd} v(xdut.xcol15.xc9_q)=0 v(xdut.xcol15.xc9_qb)={vdd} v(xdut.xcol15.xc10_q)=0 v(xdut.xcol15.xc10_qb)={vdd} v(xdut.xcol15.xc11_q)=0
+ v(xdut.xcol15.xc11_qb)={vdd} v(xdut.xcol15.xc12_q)=0 v(xdut.xcol15.xc12_qb)={vdd} v(xdut.xcol15.xc13_q)=0 v(xdut.xcol15.xc13_qb)={vdd} v(xdut.xcol15.xc14_q)=0
+ v(xdut.xcol15.xc14_qb)={vdd} v(xdut.xcol15.xc15_q)=0 v(xdut.xcol15.xc15_qb)={vdd} v(xdut.xcol0.xc15_q)={vdd} v(xdut.xcol0.xc15_qb)=0 v(xdut.xcol1.xc15_q)=0
+ v(xdut.xcol1.xc15_qb)={vdd} v(xdut.xcol2.xc15_q)={vdd} v(xdut.xcol2.xc15_qb)=0 v(xdut.xcol3.xc15_q)=0 v(xdut.xcol3.xc15_qb)={vdd} v(xdut.xcol4.xc15_q)={vdd}
+ v(xdut.xcol4.xc15_qb)=0 v(xdut.xcol5.xc15_q)=0 v(xdut.xcol5.xc15_qb)={vdd} v(xdut.xcol6.xc15_q)={vdd} v(xdut.xcol6.xc15_qb)=0 v(xdut.xcol7.xc15_q)=0
+ v(xdut.xcol7.xc15_qb)={vdd} v(xdut.xcol8.xc15_q)={vdd} v(xdut.xcol8.xc15_qb)=0 v(xdut.xcol9.xc15_q)=0 v(xdut.xcol9.xc15_qb)={vdd} v(xdut.xcol10.xc15_q)={vdd}
+ v(xdut.xcol10.xc15_qb)=0 v(xdut.xcol11.xc15_q)=0 v(xdut.xcol11.xc15_qb)={vdd} v(xdut.xcol12.xc15_q)={vdd} v(xdut.xcol12.xc15_qb)=0 v(xdut.xcol13.xc15_q)=0
+ v(xdut.xcol13.xc15_qb)={vdd} v(xdut.xcol14.xc15_q)={vdd} v(xdut.xcol14.xc15_qb)=0

.save v(VDD) v(CLK) v(xdut.xctl.len) v(xdut.xctl.ld) v(CEN) v(WEN) v(TM) v(A0)
.save v(A1) v(A2) v(A3) v(D0) v(D1) v(D2) v(D3) v(D4)
.save v(D5) v(D6) v(D7) v(D8) v(D9) v(D10) v(D11) v(D12)
.save v(D13) v(D14) v(D15) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4)
.save v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12)
.save v(Q13) v(Q14) v(Q15) v(xdut.xcol15.xc0_q) v(xdut.xcol15.xc1_q) v(xdut.xcol15.xc2_q) v(xdut.xcol15.xc3_q) v(xdut.xcol15.xc4_q)
.save v(xdut.xcol15.xc5_q) v(xdut.xcol15.xc6_q) v(xdut.xcol15.xc7_q) v(xdut.xcol15.xc8_q) v(xdut.xcol15.xc9_q) v(xdut.xcol15.xc10_q) v(xdut.xcol15.xc11_q) v(xdut.xcol15.xc12_q)
.save v(xdut.xcol15.xc13_q) v(xdut.xcol15.xc14_q) v(xdut.xcol15.xc15_q) v(xdut.xcol0.xc15_q) v(xdut.xcol1.xc15_q) v(xdut.xcol2.xc15_q) v(xdut.xcol3.xc15_q) v(xdut.xcol4.xc15_q)
.save v(xdut.xcol5.xc15_q) v(xdut.xcol6.xc15_q) v(xdut.xcol7.xc15_q) v(xdut.xcol8.xc15_q) v(xdut.xcol9.xc15_q) v(xdut.xcol10.xc15_q) v(xdut.xcol11.xc15_q) v(xdut.xcol12.xc15_q)
.save v(xdut.xcol13.xc15_q) v(xdut.xcol14.xc15_q)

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
foreach bit 1 3 5 7 9 11 13 15
  meas tran q0_$bit find v(Q$bit) at=41.8n
  if q0_$bit < half
    let bad = bad + 1
  end
end
foreach bit 0 2 4 6 8 10 12 14
  meas tran q0_$bit find v(Q$bit) at=41.8n
  if q0_$bit > half
    let bad = bad + 1
  end
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q1_$bit find v(Q$bit) at=49.8n
  if q1_$bit > half
    let bad = bad + 1
  end
end
foreach row 15
  meas tran cell_column_$row find v(xdut.xcol15.xc{$row}_q) at=49.9n
  if cell_column_$row < half
    let flipped = flipped + 1
  end
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran cell_column_$row find v(xdut.xcol15.xc{$row}_q) at=49.9n
  if cell_column_$row > half
    let flipped = flipped + 1
  end
end
foreach column 1 3 5 7 9 11 13
  meas tran cell_row_$column find v(xdut.xcol{$column}.xc15_q) at=49.9n
  if cell_row_$column < half
    let flipped = flipped + 1
  end
end
foreach column 0 2 4 6 8 10 12 14
  meas tran cell_row_$column find v(xdut.xcol{$column}.xc15_q) at=49.9n
  if cell_row_$column > half
    let flipped = flipped + 1
  end
end
compose starts values 10e-9 18e-9 26e-9 34e-9 42e-9
let c2q = 1
meas tran t_clk0 when v(CLK)=$&half rise=1 td=9n
foreach pin cen tm a1 a3
  meas tran t_c2q0_$pin when v($pin)=$&half cross=1 td=10n
  let launch = t_c2q0_$pin - t_clk0
  if launch < c2q
    let c2q = launch
  end
end
meas tran t_clk1 when v(CLK)=$&half rise=1 td=17n
foreach pin tm a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  meas tran t_c2q1_$pin when v($pin)=$&half cross=1 td=18n
  let launch = t_c2q1_$pin - t_clk1
  if launch < c2q
    let c2q = launch
  end
end
meas tran t_clk2 when v(CLK)=$&half rise=1 td=25n
foreach pin wen tm a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  meas tran t_c2q2_$pin when v($pin)=$&half cross=1 td=26n
  let launch = t_c2q2_$pin - t_clk2
  if launch < c2q
    let c2q = launch
  end
end
meas tran t_clk3 when v(CLK)=$&half rise=1 td=33n
foreach pin tm a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  meas tran t_c2q3_$pin when v($pin)=$&half cross=1 td=34n
  let launch = t_c2q3_$pin - t_clk3
  if launch < c2q
    let c2q = launch
  end
end
meas tran t_clk4 when v(CLK)=$&half rise=1 td=41n
foreach pin cen wen tm a0 a1 a2 a3 d1 d3 d5 d7 d9 d11 d13 d15
  meas tran t_c2q4_$pin when v($pin)=$&half cross=1 td=42n
  let launch = t_c2q4_$pin - t_clk4
  if launch < c2q
    let c2q = launch
  end
end
let clock_low = 1
foreach index 1 2 3 4
  let from = starts[$index - 1]
  meas tran t_fall$index when v(CLK)=$&half fall=1 td=$&from
  let phase = t_clk$index - t_fall$index
  if phase < clock_low
    let clock_low = phase
  end
end
let clock_low_ns = clock_low * 1e9
print clock_low_ns
let close_pin = -1
foreach index 0 1 2 3 4
  let from = starts[$index] - 1e-9
  meas tran t_pin$index when v(CLK)=$&high rise=1 td=$&from
  let close = t_pin$index - t_clk$index
  if close > close_pin
    let close_pin = close
  end
end
let close_pin_ns = close_pin * 1e9
print close_pin_ns
let close_len = -1
foreach index 0 1 2 3 4
  let from = starts[$index] - 1e-9
  meas tran t_len$index when v(xdut.xctl.len)=$&low fall=1 td=$&from
  let close = t_len$index - t_clk$index
  if close > close_len
    let close_len = close
  end
end
let close_len_ns = close_len * 1e9
print close_len_ns
let close_ld = -1
foreach index 0 1 2
  let from = starts[$index] - 1e-9
  meas tran t_ld$index when v(xdut.xctl.ld)=$&low fall=1 td=$&from
  let close = t_ld$index - t_clk$index
  if close > close_ld
    let close_ld = close
  end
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

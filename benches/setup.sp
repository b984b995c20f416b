Hokrel setup bench
* every input changes its stated setup time before the edge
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

* clock
VS_CLK S_CLK 0 PWL(0 {vdd} 10.0000n {vdd} 10.1000n 0 16.5000n 0 16.6000n {vdd} 18.0000n {vdd} 18.1000n 0 24.5000n 0 24.6000n {vdd} 26.0000n {vdd} 26.1000n 0 32.5000n 0 32.6000n {vdd} 34.0000n {vdd} 34.1000n 0 40.5000n 0 40.6000n {vdd} 42.0000n {vdd} 42.1000n 0 48.5000n 0 48.6000n {vdd} 50.0000n {vdd} 50.1000n 0 56.5000n 0 56.6000n {vdd} 58.0000n {vdd} 58.1000n 0 64.5000n 0 64.6000n {vdd} 66.0000n {vdd} 66.1000n 0 72.5000n 0 72.6000n {vdd})
XB_CLK S_CLK CLK VB 0 hokrel_inv wn=3.36 wp=6.72

* sleep
VS_SLEEP S_SLEEP 0 PWL(0 0 2.0000n 0 2.1000n {vdd})
XB_SLEEP S_SLEEP SLEEP VB 0 hokrel_inv wn=0.84 wp=1.68

* inputs
VS_CEN S_CEN 0 PWL(0 0 33.3300n 0 33.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_CEN S_CEN CEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_WEN S_WEN 0 PWL(0 {vdd} 16.8300n {vdd} 16.9300n 0 32.8300n 0 32.9300n {vdd} 48.8300n {vdd} 48.9300n 0 64.8300n 0 64.9300n {vdd})
XB_WEN S_WEN WEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_TM S_TM 0 PWL(0 0 33.3300n 0 33.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_TM S_TM TM VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A0 S_A0 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 33.3300n {vdd} 33.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_A0 S_A0 A0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A1 S_A1 0 PWL(0 {vdd} 33.3300n {vdd} 33.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd})
XB_A1 S_A1 A1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A2 S_A2 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 33.3300n {vdd} 33.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_A2 S_A2 A2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A3 S_A3 0 PWL(0 {vdd} 33.3300n {vdd} 33.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd})
XB_A3 S_A3 A3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D0 S_D0 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_D0 S_D0 D0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D1 S_D1 0 PWL(0 {vdd} 25.3300n {vdd} 25.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_D1 S_D1 D1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D2 S_D2 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_D2 S_D2 D2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D3 S_D3 0 PWL(0 {vdd} 25.3300n {vdd} 25.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_D3 S_D3 D3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D4 S_D4 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_D4 S_D4 D4 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D5 S_D5 0 PWL(0 {vdd} 25.3300n {vdd} 25.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_D5 S_D5 D5 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D6 S_D6 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_D6 S_D6 D6 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D7 S_D7 0 PWL(0 {vdd} 25.3300n {vdd} 25.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_D7 S_D7 D7 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D8 S_D8 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_D8 S_D8 D8 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D9 S_D9 0 PWL(0 {vdd} 25.3300n {vdd} 25.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_D9 S_D9 D9 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D10 S_D10 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_D10 S_D10 D10 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D11 S_D11 0 PWL(0 {vdd} 25.3300n {vdd} 25.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_D11 S_D11 D11 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D12 S_D12 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_D12 S_D12 D12 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D13 S_D13 0 PWL(0 {vdd} 25.3300n {vdd} 25.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_D13 S_D13 D13 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D14 S_D14 0 PWL(0 0 25.3300n 0 25.4300n {vdd} 41.3300n {vdd} 41.4300n 0 49.3300n 0 49.4300n {vdd} 57.3300n {vdd} 57.4300n 0 65.3300n 0 65.4300n {vdd})
XB_D14 S_D14 D14 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D15 S_D15 0 PWL(0 {vdd} 25.3300n {vdd} 25.4300n 0 41.3300n 0 41.4300n {vdd} 49.3300n {vdd} 49.4300n 0 57.3300n 0 57.4300n {vdd} 65.3300n {vdd} 65.4300n 0)
XB_D15 S_D15 D15 VB 0 hokrel_inv wn=0.84 wp=1.68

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

.save v(A0) v(A1) v(A2) v(A3) v(CEN) v(CLK) v(D0) v(D1)
.save v(D10) v(D11) v(D12) v(D13) v(D14) v(D15) v(D2) v(D3)
.save v(D4) v(D5) v(D6) v(D7) v(D8) v(D9) v(TM) v(VDD)
.save v(WEN) v(xdut.a2n) v(xdut.a2q) v(xdut.a3n) v(xdut.a3q) v(xdut.dn0) v(xdut.dn1) v(xdut.dn10)
.save v(xdut.dn11) v(xdut.dn12) v(xdut.dn13) v(xdut.dn14) v(xdut.dn15) v(xdut.dn2) v(xdut.dn3) v(xdut.dn4)
.save v(xdut.dn5) v(xdut.dn6) v(xdut.dn7) v(xdut.dn8) v(xdut.dn9) v(xdut.pl0) v(xdut.pl3) v(xdut.read)
.save v(xdut.trip) v(xdut.we) v(xdut.wlen) v(xdut.xctl.clki) v(xdut.xctl.goen) v(xdut.xctl.xla0.s) v(xdut.xctl.xla1.s) v(xdut.xctl.xla2.s)
.save v(xdut.xctl.xla3.s) v(xdut.xctl.xlce.s) v(xdut.xctl.xld0.s) v(xdut.xctl.xld1.s) v(xdut.xctl.xld10.s) v(xdut.xctl.xld11.s) v(xdut.xctl.xld12.s) v(xdut.xctl.xld13.s)
.save v(xdut.xctl.xld14.s) v(xdut.xctl.xld15.s) v(xdut.xctl.xld2.s) v(xdut.xctl.xld3.s) v(xdut.xctl.xld4.s) v(xdut.xctl.xld5.s) v(xdut.xctl.xld6.s) v(xdut.xctl.xld7.s)
.save v(xdut.xctl.xld8.s) v(xdut.xctl.xld9.s) v(xdut.xctl.xltm.s) v(xdut.xctl.xlwe.s) v(xdut.xtim.prd) v(xdut.xtim.scr) v(Q0) v(Q1)
.save v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9)
.save v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xdut.xcol15.xc0_q) v(xdut.xcol15.xc1_q)
.save v(xdut.xcol15.xc2_q) v(xdut.xcol15.xc3_q) v(xdut.xcol15.xc4_q) v(xdut.xcol15.xc5_q) v(xdut.xcol15.xc6_q) v(xdut.xcol15.xc7_q) v(xdut.xcol15.xc8_q) v(xdut.xcol15.xc9_q)
.save v(xdut.xcol15.xc10_q) v(xdut.xcol15.xc11_q) v(xdut.xcol15.xc12_q) v(xdut.xcol15.xc13_q) v(xdut.xcol15.xc14_q) v(xdut.xcol15.xc15_q) v(xdut.xcol0.xc15_q) v(xdut.xcol1.xc15_q)
.save v(xdut.xcol2.xc15_q) v(xdut.xcol3.xc15_q) v(xdut.xcol4.xc15_q) v(xdut.xcol5.xc15_q) v(xdut.xcol6.xc15_q) v(xdut.xcol7.xc15_q) v(xdut.xcol8.xc15_q) v(xdut.xcol9.xc15_q)
.save v(xdut.xcol10.xc15_q) v(xdut.xcol11.xc15_q) v(xdut.xcol12.xc15_q) v(xdut.xcol13.xc15_q) v(xdut.xcol14.xc15_q)

.tran 20p 72n

.control
set num_threads=1
run
meas tran vsup find v(VDD) at=1n
let half = vsup/2
let high = 0.9 * vsup
let low = 0.1 * vsup
let bad = 0
let flipped = 0
let count = 0
foreach bit 1 3 5 7 9 11 13 15
  meas tran q0_$bit find v(Q$bit) at=57.8n
  if q0_$bit < half
    let bad = bad + 1
  end
end
foreach bit 0 2 4 6 8 10 12 14
  meas tran q0_$bit find v(Q$bit) at=57.8n
  if q0_$bit > half
    let bad = bad + 1
  end
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q1_$bit find v(Q$bit) at=65.8n
  if q1_$bit > half
    let bad = bad + 1
  end
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran qend_$bit find v(Q$bit) at=71.9n
  if qend_$bit > half
    let bad = bad + 1
  end
end
foreach row 15
  meas tran cell_column_$row find v(xdut.xcol15.xc{$row}_q) at=71.9n
  if cell_column_$row < half
    let flipped = flipped + 1
  end
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran cell_column_$row find v(xdut.xcol15.xc{$row}_q) at=71.9n
  if cell_column_$row > half
    let flipped = flipped + 1
  end
end
foreach column 1 3 5 7 9 11 13
  meas tran cell_row_$column find v(xdut.xcol{$column}.xc15_q) at=71.9n
  if cell_row_$column < half
    let flipped = flipped + 1
  end
end
foreach column 0 2 4 6 8 10 12 14
  meas tran cell_row_$column find v(xdut.xcol{$column}.xc15_q) at=71.9n
  if cell_row_$column > half
    let flipped = flipped + 1
  end
end
meas tran t_clk1 when v(CLK)=$&half rise=1 td=17n
meas tran t_in_wen1 when v(WEN)=$&half cross=1 td=16.5n
let lead_wen1 = t_clk1 - t_in_wen1
meas tran t_held_wen1 when v(xdut.xctl.xlwe.s)=$&low fall=1 td=16.5n
let need_latch_wen1 = t_held_wen1 - t_in_wen1
meas tran t_clk2 when v(CLK)=$&half rise=1 td=25n
let t_in_a2 = 1
foreach pin a0 a2
  meas tran t_pin2_$pin when v($pin)=$&half cross=1 td=25n
  let changed = t_pin2_$pin
  if changed < t_in_a2
    let t_in_a2 = changed
  end
end
let lead_a2 = t_clk2 - t_in_a2
let t_held_a2 = 0
foreach node xdut.xctl.xla0.s xdut.xctl.xla2.s
  let count = count + 1
  meas tran t_latch_a2_$&count when v($node)=$&high rise=1 td=25n
  let settled = t_latch_a2_$&count
  if settled > t_held_a2
    let t_held_a2 = settled
  end
end
let need_latch_a2 = t_held_a2 - t_in_a2
meas tran t_clk3 when v(CLK)=$&half rise=1 td=33n
let t_in_a3 = 1
foreach pin a0 a1 a2 a3
  meas tran t_pin3_$pin when v($pin)=$&half cross=1 td=33n
  let changed = t_pin3_$pin
  if changed < t_in_a3
    let t_in_a3 = changed
  end
end
let lead_a3 = t_clk3 - t_in_a3
let t_held_a3 = 0
foreach node xdut.xctl.xla0.s xdut.xctl.xla1.s xdut.xctl.xla2.s xdut.xctl.xla3.s
  let count = count + 1
  meas tran t_latch_a3_$&count when v($node)=$&low fall=1 td=33n
  let settled = t_latch_a3_$&count
  if settled > t_held_a3
    let t_held_a3 = settled
  end
end
let need_latch_a3 = t_held_a3 - t_in_a3
meas tran t_ref3_0 when v(xdut.wlen)=$&half rise=1 td=34n
let t_decoded_a3 = 0
foreach node xdut.pl3 xdut.a2q xdut.a3q
  let count = count + 1
  meas tran t_decode_a3_$&count when v($node)=$&high rise=1 td=33n
  let settled = t_decode_a3_$&count
  if settled > t_decoded_a3
    let t_decoded_a3 = settled
  end
end
foreach node xdut.pl0 xdut.a2n xdut.a3n
  let count = count + 1
  meas tran t_decode_a3_$&count when v($node)=$&low fall=1 td=33n
  let settled = t_decode_a3_$&count
  if settled > t_decoded_a3
    let t_decoded_a3 = settled
  end
end
let need_decode_a3 = (t_decoded_a3 - t_in_a3) - (t_ref3_0 - t_clk3)
meas tran t_in_cen3 when v(CEN)=$&half cross=1 td=33n
let lead_cen3 = t_clk3 - t_in_cen3
meas tran t_held_cen3 when v(xdut.xctl.xlce.s)=$&high rise=1 td=33n
let need_latch_cen3 = t_held_cen3 - t_in_cen3
meas tran t_ref3_1 when v(xdut.xctl.clki)=$&half rise=1 td=34n
meas tran t_decoded_cen3 when v(xdut.xctl.goen)=$&high rise=1 td=33n
let need_decode_cen3 = (t_decoded_cen3 - t_in_cen3) - (t_ref3_1 - t_clk3)
meas tran t_in_wen3 when v(WEN)=$&half cross=1 td=32.5n
let lead_wen3 = t_clk3 - t_in_wen3
let t_held_wen3 = 0
foreach node xdut.xctl.xlwe.s xdut.xctl.xld0.s xdut.xctl.xld2.s xdut.xctl.xld4.s xdut.xctl.xld6.s xdut.xctl.xld8.s xdut.xctl.xld10.s xdut.xctl.xld12.s xdut.xctl.xld14.s
  let count = count + 1
  meas tran t_latch_wen3_$&count when v($node)=$&high rise=1 td=32.5n
  let settled = t_latch_wen3_$&count
  if settled > t_held_wen3
    let t_held_wen3 = settled
  end
end
foreach node xdut.xctl.xld1.s xdut.xctl.xld3.s xdut.xctl.xld5.s xdut.xctl.xld7.s xdut.xctl.xld9.s xdut.xctl.xld11.s xdut.xctl.xld13.s xdut.xctl.xld15.s
  let count = count + 1
  meas tran t_latch_wen3_$&count when v($node)=$&low fall=1 td=32.5n
  let settled = t_latch_wen3_$&count
  if settled > t_held_wen3
    let t_held_wen3 = settled
  end
end
let need_latch_wen3 = t_held_wen3 - t_in_wen3
meas tran t_ref3_2 when v(xdut.we)=$&half rise=1 td=34n
let t_decoded_wen3 = 0
foreach node xdut.dn0 xdut.dn2 xdut.dn4 xdut.dn6 xdut.dn8 xdut.dn10 xdut.dn12 xdut.dn14
  let count = count + 1
  meas tran t_decode_wen3_$&count when v($node)=$&high rise=1 td=32.5n
  let settled = t_decode_wen3_$&count
  if settled > t_decoded_wen3
    let t_decoded_wen3 = settled
  end
end
foreach node xdut.dn1 xdut.dn3 xdut.dn5 xdut.dn7 xdut.dn9 xdut.dn11 xdut.dn13 xdut.dn15
  let count = count + 1
  meas tran t_decode_wen3_$&count when v($node)=$&low fall=1 td=32.5n
  let settled = t_decode_wen3_$&count
  if settled > t_decoded_wen3
    let t_decoded_wen3 = settled
  end
end
let need_decode_wen3 = (t_decoded_wen3 - t_in_wen3) - (t_ref3_2 - t_clk3)
meas tran t_in_tm3 when v(TM)=$&half cross=1 td=33n
let lead_tm3 = t_clk3 - t_in_tm3
meas tran t_held_tm3 when v(xdut.xctl.xltm.s)=$&high rise=1 td=33n
let need_latch_tm3 = t_held_tm3 - t_in_tm3
meas tran t_clk4 when v(CLK)=$&half rise=1 td=41n
let t_in_a4 = 1
foreach pin a0 a1 a2 a3
  meas tran t_pin4_$pin when v($pin)=$&half cross=1 td=41n
  let changed = t_pin4_$pin
  if changed < t_in_a4
    let t_in_a4 = changed
  end
end
let lead_a4 = t_clk4 - t_in_a4
let t_held_a4 = 0
foreach node xdut.xctl.xla0.s xdut.xctl.xla1.s xdut.xctl.xla2.s xdut.xctl.xla3.s
  let count = count + 1
  meas tran t_latch_a4_$&count when v($node)=$&high rise=1 td=41n
  let settled = t_latch_a4_$&count
  if settled > t_held_a4
    let t_held_a4 = settled
  end
end
let need_latch_a4 = t_held_a4 - t_in_a4
meas tran t_ref4_0 when v(xdut.wlen)=$&half rise=1 td=42n
let t_decoded_a4 = 0
foreach node xdut.pl0 xdut.a2n xdut.a3n
  let count = count + 1
  meas tran t_decode_a4_$&count when v($node)=$&high rise=1 td=41n
  let settled = t_decode_a4_$&count
  if settled > t_decoded_a4
    let t_decoded_a4 = settled
  end
end
foreach node xdut.pl3 xdut.a2q xdut.a3q
  let count = count + 1
  meas tran t_decode_a4_$&count when v($node)=$&low fall=1 td=41n
  let settled = t_decode_a4_$&count
  if settled > t_decoded_a4
    let t_decoded_a4 = settled
  end
end
let need_decode_a4 = (t_decoded_a4 - t_in_a4) - (t_ref4_0 - t_clk4)
let t_in_d4 = 1
foreach pin d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  meas tran t_pin4_$pin when v($pin)=$&half cross=1 td=41n
  let changed = t_pin4_$pin
  if changed < t_in_d4
    let t_in_d4 = changed
  end
end
let lead_d4 = t_clk4 - t_in_d4
let t_held_d4 = 0
foreach node xdut.xctl.xld1.s xdut.xctl.xld3.s xdut.xctl.xld5.s xdut.xctl.xld7.s xdut.xctl.xld9.s xdut.xctl.xld11.s xdut.xctl.xld13.s xdut.xctl.xld15.s
  let count = count + 1
  meas tran t_latch_d4_$&count when v($node)=$&high rise=1 td=41n
  let settled = t_latch_d4_$&count
  if settled > t_held_d4
    let t_held_d4 = settled
  end
end
foreach node xdut.xctl.xld0.s xdut.xctl.xld2.s xdut.xctl.xld4.s xdut.xctl.xld6.s xdut.xctl.xld8.s xdut.xctl.xld10.s xdut.xctl.xld12.s xdut.xctl.xld14.s
  let count = count + 1
  meas tran t_latch_d4_$&count when v($node)=$&low fall=1 td=41n
  let settled = t_latch_d4_$&count
  if settled > t_held_d4
    let t_held_d4 = settled
  end
end
let need_latch_d4 = t_held_d4 - t_in_d4
meas tran t_ref4_1 when v(xdut.we)=$&half rise=1 td=42n
let t_decoded_d4 = 0
foreach node xdut.dn1 xdut.dn3 xdut.dn5 xdut.dn7 xdut.dn9 xdut.dn11 xdut.dn13 xdut.dn15
  let count = count + 1
  meas tran t_decode_d4_$&count when v($node)=$&high rise=1 td=41n
  let settled = t_decode_d4_$&count
  if settled > t_decoded_d4
    let t_decoded_d4 = settled
  end
end
foreach node xdut.dn0 xdut.dn2 xdut.dn4 xdut.dn6 xdut.dn8 xdut.dn10 xdut.dn12 xdut.dn14
  let count = count + 1
  meas tran t_decode_d4_$&count when v($node)=$&low fall=1 td=41n
  let settled = t_decode_d4_$&count
  if settled > t_decoded_d4
    let t_decoded_d4 = settled
  end
end
let need_decode_d4 = (t_decoded_d4 - t_in_d4) - (t_ref4_1 - t_clk4)
meas tran t_in_tm4 when v(TM)=$&half cross=1 td=41n
let lead_tm4 = t_clk4 - t_in_tm4
meas tran t_held_tm4 when v(xdut.xctl.xltm.s)=$&low fall=1 td=41n
let need_latch_tm4 = t_held_tm4 - t_in_tm4
meas tran t_clk5 when v(CLK)=$&half rise=1 td=49n
let t_in_a5 = 1
foreach pin a0 a1 a2 a3
  meas tran t_pin5_$pin when v($pin)=$&half cross=1 td=49n
  let changed = t_pin5_$pin
  if changed < t_in_a5
    let t_in_a5 = changed
  end
end
let lead_a5 = t_clk5 - t_in_a5
let t_held_a5 = 0
foreach node xdut.xctl.xla0.s xdut.xctl.xla1.s xdut.xctl.xla2.s xdut.xctl.xla3.s
  let count = count + 1
  meas tran t_latch_a5_$&count when v($node)=$&low fall=1 td=49n
  let settled = t_latch_a5_$&count
  if settled > t_held_a5
    let t_held_a5 = settled
  end
end
let need_latch_a5 = t_held_a5 - t_in_a5
meas tran t_ref5_0 when v(xdut.wlen)=$&half rise=1 td=50n
let t_decoded_a5 = 0
foreach node xdut.pl3 xdut.a2q xdut.a3q
  let count = count + 1
  meas tran t_decode_a5_$&count when v($node)=$&high rise=1 td=49n
  let settled = t_decode_a5_$&count
  if settled > t_decoded_a5
    let t_decoded_a5 = settled
  end
end
foreach node xdut.pl0 xdut.a2n xdut.a3n
  let count = count + 1
  meas tran t_decode_a5_$&count when v($node)=$&low fall=1 td=49n
  let settled = t_decode_a5_$&count
  if settled > t_decoded_a5
    let t_decoded_a5 = settled
  end
end
let need_decode_a5 = (t_decoded_a5 - t_in_a5) - (t_ref5_0 - t_clk5)
meas tran t_in_wen5 when v(WEN)=$&half cross=1 td=48.5n
let lead_wen5 = t_clk5 - t_in_wen5
meas tran t_held_wen5 when v(xdut.xctl.xlwe.s)=$&low fall=1 td=48.5n
let need_latch_wen5 = t_held_wen5 - t_in_wen5
meas tran t_decoded_wen5 when v(xdut.read)=$&high rise=1 td=48.5n
let need_decode_wen5 = (t_decoded_wen5 - t_in_wen5) - (t_ref5_0 - t_clk5)
meas tran t_in_tm5 when v(TM)=$&half cross=1 td=49n
let lead_tm5 = t_clk5 - t_in_tm5
meas tran t_held_tm5 when v(xdut.xctl.xltm.s)=$&high rise=1 td=49n
let need_latch_tm5 = t_held_tm5 - t_in_tm5
meas tran t_ref5_1 when v(xdut.trip)=$&half rise=1 td=50n
meas tran t_decoded_tm5 when v(xdut.xtim.prd)=$&high rise=1 td=49n
let need_decode_tm5 = (t_decoded_tm5 - t_in_tm5) - (t_ref5_1 - t_clk5)
meas tran t_clk6 when v(CLK)=$&half rise=1 td=57n
let t_in_a6 = 1
foreach pin a0 a1 a2 a3
  meas tran t_pin6_$pin when v($pin)=$&half cross=1 td=57n
  let changed = t_pin6_$pin
  if changed < t_in_a6
    let t_in_a6 = changed
  end
end
let lead_a6 = t_clk6 - t_in_a6
let t_held_a6 = 0
foreach node xdut.xctl.xla0.s xdut.xctl.xla1.s xdut.xctl.xla2.s xdut.xctl.xla3.s
  let count = count + 1
  meas tran t_latch_a6_$&count when v($node)=$&high rise=1 td=57n
  let settled = t_latch_a6_$&count
  if settled > t_held_a6
    let t_held_a6 = settled
  end
end
let need_latch_a6 = t_held_a6 - t_in_a6
meas tran t_ref6_0 when v(xdut.wlen)=$&half rise=1 td=58n
let t_decoded_a6 = 0
foreach node xdut.pl0 xdut.a2n xdut.a3n
  let count = count + 1
  meas tran t_decode_a6_$&count when v($node)=$&high rise=1 td=57n
  let settled = t_decode_a6_$&count
  if settled > t_decoded_a6
    let t_decoded_a6 = settled
  end
end
foreach node xdut.pl3 xdut.a2q xdut.a3q
  let count = count + 1
  meas tran t_decode_a6_$&count when v($node)=$&low fall=1 td=57n
  let settled = t_decode_a6_$&count
  if settled > t_decoded_a6
    let t_decoded_a6 = settled
  end
end
let need_decode_a6 = (t_decoded_a6 - t_in_a6) - (t_ref6_0 - t_clk6)
meas tran t_in_tm6 when v(TM)=$&half cross=1 td=57n
let lead_tm6 = t_clk6 - t_in_tm6
meas tran t_held_tm6 when v(xdut.xctl.xltm.s)=$&low fall=1 td=57n
let need_latch_tm6 = t_held_tm6 - t_in_tm6
meas tran t_ref6_1 when v(xdut.trip)=$&half rise=1 td=58n
let t_decoded_tm6 = 0
foreach node xdut.xtim.scr
  let count = count + 1
  meas tran t_decode_tm6_$&count when v($node)=$&high rise=1 td=57n
  let settled = t_decode_tm6_$&count
  if settled > t_decoded_tm6
    let t_decoded_tm6 = settled
  end
end
foreach node xdut.xtim.prd
  let count = count + 1
  meas tran t_decode_tm6_$&count when v($node)=$&low fall=1 td=57n
  let settled = t_decode_tm6_$&count
  if settled > t_decoded_tm6
    let t_decoded_tm6 = settled
  end
end
let need_decode_tm6 = (t_decoded_tm6 - t_in_tm6) - (t_ref6_1 - t_clk6)
meas tran t_clk7 when v(CLK)=$&half rise=1 td=65n
let t_in_a7 = 1
foreach pin a0 a2
  meas tran t_pin7_$pin when v($pin)=$&half cross=1 td=65n
  let changed = t_pin7_$pin
  if changed < t_in_a7
    let t_in_a7 = changed
  end
end
let lead_a7 = t_clk7 - t_in_a7
let t_held_a7 = 0
foreach node xdut.xctl.xla0.s xdut.xctl.xla2.s
  let count = count + 1
  meas tran t_latch_a7_$&count when v($node)=$&low fall=1 td=65n
  let settled = t_latch_a7_$&count
  if settled > t_held_a7
    let t_held_a7 = settled
  end
end
let need_latch_a7 = t_held_a7 - t_in_a7
meas tran t_in_cen7 when v(CEN)=$&half cross=1 td=65n
let lead_cen7 = t_clk7 - t_in_cen7
meas tran t_held_cen7 when v(xdut.xctl.xlce.s)=$&low fall=1 td=65n
let need_latch_cen7 = t_held_cen7 - t_in_cen7
meas tran t_ref7_0 when v(xdut.xctl.clki)=$&half rise=1 td=66n
meas tran t_decoded_cen7 when v(xdut.xctl.goen)=$&low fall=1 td=65n
let need_decode_cen7 = (t_decoded_cen7 - t_in_cen7) - (t_ref7_0 - t_clk7)
meas tran t_in_wen7 when v(WEN)=$&half cross=1 td=64.5n
let lead_wen7 = t_clk7 - t_in_wen7
meas tran t_held_wen7 when v(xdut.xctl.xlwe.s)=$&high rise=1 td=64.5n
let need_latch_wen7 = t_held_wen7 - t_in_wen7
meas tran t_in_tm7 when v(TM)=$&half cross=1 td=65n
let lead_tm7 = t_clk7 - t_in_tm7
meas tran t_held_tm7 when v(xdut.xctl.xltm.s)=$&high rise=1 td=65n
let need_latch_tm7 = t_held_tm7 - t_in_tm7
compose starts values 10e-9 18e-9 26e-9 34e-9 42e-9 50e-9 58e-9 66e-9
let clock_low = 1
foreach index 1 2 3 4 5 6 7
  let from = starts[$index - 1]
  meas tran t_fall$index when v(CLK)=$&half fall=1 td=$&from
  let phase = t_clk$index - t_fall$index
  if phase < clock_low
    let clock_low = phase
  end
end
let clock_low_ns = clock_low * 1e9
print clock_low_ns
let need_a = need_latch_a2
if need_latch_a3 > need_a
  let need_a = need_latch_a3
end
if need_decode_a3 > need_a
  let need_a = need_decode_a3
end
if need_latch_a4 > need_a
  let need_a = need_latch_a4
end
if need_decode_a4 > need_a
  let need_a = need_decode_a4
end
if need_latch_a5 > need_a
  let need_a = need_latch_a5
end
if need_decode_a5 > need_a
  let need_a = need_decode_a5
end
if need_latch_a6 > need_a
  let need_a = need_latch_a6
end
if need_decode_a6 > need_a
  let need_a = need_decode_a6
end
if need_latch_a7 > need_a
  let need_a = need_latch_a7
end
let lead_a = lead_a2
if lead_a3 < lead_a
  let lead_a = lead_a3
end
if lead_a4 < lead_a
  let lead_a = lead_a4
end
if lead_a5 < lead_a
  let lead_a = lead_a5
end
if lead_a6 < lead_a
  let lead_a = lead_a6
end
if lead_a7 < lead_a
  let lead_a = lead_a7
end
let setup_a_ns = need_a * 1e9
let lead_a_ns = lead_a * 1e9
let margin_a = lead_a - need_a
print setup_a_ns
print lead_a_ns
let need_d = need_latch_d4
if need_decode_d4 > need_d
  let need_d = need_decode_d4
end
let lead_d = lead_d4
let setup_d_ns = need_d * 1e9
let lead_d_ns = lead_d * 1e9
let margin_d = lead_d - need_d
print setup_d_ns
print lead_d_ns
let need_cen = need_latch_cen3
if need_decode_cen3 > need_cen
  let need_cen = need_decode_cen3
end
if need_latch_cen7 > need_cen
  let need_cen = need_latch_cen7
end
if need_decode_cen7 > need_cen
  let need_cen = need_decode_cen7
end
let lead_cen = lead_cen3
if lead_cen7 < lead_cen
  let lead_cen = lead_cen7
end
let setup_cen_ns = need_cen * 1e9
let lead_cen_ns = lead_cen * 1e9
let margin_cen = lead_cen - need_cen
print setup_cen_ns
print lead_cen_ns
let need_wen = need_latch_wen1
if need_latch_wen3 > need_wen
  let need_wen = need_latch_wen3
end
if need_decode_wen3 > need_wen
  let need_wen = need_decode_wen3
end
if need_latch_wen5 > need_wen
  let need_wen = need_latch_wen5
end
if need_decode_wen5 > need_wen
  let need_wen = need_decode_wen5
end
if need_latch_wen7 > need_wen
  let need_wen = need_latch_wen7
end
let lead_wen = lead_wen1
if lead_wen3 < lead_wen
  let lead_wen = lead_wen3
end
if lead_wen5 < lead_wen
  let lead_wen = lead_wen5
end
if lead_wen7 < lead_wen
  let lead_wen = lead_wen7
end
let setup_wen_ns = need_wen * 1e9
let lead_wen_ns = lead_wen * 1e9
let margin_wen = lead_wen - need_wen
print setup_wen_ns
print lead_wen_ns
let need_tm = need_latch_tm3
if need_latch_tm4 > need_tm
  let need_tm = need_latch_tm4
end
if need_latch_tm5 > need_tm
  let need_tm = need_latch_tm5
end
if need_decode_tm5 > need_tm
  let need_tm = need_decode_tm5
end
if need_latch_tm6 > need_tm
  let need_tm = need_latch_tm6
end
if need_decode_tm6 > need_tm
  let need_tm = need_decode_tm6
end
if need_latch_tm7 > need_tm
  let need_tm = need_latch_tm7
end
let lead_tm = lead_tm3
if lead_tm4 < lead_tm
  let lead_tm = lead_tm4
end
if lead_tm5 < lead_tm
  let lead_tm = lead_tm5
end
if lead_tm6 < lead_tm
  let lead_tm = lead_tm6
end
if lead_tm7 < lead_tm
  let lead_tm = lead_tm7
end
let setup_tm_ns = need_tm * 1e9
let lead_tm_ns = lead_tm * 1e9
let margin_tm = lead_tm - need_tm
print setup_tm_ns
print lead_tm_ns
let margin = margin_a
if margin_d < margin
  let margin = margin_d
end
if margin_cen < margin
  let margin = margin_cen
end
if margin_wen < margin
  let margin = margin_wen
end
if margin_tm < margin
  let margin = margin_tm
end
let errors = bad + flipped
let setup_margin_ns = margin * 1e9
print errors
print setup_margin_ns
if errors > 0
  echo wrong Q bits $&bad, wrong cells $&flipped
end
quit
.endc
.end

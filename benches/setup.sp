Hokrel setup bench
* every input changes its stated setup time before the edge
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

* clock
VS_CLK S_CLK 0 PWL(0 {vdd} 10.0000n {vdd} 10.1000n 0 14.0000n 0 14.1000n {vdd} 18.0000n {vdd} 18.1000n 0 22.0000n 0 22.1000n {vdd} 26.0000n {vdd} 26.1000n 0 30.0000n 0 30.1000n {vdd} 34.0000n {vdd} 34.1000n 0 38.0000n 0 38.1000n {vdd} 42.0000n {vdd} 42.1000n 0 46.0000n 0 46.1000n {vdd} 50.0000n {vdd} 50.1000n 0 54.0000n 0 54.1000n {vdd} 58.0000n {vdd} 58.1000n 0 62.0000n 0 62.1000n {vdd} 66.0000n {vdd} 66.1000n 0 70.0000n 0 70.1000n {vdd})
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
.save v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xdut.xcol15.xc0.q) v(xdut.xcol15.xc1.q)
.save v(xdut.xcol15.xc2.q) v(xdut.xcol15.xc3.q) v(xdut.xcol15.xc4.q) v(xdut.xcol15.xc5.q) v(xdut.xcol15.xc6.q) v(xdut.xcol15.xc7.q) v(xdut.xcol15.xc8.q) v(xdut.xcol15.xc9.q)
.save v(xdut.xcol15.xc10.q) v(xdut.xcol15.xc11.q) v(xdut.xcol15.xc12.q) v(xdut.xcol15.xc13.q) v(xdut.xcol15.xc14.q) v(xdut.xcol15.xc15.q) v(xdut.xcol0.xc15.q) v(xdut.xcol1.xc15.q)
.save v(xdut.xcol2.xc15.q) v(xdut.xcol3.xc15.q) v(xdut.xcol4.xc15.q) v(xdut.xcol5.xc15.q) v(xdut.xcol6.xc15.q) v(xdut.xcol7.xc15.q) v(xdut.xcol8.xc15.q) v(xdut.xcol9.xc15.q)
.save v(xdut.xcol10.xc15.q) v(xdut.xcol11.xc15.q) v(xdut.xcol12.xc15.q) v(xdut.xcol13.xc15.q) v(xdut.xcol14.xc15.q)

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
meas tran q0_0 find v(Q0) at=57.8n
meas tran q0_1 find v(Q1) at=57.8n
meas tran q0_2 find v(Q2) at=57.8n
meas tran q0_3 find v(Q3) at=57.8n
meas tran q0_4 find v(Q4) at=57.8n
meas tran q0_5 find v(Q5) at=57.8n
meas tran q0_6 find v(Q6) at=57.8n
meas tran q0_7 find v(Q7) at=57.8n
meas tran q0_8 find v(Q8) at=57.8n
meas tran q0_9 find v(Q9) at=57.8n
meas tran q0_10 find v(Q10) at=57.8n
meas tran q0_11 find v(Q11) at=57.8n
meas tran q0_12 find v(Q12) at=57.8n
meas tran q0_13 find v(Q13) at=57.8n
meas tran q0_14 find v(Q14) at=57.8n
meas tran q0_15 find v(Q15) at=57.8n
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
meas tran q1_0 find v(Q0) at=65.8n
meas tran q1_1 find v(Q1) at=65.8n
meas tran q1_2 find v(Q2) at=65.8n
meas tran q1_3 find v(Q3) at=65.8n
meas tran q1_4 find v(Q4) at=65.8n
meas tran q1_5 find v(Q5) at=65.8n
meas tran q1_6 find v(Q6) at=65.8n
meas tran q1_7 find v(Q7) at=65.8n
meas tran q1_8 find v(Q8) at=65.8n
meas tran q1_9 find v(Q9) at=65.8n
meas tran q1_10 find v(Q10) at=65.8n
meas tran q1_11 find v(Q11) at=65.8n
meas tran q1_12 find v(Q12) at=65.8n
meas tran q1_13 find v(Q13) at=65.8n
meas tran q1_14 find v(Q14) at=65.8n
meas tran q1_15 find v(Q15) at=65.8n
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
meas tran qend_0 find v(Q0) at=71.9n
meas tran qend_1 find v(Q1) at=71.9n
meas tran qend_2 find v(Q2) at=71.9n
meas tran qend_3 find v(Q3) at=71.9n
meas tran qend_4 find v(Q4) at=71.9n
meas tran qend_5 find v(Q5) at=71.9n
meas tran qend_6 find v(Q6) at=71.9n
meas tran qend_7 find v(Q7) at=71.9n
meas tran qend_8 find v(Q8) at=71.9n
meas tran qend_9 find v(Q9) at=71.9n
meas tran qend_10 find v(Q10) at=71.9n
meas tran qend_11 find v(Q11) at=71.9n
meas tran qend_12 find v(Q12) at=71.9n
meas tran qend_13 find v(Q13) at=71.9n
meas tran qend_14 find v(Q14) at=71.9n
meas tran qend_15 find v(Q15) at=71.9n
if qend_0 > half
  let bad = bad + 1
end
if qend_1 > half
  let bad = bad + 1
end
if qend_2 > half
  let bad = bad + 1
end
if qend_3 > half
  let bad = bad + 1
end
if qend_4 > half
  let bad = bad + 1
end
if qend_5 > half
  let bad = bad + 1
end
if qend_6 > half
  let bad = bad + 1
end
if qend_7 > half
  let bad = bad + 1
end
if qend_8 > half
  let bad = bad + 1
end
if qend_9 > half
  let bad = bad + 1
end
if qend_10 > half
  let bad = bad + 1
end
if qend_11 > half
  let bad = bad + 1
end
if qend_12 > half
  let bad = bad + 1
end
if qend_13 > half
  let bad = bad + 1
end
if qend_14 > half
  let bad = bad + 1
end
if qend_15 > half
  let bad = bad + 1
end
meas tran cell_0_15 find v(xdut.xcol15.xc0.q) at=71.9n
if cell_0_15 > half
  let flipped = flipped + 1
end
meas tran cell_1_15 find v(xdut.xcol15.xc1.q) at=71.9n
if cell_1_15 > half
  let flipped = flipped + 1
end
meas tran cell_2_15 find v(xdut.xcol15.xc2.q) at=71.9n
if cell_2_15 > half
  let flipped = flipped + 1
end
meas tran cell_3_15 find v(xdut.xcol15.xc3.q) at=71.9n
if cell_3_15 > half
  let flipped = flipped + 1
end
meas tran cell_4_15 find v(xdut.xcol15.xc4.q) at=71.9n
if cell_4_15 > half
  let flipped = flipped + 1
end
meas tran cell_5_15 find v(xdut.xcol15.xc5.q) at=71.9n
if cell_5_15 > half
  let flipped = flipped + 1
end
meas tran cell_6_15 find v(xdut.xcol15.xc6.q) at=71.9n
if cell_6_15 > half
  let flipped = flipped + 1
end
meas tran cell_7_15 find v(xdut.xcol15.xc7.q) at=71.9n
if cell_7_15 > half
  let flipped = flipped + 1
end
meas tran cell_8_15 find v(xdut.xcol15.xc8.q) at=71.9n
if cell_8_15 > half
  let flipped = flipped + 1
end
meas tran cell_9_15 find v(xdut.xcol15.xc9.q) at=71.9n
if cell_9_15 > half
  let flipped = flipped + 1
end
meas tran cell_10_15 find v(xdut.xcol15.xc10.q) at=71.9n
if cell_10_15 > half
  let flipped = flipped + 1
end
meas tran cell_11_15 find v(xdut.xcol15.xc11.q) at=71.9n
if cell_11_15 > half
  let flipped = flipped + 1
end
meas tran cell_12_15 find v(xdut.xcol15.xc12.q) at=71.9n
if cell_12_15 > half
  let flipped = flipped + 1
end
meas tran cell_13_15 find v(xdut.xcol15.xc13.q) at=71.9n
if cell_13_15 > half
  let flipped = flipped + 1
end
meas tran cell_14_15 find v(xdut.xcol15.xc14.q) at=71.9n
if cell_14_15 > half
  let flipped = flipped + 1
end
meas tran cell_15_15 find v(xdut.xcol15.xc15.q) at=71.9n
if cell_15_15 < half
  let flipped = flipped + 1
end
meas tran cell_15_0 find v(xdut.xcol0.xc15.q) at=71.9n
if cell_15_0 > half
  let flipped = flipped + 1
end
meas tran cell_15_1 find v(xdut.xcol1.xc15.q) at=71.9n
if cell_15_1 < half
  let flipped = flipped + 1
end
meas tran cell_15_2 find v(xdut.xcol2.xc15.q) at=71.9n
if cell_15_2 > half
  let flipped = flipped + 1
end
meas tran cell_15_3 find v(xdut.xcol3.xc15.q) at=71.9n
if cell_15_3 < half
  let flipped = flipped + 1
end
meas tran cell_15_4 find v(xdut.xcol4.xc15.q) at=71.9n
if cell_15_4 > half
  let flipped = flipped + 1
end
meas tran cell_15_5 find v(xdut.xcol5.xc15.q) at=71.9n
if cell_15_5 < half
  let flipped = flipped + 1
end
meas tran cell_15_6 find v(xdut.xcol6.xc15.q) at=71.9n
if cell_15_6 > half
  let flipped = flipped + 1
end
meas tran cell_15_7 find v(xdut.xcol7.xc15.q) at=71.9n
if cell_15_7 < half
  let flipped = flipped + 1
end
meas tran cell_15_8 find v(xdut.xcol8.xc15.q) at=71.9n
if cell_15_8 > half
  let flipped = flipped + 1
end
meas tran cell_15_9 find v(xdut.xcol9.xc15.q) at=71.9n
if cell_15_9 < half
  let flipped = flipped + 1
end
meas tran cell_15_10 find v(xdut.xcol10.xc15.q) at=71.9n
if cell_15_10 > half
  let flipped = flipped + 1
end
meas tran cell_15_11 find v(xdut.xcol11.xc15.q) at=71.9n
if cell_15_11 < half
  let flipped = flipped + 1
end
meas tran cell_15_12 find v(xdut.xcol12.xc15.q) at=71.9n
if cell_15_12 > half
  let flipped = flipped + 1
end
meas tran cell_15_13 find v(xdut.xcol13.xc15.q) at=71.9n
if cell_15_13 < half
  let flipped = flipped + 1
end
meas tran cell_15_14 find v(xdut.xcol14.xc15.q) at=71.9n
if cell_15_14 > half
  let flipped = flipped + 1
end
meas tran t_clk1 when v(CLK)=$&half rise=1 td=17n
meas tran t_wen_1 when v(WEN)=$&half cross=1 td=16.5n
let t_in_wen1 = t_wen_1
let lead_wen1 = t_clk1 - t_in_wen1
meas tran t_latch_wen1_0 when v(xdut.xctl.xlwe.s)=$&low fall=1 td=16.5n
let t_held_wen1 = t_latch_wen1_0
let need_latch_wen1 = t_held_wen1 - t_in_wen1
meas tran t_clk2 when v(CLK)=$&half rise=1 td=25n
meas tran t_a0_2 when v(A0)=$&half cross=1 td=25n
meas tran t_a2_2 when v(A2)=$&half cross=1 td=25n
let t_in_a2 = t_a0_2
if t_a2_2 < t_in_a2
  let t_in_a2 = t_a2_2
end
let lead_a2 = t_clk2 - t_in_a2
meas tran t_latch_a2_0 when v(xdut.xctl.xla0.s)=$&high rise=1 td=25n
meas tran t_latch_a2_1 when v(xdut.xctl.xla2.s)=$&high rise=1 td=25n
let t_held_a2 = t_latch_a2_0
if t_latch_a2_1 > t_held_a2
  let t_held_a2 = t_latch_a2_1
end
let need_latch_a2 = t_held_a2 - t_in_a2
meas tran t_clk3 when v(CLK)=$&half rise=1 td=33n
meas tran t_a0_3 when v(A0)=$&half cross=1 td=33n
meas tran t_a1_3 when v(A1)=$&half cross=1 td=33n
meas tran t_a2_3 when v(A2)=$&half cross=1 td=33n
meas tran t_a3_3 when v(A3)=$&half cross=1 td=33n
let t_in_a3 = t_a0_3
if t_a1_3 < t_in_a3
  let t_in_a3 = t_a1_3
end
if t_a2_3 < t_in_a3
  let t_in_a3 = t_a2_3
end
if t_a3_3 < t_in_a3
  let t_in_a3 = t_a3_3
end
let lead_a3 = t_clk3 - t_in_a3
meas tran t_latch_a3_0 when v(xdut.xctl.xla0.s)=$&low fall=1 td=33n
meas tran t_latch_a3_1 when v(xdut.xctl.xla1.s)=$&low fall=1 td=33n
meas tran t_latch_a3_2 when v(xdut.xctl.xla2.s)=$&low fall=1 td=33n
meas tran t_latch_a3_3 when v(xdut.xctl.xla3.s)=$&low fall=1 td=33n
let t_held_a3 = t_latch_a3_0
if t_latch_a3_1 > t_held_a3
  let t_held_a3 = t_latch_a3_1
end
if t_latch_a3_2 > t_held_a3
  let t_held_a3 = t_latch_a3_2
end
if t_latch_a3_3 > t_held_a3
  let t_held_a3 = t_latch_a3_3
end
let need_latch_a3 = t_held_a3 - t_in_a3
meas tran t_ref3_0 when v(xdut.wlen)=$&half rise=1 td=34n
meas tran t_decode_a3_0 when v(xdut.pl0)=$&low fall=1 td=33n
meas tran t_decode_a3_1 when v(xdut.pl3)=$&high rise=1 td=33n
meas tran t_decode_a3_2 when v(xdut.a2q)=$&high rise=1 td=33n
meas tran t_decode_a3_3 when v(xdut.a2n)=$&low fall=1 td=33n
meas tran t_decode_a3_4 when v(xdut.a3q)=$&high rise=1 td=33n
meas tran t_decode_a3_5 when v(xdut.a3n)=$&low fall=1 td=33n
let t_decoded_a3 = t_decode_a3_0
if t_decode_a3_1 > t_decoded_a3
  let t_decoded_a3 = t_decode_a3_1
end
if t_decode_a3_2 > t_decoded_a3
  let t_decoded_a3 = t_decode_a3_2
end
if t_decode_a3_3 > t_decoded_a3
  let t_decoded_a3 = t_decode_a3_3
end
if t_decode_a3_4 > t_decoded_a3
  let t_decoded_a3 = t_decode_a3_4
end
if t_decode_a3_5 > t_decoded_a3
  let t_decoded_a3 = t_decode_a3_5
end
let need_decode_a3 = (t_decoded_a3 - t_in_a3) - (t_ref3_0 - t_clk3)
meas tran t_cen_3 when v(CEN)=$&half cross=1 td=33n
let t_in_cen3 = t_cen_3
let lead_cen3 = t_clk3 - t_in_cen3
meas tran t_latch_cen3_0 when v(xdut.xctl.xlce.s)=$&high rise=1 td=33n
let t_held_cen3 = t_latch_cen3_0
let need_latch_cen3 = t_held_cen3 - t_in_cen3
meas tran t_ref3_1 when v(xdut.xctl.clki)=$&half rise=1 td=34n
meas tran t_decode_cen3_0 when v(xdut.xctl.goen)=$&high rise=1 td=33n
let t_decoded_cen3 = t_decode_cen3_0
let need_decode_cen3 = (t_decoded_cen3 - t_in_cen3) - (t_ref3_1 - t_clk3)
meas tran t_wen_3 when v(WEN)=$&half cross=1 td=32.5n
let t_in_wen3 = t_wen_3
let lead_wen3 = t_clk3 - t_in_wen3
meas tran t_latch_wen3_0 when v(xdut.xctl.xlwe.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_1 when v(xdut.xctl.xld0.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_2 when v(xdut.xctl.xld1.s)=$&low fall=1 td=32.5n
meas tran t_latch_wen3_3 when v(xdut.xctl.xld2.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_4 when v(xdut.xctl.xld3.s)=$&low fall=1 td=32.5n
meas tran t_latch_wen3_5 when v(xdut.xctl.xld4.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_6 when v(xdut.xctl.xld5.s)=$&low fall=1 td=32.5n
meas tran t_latch_wen3_7 when v(xdut.xctl.xld6.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_8 when v(xdut.xctl.xld7.s)=$&low fall=1 td=32.5n
meas tran t_latch_wen3_9 when v(xdut.xctl.xld8.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_10 when v(xdut.xctl.xld9.s)=$&low fall=1 td=32.5n
meas tran t_latch_wen3_11 when v(xdut.xctl.xld10.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_12 when v(xdut.xctl.xld11.s)=$&low fall=1 td=32.5n
meas tran t_latch_wen3_13 when v(xdut.xctl.xld12.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_14 when v(xdut.xctl.xld13.s)=$&low fall=1 td=32.5n
meas tran t_latch_wen3_15 when v(xdut.xctl.xld14.s)=$&high rise=1 td=32.5n
meas tran t_latch_wen3_16 when v(xdut.xctl.xld15.s)=$&low fall=1 td=32.5n
let t_held_wen3 = t_latch_wen3_0
if t_latch_wen3_1 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_1
end
if t_latch_wen3_2 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_2
end
if t_latch_wen3_3 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_3
end
if t_latch_wen3_4 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_4
end
if t_latch_wen3_5 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_5
end
if t_latch_wen3_6 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_6
end
if t_latch_wen3_7 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_7
end
if t_latch_wen3_8 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_8
end
if t_latch_wen3_9 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_9
end
if t_latch_wen3_10 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_10
end
if t_latch_wen3_11 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_11
end
if t_latch_wen3_12 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_12
end
if t_latch_wen3_13 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_13
end
if t_latch_wen3_14 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_14
end
if t_latch_wen3_15 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_15
end
if t_latch_wen3_16 > t_held_wen3
  let t_held_wen3 = t_latch_wen3_16
end
let need_latch_wen3 = t_held_wen3 - t_in_wen3
meas tran t_ref3_2 when v(xdut.we)=$&half rise=1 td=34n
meas tran t_decode_wen3_0 when v(xdut.dn0)=$&high rise=1 td=32.5n
meas tran t_decode_wen3_1 when v(xdut.dn1)=$&low fall=1 td=32.5n
meas tran t_decode_wen3_2 when v(xdut.dn2)=$&high rise=1 td=32.5n
meas tran t_decode_wen3_3 when v(xdut.dn3)=$&low fall=1 td=32.5n
meas tran t_decode_wen3_4 when v(xdut.dn4)=$&high rise=1 td=32.5n
meas tran t_decode_wen3_5 when v(xdut.dn5)=$&low fall=1 td=32.5n
meas tran t_decode_wen3_6 when v(xdut.dn6)=$&high rise=1 td=32.5n
meas tran t_decode_wen3_7 when v(xdut.dn7)=$&low fall=1 td=32.5n
meas tran t_decode_wen3_8 when v(xdut.dn8)=$&high rise=1 td=32.5n
meas tran t_decode_wen3_9 when v(xdut.dn9)=$&low fall=1 td=32.5n
meas tran t_decode_wen3_10 when v(xdut.dn10)=$&high rise=1 td=32.5n
meas tran t_decode_wen3_11 when v(xdut.dn11)=$&low fall=1 td=32.5n
meas tran t_decode_wen3_12 when v(xdut.dn12)=$&high rise=1 td=32.5n
meas tran t_decode_wen3_13 when v(xdut.dn13)=$&low fall=1 td=32.5n
meas tran t_decode_wen3_14 when v(xdut.dn14)=$&high rise=1 td=32.5n
meas tran t_decode_wen3_15 when v(xdut.dn15)=$&low fall=1 td=32.5n
let t_decoded_wen3 = t_decode_wen3_0
if t_decode_wen3_1 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_1
end
if t_decode_wen3_2 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_2
end
if t_decode_wen3_3 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_3
end
if t_decode_wen3_4 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_4
end
if t_decode_wen3_5 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_5
end
if t_decode_wen3_6 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_6
end
if t_decode_wen3_7 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_7
end
if t_decode_wen3_8 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_8
end
if t_decode_wen3_9 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_9
end
if t_decode_wen3_10 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_10
end
if t_decode_wen3_11 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_11
end
if t_decode_wen3_12 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_12
end
if t_decode_wen3_13 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_13
end
if t_decode_wen3_14 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_14
end
if t_decode_wen3_15 > t_decoded_wen3
  let t_decoded_wen3 = t_decode_wen3_15
end
let need_decode_wen3 = (t_decoded_wen3 - t_in_wen3) - (t_ref3_2 - t_clk3)
meas tran t_tm_3 when v(TM)=$&half cross=1 td=33n
let t_in_tm3 = t_tm_3
let lead_tm3 = t_clk3 - t_in_tm3
meas tran t_latch_tm3_0 when v(xdut.xctl.xltm.s)=$&high rise=1 td=33n
let t_held_tm3 = t_latch_tm3_0
let need_latch_tm3 = t_held_tm3 - t_in_tm3
meas tran t_clk4 when v(CLK)=$&half rise=1 td=41n
meas tran t_a0_4 when v(A0)=$&half cross=1 td=41n
meas tran t_a1_4 when v(A1)=$&half cross=1 td=41n
meas tran t_a2_4 when v(A2)=$&half cross=1 td=41n
meas tran t_a3_4 when v(A3)=$&half cross=1 td=41n
let t_in_a4 = t_a0_4
if t_a1_4 < t_in_a4
  let t_in_a4 = t_a1_4
end
if t_a2_4 < t_in_a4
  let t_in_a4 = t_a2_4
end
if t_a3_4 < t_in_a4
  let t_in_a4 = t_a3_4
end
let lead_a4 = t_clk4 - t_in_a4
meas tran t_latch_a4_0 when v(xdut.xctl.xla0.s)=$&high rise=1 td=41n
meas tran t_latch_a4_1 when v(xdut.xctl.xla1.s)=$&high rise=1 td=41n
meas tran t_latch_a4_2 when v(xdut.xctl.xla2.s)=$&high rise=1 td=41n
meas tran t_latch_a4_3 when v(xdut.xctl.xla3.s)=$&high rise=1 td=41n
let t_held_a4 = t_latch_a4_0
if t_latch_a4_1 > t_held_a4
  let t_held_a4 = t_latch_a4_1
end
if t_latch_a4_2 > t_held_a4
  let t_held_a4 = t_latch_a4_2
end
if t_latch_a4_3 > t_held_a4
  let t_held_a4 = t_latch_a4_3
end
let need_latch_a4 = t_held_a4 - t_in_a4
meas tran t_ref4_0 when v(xdut.wlen)=$&half rise=1 td=42n
meas tran t_decode_a4_0 when v(xdut.pl3)=$&low fall=1 td=41n
meas tran t_decode_a4_1 when v(xdut.pl0)=$&high rise=1 td=41n
meas tran t_decode_a4_2 when v(xdut.a2q)=$&low fall=1 td=41n
meas tran t_decode_a4_3 when v(xdut.a2n)=$&high rise=1 td=41n
meas tran t_decode_a4_4 when v(xdut.a3q)=$&low fall=1 td=41n
meas tran t_decode_a4_5 when v(xdut.a3n)=$&high rise=1 td=41n
let t_decoded_a4 = t_decode_a4_0
if t_decode_a4_1 > t_decoded_a4
  let t_decoded_a4 = t_decode_a4_1
end
if t_decode_a4_2 > t_decoded_a4
  let t_decoded_a4 = t_decode_a4_2
end
if t_decode_a4_3 > t_decoded_a4
  let t_decoded_a4 = t_decode_a4_3
end
if t_decode_a4_4 > t_decoded_a4
  let t_decoded_a4 = t_decode_a4_4
end
if t_decode_a4_5 > t_decoded_a4
  let t_decoded_a4 = t_decode_a4_5
end
let need_decode_a4 = (t_decoded_a4 - t_in_a4) - (t_ref4_0 - t_clk4)
meas tran t_d0_4 when v(D0)=$&half cross=1 td=41n
meas tran t_d1_4 when v(D1)=$&half cross=1 td=41n
meas tran t_d2_4 when v(D2)=$&half cross=1 td=41n
meas tran t_d3_4 when v(D3)=$&half cross=1 td=41n
meas tran t_d4_4 when v(D4)=$&half cross=1 td=41n
meas tran t_d5_4 when v(D5)=$&half cross=1 td=41n
meas tran t_d6_4 when v(D6)=$&half cross=1 td=41n
meas tran t_d7_4 when v(D7)=$&half cross=1 td=41n
meas tran t_d8_4 when v(D8)=$&half cross=1 td=41n
meas tran t_d9_4 when v(D9)=$&half cross=1 td=41n
meas tran t_d10_4 when v(D10)=$&half cross=1 td=41n
meas tran t_d11_4 when v(D11)=$&half cross=1 td=41n
meas tran t_d12_4 when v(D12)=$&half cross=1 td=41n
meas tran t_d13_4 when v(D13)=$&half cross=1 td=41n
meas tran t_d14_4 when v(D14)=$&half cross=1 td=41n
meas tran t_d15_4 when v(D15)=$&half cross=1 td=41n
let t_in_d4 = t_d0_4
if t_d1_4 < t_in_d4
  let t_in_d4 = t_d1_4
end
if t_d2_4 < t_in_d4
  let t_in_d4 = t_d2_4
end
if t_d3_4 < t_in_d4
  let t_in_d4 = t_d3_4
end
if t_d4_4 < t_in_d4
  let t_in_d4 = t_d4_4
end
if t_d5_4 < t_in_d4
  let t_in_d4 = t_d5_4
end
if t_d6_4 < t_in_d4
  let t_in_d4 = t_d6_4
end
if t_d7_4 < t_in_d4
  let t_in_d4 = t_d7_4
end
if t_d8_4 < t_in_d4
  let t_in_d4 = t_d8_4
end
if t_d9_4 < t_in_d4
  let t_in_d4 = t_d9_4
end
if t_d10_4 < t_in_d4
  let t_in_d4 = t_d10_4
end
if t_d11_4 < t_in_d4
  let t_in_d4 = t_d11_4
end
if t_d12_4 < t_in_d4
  let t_in_d4 = t_d12_4
end
if t_d13_4 < t_in_d4
  let t_in_d4 = t_d13_4
end
if t_d14_4 < t_in_d4
  let t_in_d4 = t_d14_4
end
if t_d15_4 < t_in_d4
  let t_in_d4 = t_d15_4
end
let lead_d4 = t_clk4 - t_in_d4
meas tran t_latch_d4_0 when v(xdut.xctl.xld0.s)=$&low fall=1 td=41n
meas tran t_latch_d4_1 when v(xdut.xctl.xld1.s)=$&high rise=1 td=41n
meas tran t_latch_d4_2 when v(xdut.xctl.xld2.s)=$&low fall=1 td=41n
meas tran t_latch_d4_3 when v(xdut.xctl.xld3.s)=$&high rise=1 td=41n
meas tran t_latch_d4_4 when v(xdut.xctl.xld4.s)=$&low fall=1 td=41n
meas tran t_latch_d4_5 when v(xdut.xctl.xld5.s)=$&high rise=1 td=41n
meas tran t_latch_d4_6 when v(xdut.xctl.xld6.s)=$&low fall=1 td=41n
meas tran t_latch_d4_7 when v(xdut.xctl.xld7.s)=$&high rise=1 td=41n
meas tran t_latch_d4_8 when v(xdut.xctl.xld8.s)=$&low fall=1 td=41n
meas tran t_latch_d4_9 when v(xdut.xctl.xld9.s)=$&high rise=1 td=41n
meas tran t_latch_d4_10 when v(xdut.xctl.xld10.s)=$&low fall=1 td=41n
meas tran t_latch_d4_11 when v(xdut.xctl.xld11.s)=$&high rise=1 td=41n
meas tran t_latch_d4_12 when v(xdut.xctl.xld12.s)=$&low fall=1 td=41n
meas tran t_latch_d4_13 when v(xdut.xctl.xld13.s)=$&high rise=1 td=41n
meas tran t_latch_d4_14 when v(xdut.xctl.xld14.s)=$&low fall=1 td=41n
meas tran t_latch_d4_15 when v(xdut.xctl.xld15.s)=$&high rise=1 td=41n
let t_held_d4 = t_latch_d4_0
if t_latch_d4_1 > t_held_d4
  let t_held_d4 = t_latch_d4_1
end
if t_latch_d4_2 > t_held_d4
  let t_held_d4 = t_latch_d4_2
end
if t_latch_d4_3 > t_held_d4
  let t_held_d4 = t_latch_d4_3
end
if t_latch_d4_4 > t_held_d4
  let t_held_d4 = t_latch_d4_4
end
if t_latch_d4_5 > t_held_d4
  let t_held_d4 = t_latch_d4_5
end
if t_latch_d4_6 > t_held_d4
  let t_held_d4 = t_latch_d4_6
end
if t_latch_d4_7 > t_held_d4
  let t_held_d4 = t_latch_d4_7
end
if t_latch_d4_8 > t_held_d4
  let t_held_d4 = t_latch_d4_8
end
if t_latch_d4_9 > t_held_d4
  let t_held_d4 = t_latch_d4_9
end
if t_latch_d4_10 > t_held_d4
  let t_held_d4 = t_latch_d4_10
end
if t_latch_d4_11 > t_held_d4
  let t_held_d4 = t_latch_d4_11
end
if t_latch_d4_12 > t_held_d4
  let t_held_d4 = t_latch_d4_12
end
if t_latch_d4_13 > t_held_d4
  let t_held_d4 = t_latch_d4_13
end
if t_latch_d4_14 > t_held_d4
  let t_held_d4 = t_latch_d4_14
end
if t_latch_d4_15 > t_held_d4
  let t_held_d4 = t_latch_d4_15
end
let need_latch_d4 = t_held_d4 - t_in_d4
meas tran t_ref4_1 when v(xdut.we)=$&half rise=1 td=42n
meas tran t_decode_d4_0 when v(xdut.dn0)=$&low fall=1 td=41n
meas tran t_decode_d4_1 when v(xdut.dn1)=$&high rise=1 td=41n
meas tran t_decode_d4_2 when v(xdut.dn2)=$&low fall=1 td=41n
meas tran t_decode_d4_3 when v(xdut.dn3)=$&high rise=1 td=41n
meas tran t_decode_d4_4 when v(xdut.dn4)=$&low fall=1 td=41n
meas tran t_decode_d4_5 when v(xdut.dn5)=$&high rise=1 td=41n
meas tran t_decode_d4_6 when v(xdut.dn6)=$&low fall=1 td=41n
meas tran t_decode_d4_7 when v(xdut.dn7)=$&high rise=1 td=41n
meas tran t_decode_d4_8 when v(xdut.dn8)=$&low fall=1 td=41n
meas tran t_decode_d4_9 when v(xdut.dn9)=$&high rise=1 td=41n
meas tran t_decode_d4_10 when v(xdut.dn10)=$&low fall=1 td=41n
meas tran t_decode_d4_11 when v(xdut.dn11)=$&high rise=1 td=41n
meas tran t_decode_d4_12 when v(xdut.dn12)=$&low fall=1 td=41n
meas tran t_decode_d4_13 when v(xdut.dn13)=$&high rise=1 td=41n
meas tran t_decode_d4_14 when v(xdut.dn14)=$&low fall=1 td=41n
meas tran t_decode_d4_15 when v(xdut.dn15)=$&high rise=1 td=41n
let t_decoded_d4 = t_decode_d4_0
if t_decode_d4_1 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_1
end
if t_decode_d4_2 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_2
end
if t_decode_d4_3 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_3
end
if t_decode_d4_4 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_4
end
if t_decode_d4_5 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_5
end
if t_decode_d4_6 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_6
end
if t_decode_d4_7 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_7
end
if t_decode_d4_8 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_8
end
if t_decode_d4_9 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_9
end
if t_decode_d4_10 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_10
end
if t_decode_d4_11 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_11
end
if t_decode_d4_12 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_12
end
if t_decode_d4_13 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_13
end
if t_decode_d4_14 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_14
end
if t_decode_d4_15 > t_decoded_d4
  let t_decoded_d4 = t_decode_d4_15
end
let need_decode_d4 = (t_decoded_d4 - t_in_d4) - (t_ref4_1 - t_clk4)
meas tran t_tm_4 when v(TM)=$&half cross=1 td=41n
let t_in_tm4 = t_tm_4
let lead_tm4 = t_clk4 - t_in_tm4
meas tran t_latch_tm4_0 when v(xdut.xctl.xltm.s)=$&low fall=1 td=41n
let t_held_tm4 = t_latch_tm4_0
let need_latch_tm4 = t_held_tm4 - t_in_tm4
meas tran t_clk5 when v(CLK)=$&half rise=1 td=49n
meas tran t_a0_5 when v(A0)=$&half cross=1 td=49n
meas tran t_a1_5 when v(A1)=$&half cross=1 td=49n
meas tran t_a2_5 when v(A2)=$&half cross=1 td=49n
meas tran t_a3_5 when v(A3)=$&half cross=1 td=49n
let t_in_a5 = t_a0_5
if t_a1_5 < t_in_a5
  let t_in_a5 = t_a1_5
end
if t_a2_5 < t_in_a5
  let t_in_a5 = t_a2_5
end
if t_a3_5 < t_in_a5
  let t_in_a5 = t_a3_5
end
let lead_a5 = t_clk5 - t_in_a5
meas tran t_latch_a5_0 when v(xdut.xctl.xla0.s)=$&low fall=1 td=49n
meas tran t_latch_a5_1 when v(xdut.xctl.xla1.s)=$&low fall=1 td=49n
meas tran t_latch_a5_2 when v(xdut.xctl.xla2.s)=$&low fall=1 td=49n
meas tran t_latch_a5_3 when v(xdut.xctl.xla3.s)=$&low fall=1 td=49n
let t_held_a5 = t_latch_a5_0
if t_latch_a5_1 > t_held_a5
  let t_held_a5 = t_latch_a5_1
end
if t_latch_a5_2 > t_held_a5
  let t_held_a5 = t_latch_a5_2
end
if t_latch_a5_3 > t_held_a5
  let t_held_a5 = t_latch_a5_3
end
let need_latch_a5 = t_held_a5 - t_in_a5
meas tran t_ref5_0 when v(xdut.wlen)=$&half rise=1 td=50n
meas tran t_decode_a5_0 when v(xdut.pl0)=$&low fall=1 td=49n
meas tran t_decode_a5_1 when v(xdut.pl3)=$&high rise=1 td=49n
meas tran t_decode_a5_2 when v(xdut.a2q)=$&high rise=1 td=49n
meas tran t_decode_a5_3 when v(xdut.a2n)=$&low fall=1 td=49n
meas tran t_decode_a5_4 when v(xdut.a3q)=$&high rise=1 td=49n
meas tran t_decode_a5_5 when v(xdut.a3n)=$&low fall=1 td=49n
let t_decoded_a5 = t_decode_a5_0
if t_decode_a5_1 > t_decoded_a5
  let t_decoded_a5 = t_decode_a5_1
end
if t_decode_a5_2 > t_decoded_a5
  let t_decoded_a5 = t_decode_a5_2
end
if t_decode_a5_3 > t_decoded_a5
  let t_decoded_a5 = t_decode_a5_3
end
if t_decode_a5_4 > t_decoded_a5
  let t_decoded_a5 = t_decode_a5_4
end
if t_decode_a5_5 > t_decoded_a5
  let t_decoded_a5 = t_decode_a5_5
end
let need_decode_a5 = (t_decoded_a5 - t_in_a5) - (t_ref5_0 - t_clk5)
meas tran t_wen_5 when v(WEN)=$&half cross=1 td=48.5n
let t_in_wen5 = t_wen_5
let lead_wen5 = t_clk5 - t_in_wen5
meas tran t_latch_wen5_0 when v(xdut.xctl.xlwe.s)=$&low fall=1 td=48.5n
let t_held_wen5 = t_latch_wen5_0
let need_latch_wen5 = t_held_wen5 - t_in_wen5
meas tran t_decode_wen5_0 when v(xdut.read)=$&high rise=1 td=48.5n
let t_decoded_wen5 = t_decode_wen5_0
let need_decode_wen5 = (t_decoded_wen5 - t_in_wen5) - (t_ref5_0 - t_clk5)
meas tran t_tm_5 when v(TM)=$&half cross=1 td=49n
let t_in_tm5 = t_tm_5
let lead_tm5 = t_clk5 - t_in_tm5
meas tran t_latch_tm5_0 when v(xdut.xctl.xltm.s)=$&high rise=1 td=49n
let t_held_tm5 = t_latch_tm5_0
let need_latch_tm5 = t_held_tm5 - t_in_tm5
meas tran t_ref5_1 when v(xdut.trip)=$&half rise=1 td=50n
meas tran t_decode_tm5_0 when v(xdut.xtim.prd)=$&high rise=1 td=49n
let t_decoded_tm5 = t_decode_tm5_0
let need_decode_tm5 = (t_decoded_tm5 - t_in_tm5) - (t_ref5_1 - t_clk5)
meas tran t_clk6 when v(CLK)=$&half rise=1 td=57n
meas tran t_a0_6 when v(A0)=$&half cross=1 td=57n
meas tran t_a1_6 when v(A1)=$&half cross=1 td=57n
meas tran t_a2_6 when v(A2)=$&half cross=1 td=57n
meas tran t_a3_6 when v(A3)=$&half cross=1 td=57n
let t_in_a6 = t_a0_6
if t_a1_6 < t_in_a6
  let t_in_a6 = t_a1_6
end
if t_a2_6 < t_in_a6
  let t_in_a6 = t_a2_6
end
if t_a3_6 < t_in_a6
  let t_in_a6 = t_a3_6
end
let lead_a6 = t_clk6 - t_in_a6
meas tran t_latch_a6_0 when v(xdut.xctl.xla0.s)=$&high rise=1 td=57n
meas tran t_latch_a6_1 when v(xdut.xctl.xla1.s)=$&high rise=1 td=57n
meas tran t_latch_a6_2 when v(xdut.xctl.xla2.s)=$&high rise=1 td=57n
meas tran t_latch_a6_3 when v(xdut.xctl.xla3.s)=$&high rise=1 td=57n
let t_held_a6 = t_latch_a6_0
if t_latch_a6_1 > t_held_a6
  let t_held_a6 = t_latch_a6_1
end
if t_latch_a6_2 > t_held_a6
  let t_held_a6 = t_latch_a6_2
end
if t_latch_a6_3 > t_held_a6
  let t_held_a6 = t_latch_a6_3
end
let need_latch_a6 = t_held_a6 - t_in_a6
meas tran t_ref6_0 when v(xdut.wlen)=$&half rise=1 td=58n
meas tran t_decode_a6_0 when v(xdut.pl3)=$&low fall=1 td=57n
meas tran t_decode_a6_1 when v(xdut.pl0)=$&high rise=1 td=57n
meas tran t_decode_a6_2 when v(xdut.a2q)=$&low fall=1 td=57n
meas tran t_decode_a6_3 when v(xdut.a2n)=$&high rise=1 td=57n
meas tran t_decode_a6_4 when v(xdut.a3q)=$&low fall=1 td=57n
meas tran t_decode_a6_5 when v(xdut.a3n)=$&high rise=1 td=57n
let t_decoded_a6 = t_decode_a6_0
if t_decode_a6_1 > t_decoded_a6
  let t_decoded_a6 = t_decode_a6_1
end
if t_decode_a6_2 > t_decoded_a6
  let t_decoded_a6 = t_decode_a6_2
end
if t_decode_a6_3 > t_decoded_a6
  let t_decoded_a6 = t_decode_a6_3
end
if t_decode_a6_4 > t_decoded_a6
  let t_decoded_a6 = t_decode_a6_4
end
if t_decode_a6_5 > t_decoded_a6
  let t_decoded_a6 = t_decode_a6_5
end
let need_decode_a6 = (t_decoded_a6 - t_in_a6) - (t_ref6_0 - t_clk6)
meas tran t_tm_6 when v(TM)=$&half cross=1 td=57n
let t_in_tm6 = t_tm_6
let lead_tm6 = t_clk6 - t_in_tm6
meas tran t_latch_tm6_0 when v(xdut.xctl.xltm.s)=$&low fall=1 td=57n
let t_held_tm6 = t_latch_tm6_0
let need_latch_tm6 = t_held_tm6 - t_in_tm6
meas tran t_ref6_1 when v(xdut.trip)=$&half rise=1 td=58n
meas tran t_decode_tm6_0 when v(xdut.xtim.scr)=$&high rise=1 td=57n
meas tran t_decode_tm6_1 when v(xdut.xtim.prd)=$&low fall=1 td=57n
let t_decoded_tm6 = t_decode_tm6_0
if t_decode_tm6_1 > t_decoded_tm6
  let t_decoded_tm6 = t_decode_tm6_1
end
let need_decode_tm6 = (t_decoded_tm6 - t_in_tm6) - (t_ref6_1 - t_clk6)
meas tran t_clk7 when v(CLK)=$&half rise=1 td=65n
meas tran t_a0_7 when v(A0)=$&half cross=1 td=65n
meas tran t_a2_7 when v(A2)=$&half cross=1 td=65n
let t_in_a7 = t_a0_7
if t_a2_7 < t_in_a7
  let t_in_a7 = t_a2_7
end
let lead_a7 = t_clk7 - t_in_a7
meas tran t_latch_a7_0 when v(xdut.xctl.xla0.s)=$&low fall=1 td=65n
meas tran t_latch_a7_1 when v(xdut.xctl.xla2.s)=$&low fall=1 td=65n
let t_held_a7 = t_latch_a7_0
if t_latch_a7_1 > t_held_a7
  let t_held_a7 = t_latch_a7_1
end
let need_latch_a7 = t_held_a7 - t_in_a7
meas tran t_cen_7 when v(CEN)=$&half cross=1 td=65n
let t_in_cen7 = t_cen_7
let lead_cen7 = t_clk7 - t_in_cen7
meas tran t_latch_cen7_0 when v(xdut.xctl.xlce.s)=$&low fall=1 td=65n
let t_held_cen7 = t_latch_cen7_0
let need_latch_cen7 = t_held_cen7 - t_in_cen7
meas tran t_ref7_0 when v(xdut.xctl.clki)=$&half rise=1 td=66n
meas tran t_decode_cen7_0 when v(xdut.xctl.goen)=$&low fall=1 td=65n
let t_decoded_cen7 = t_decode_cen7_0
let need_decode_cen7 = (t_decoded_cen7 - t_in_cen7) - (t_ref7_0 - t_clk7)
meas tran t_wen_7 when v(WEN)=$&half cross=1 td=64.5n
let t_in_wen7 = t_wen_7
let lead_wen7 = t_clk7 - t_in_wen7
meas tran t_latch_wen7_0 when v(xdut.xctl.xlwe.s)=$&high rise=1 td=64.5n
let t_held_wen7 = t_latch_wen7_0
let need_latch_wen7 = t_held_wen7 - t_in_wen7
meas tran t_tm_7 when v(TM)=$&half cross=1 td=65n
let t_in_tm7 = t_tm_7
let lead_tm7 = t_clk7 - t_in_tm7
meas tran t_latch_tm7_0 when v(xdut.xctl.xltm.s)=$&high rise=1 td=65n
let t_held_tm7 = t_latch_tm7_0
let need_latch_tm7 = t_held_tm7 - t_in_tm7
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

Hokrel read bench
* access, splits, screen ratios and energy on solid and checkerboard words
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

* pin drivers, each through a 0 V current probe
VS_CLK S_CLK 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 26.0000n 0 26.1000n {vdd} 36.0000n {vdd} 36.1000n 0 41.0000n 0 41.1000n {vdd} 46.0000n {vdd} 46.1000n 0 51.0000n 0 51.1000n {vdd} 56.0000n {vdd} 56.1000n 0 61.0000n 0 61.1000n {vdd} 66.0000n {vdd} 66.1000n 0 71.0000n 0 71.1000n {vdd} 76.0000n {vdd} 76.1000n 0 86.0000n 0 86.1000n {vdd} 96.0000n {vdd} 96.1000n 0 106.0000n 0 106.1000n {vdd} 116.0000n {vdd} 116.1000n 0 121.0000n 0 121.1000n {vdd})
XB_CLK S_CLK DRV_CLK VB 0 hokrel_inv wn=3.36 wp=6.72
VPIN_CLK DRV_CLK CLK 0
VS_CEN S_CEN 0 PWL(0 0 6.0000n 0 6.1000n {vdd})
XB_CEN S_CEN DRV_CEN VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_CEN DRV_CEN CEN 0
VS_WEN S_WEN 0 PWL(0 0 51.5000n 0 51.6000n {vdd} 61.5000n {vdd} 61.6000n 0)
XB_WEN S_WEN DRV_WEN VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_WEN DRV_WEN WEN 0
VS_TM S_TM 0 PWL(0 {vdd} 41.5000n {vdd} 41.6000n 0 71.5000n 0 71.6000n {vdd})
XB_TM S_TM DRV_TM VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_TM DRV_TM TM 0
VS_SLEEP S_SLEEP 0 PWL(0 0 2.0000n 0 2.1000n {vdd})
XB_SLEEP S_SLEEP DRV_SLEEP VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_SLEEP DRV_SLEEP SLEEP 0
VS_A0 S_A0 0 PWL(0 {vdd} 6.0000n {vdd} 6.1000n 0 71.5000n 0 71.6000n {vdd} 86.5000n {vdd} 86.6000n 0 106.5000n 0 106.6000n {vdd})
XB_A0 S_A0 DRV_A0 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_A0 DRV_A0 A0 0
VS_A1 S_A1 0 PWL(0 {vdd} 6.0000n {vdd} 6.1000n 0 71.5000n 0 71.6000n {vdd} 86.5000n {vdd} 86.6000n 0 106.5000n 0 106.6000n {vdd})
XB_A1 S_A1 DRV_A1 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_A1 DRV_A1 A1 0
VS_A2 S_A2 0 PWL(0 {vdd} 6.0000n {vdd} 6.1000n 0 71.5000n 0 71.6000n {vdd} 86.5000n {vdd} 86.6000n 0 106.5000n 0 106.6000n {vdd})
XB_A2 S_A2 DRV_A2 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_A2 DRV_A2 A2 0
VS_A3 S_A3 0 PWL(0 {vdd} 6.0000n {vdd} 6.1000n 0 71.5000n 0 71.6000n {vdd} 86.5000n {vdd} 86.6000n 0 106.5000n 0 106.6000n {vdd})
XB_A3 S_A3 DRV_A3 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_A3 DRV_A3 A3 0
VS_D0 S_D0 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D0 S_D0 DRV_D0 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D0 DRV_D0 D0 0
VS_D1 S_D1 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D1 S_D1 DRV_D1 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D1 DRV_D1 D1 0
VS_D2 S_D2 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D2 S_D2 DRV_D2 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D2 DRV_D2 D2 0
VS_D3 S_D3 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D3 S_D3 DRV_D3 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D3 DRV_D3 D3 0
VS_D4 S_D4 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D4 S_D4 DRV_D4 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D4 DRV_D4 D4 0
VS_D5 S_D5 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D5 S_D5 DRV_D5 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D5 DRV_D5 D5 0
VS_D6 S_D6 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D6 S_D6 DRV_D6 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D6 DRV_D6 D6 0
VS_D7 S_D7 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D7 S_D7 DRV_D7 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D7 DRV_D7 D7 0
VS_D8 S_D8 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D8 S_D8 DRV_D8 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D8 DRV_D8 D8 0
VS_D9 S_D9 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D9 S_D9 DRV_D9 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D9 DRV_D9 D9 0
VS_D10 S_D10 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D10 S_D10 DRV_D10 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D10 DRV_D10 D10 0
VS_D11 S_D11 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D11 S_D11 DRV_D11 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D11 DRV_D11 D11 0
VS_D12 S_D12 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D12 S_D12 DRV_D12 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D12 DRV_D12 D12 0
VS_D13 S_D13 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D13 S_D13 DRV_D13 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D13 DRV_D13 D13 0
VS_D14 S_D14 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D14 S_D14 DRV_D14 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D14 DRV_D14 D14 0
VS_D15 S_D15 0 PWL(0 {vdd} 51.5000n {vdd} 51.6000n 0 61.5000n 0 61.6000n {vdd})
XB_D15 S_D15 DRV_D15 VB 0 hokrel_inv wn=0.84 wp=1.68
VPIN_D15 DRV_D15 D15 0

* deep sleep start
.ic v(xdut.vvdd)=0 v(xdut.xhdr.slq)={vdd} v(xdut.xhdr.slqb)=0 v(xdut.xhdr.rdq)=0 v(xdut.xhdr.rdqn)={vdd} v(xdut.xdo0.qt)=0
+ v(xdut.xdo0.qb)={vdd} v(xdut.xdo1.qt)={vdd} v(xdut.xdo1.qb)=0 v(xdut.xdo2.qt)=0 v(xdut.xdo2.qb)={vdd} v(xdut.xdo3.qt)={vdd}
+ v(xdut.xdo3.qb)=0 v(xdut.xdo4.qt)=0 v(xdut.xdo4.qb)={vdd} v(xdut.xdo5.qt)={vdd} v(xdut.xdo5.qb)=0 v(xdut.xdo6.qt)=0
+ v(xdut.xdo6.qb)={vdd} v(xdut.xdo7.qt)={vdd} v(xdut.xdo7.qb)=0 v(xdut.xdo8.qt)=0 v(xdut.xdo8.qb)={vdd} v(xdut.xdo9.qt)={vdd}
+ v(xdut.xdo9.qb)=0 v(xdut.xdo10.qt)=0 v(xdut.xdo10.qb)={vdd} v(xdut.xdo11.qt)={vdd} v(xdut.xdo11.qb)=0 v(xdut.xdo12.qt)=0
+ v(xdut.xdo12.qb)={vdd} v(xdut.xdo13.qt)={vdd} v(xdut.xdo13.qb)=0 v(xdut.xdo14.qt)=0 v(xdut.xdo14.qb)={vdd} v(xdut.xdo15.qt)={vdd}
+ v(xdut.xdo15.qb)=0 v(xdut.xcol15.xc0_q)=0 v(xdut.xcol15.xc0_qb)={vdd} v(xdut.xcol15.xc1_q)=0 v(xdut.xcol15.xc1_qb)={vdd} v(xdut.xcol15.xc2_q)=0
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

.save v(VDD) i(VDDS) v(CLK) v(xdut.wl15) v(xdut.sae) v(xdut.rbl) v(xdut.xcol15.bl) v(xdut.xcol15.blb)
.save v(xdut.st15) v(xdut.sc15) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5)
.save v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
.save v(Q14) v(Q15) i(VPIN_CLK) i(VPIN_CEN) i(VPIN_WEN) i(VPIN_TM) i(VPIN_SLEEP) i(VPIN_A0)
.save i(VPIN_A1) i(VPIN_A2) i(VPIN_A3) i(VPIN_D0) i(VPIN_D1) i(VPIN_D2) i(VPIN_D3) i(VPIN_D4)
.save i(VPIN_D5) i(VPIN_D6) i(VPIN_D7) i(VPIN_D8) i(VPIN_D9) i(VPIN_D10) i(VPIN_D11) i(VPIN_D12)
.save i(VPIN_D13) i(VPIN_D14) i(VPIN_D15)

.tran 20p 116.2n

.control
set num_threads=1
run
meas tran vsup find v(VDD) at=1n
let half = vsup/2
wrdata read_waves.txt v(CLK) v(xdut.wl15) v(xdut.sae) v(xdut.rbl) v(xdut.xcol15.bl) v(xdut.xcol15.blb) v(xdut.st15) v(xdut.sc15) v(Q15)
compose check_at values 35.5e-9 45.5e-9 55.5e-9 65.5e-9 75.5e-9 95.5e-9 115.5e-9
compose check_even values 1 1 1 1 1 0 1
compose check_odd values 0 0 0 0 1 0 1
let bad = 0
foreach check 0 1 2 3 4 5 6
  let at = check_at[$check]
  foreach bit 0 2 4 6 8 10 12 14
    meas tran q{$check}_$bit find v(Q$bit) at=$&at
    let bad = bad + abs((q{$check}_$bit gt half) - check_even[$check])
  end
  foreach bit 1 3 5 7 9 11 13 15
    meas tran q{$check}_$bit find v(Q$bit) at=$&at
    let bad = bad + abs((q{$check}_$bit gt half) - check_odd[$check])
  end
end
foreach pin clk cen wen tm sleep a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  let into_$pin = (i(vpin_$pin) + abs(i(vpin_$pin))) / 2
end
let rbl_min = vsup
let access_solid = 0
let charge_solid = 0
let pins_solid = 0
foreach read 76 96
  let start = $read * 1e-9
  let clock_from = start - 1e-9
  let stop = start + 20e-9
  meas tran clk_solid{$read} when v(CLK)=$&half rise=1 td=$&clock_from
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q_solid{$read}_$bit when v(Q$bit)=$&half cross=1 td=$&start
    let delay = q_solid{$read}_$bit - clk_solid{$read}
    if delay > access_solid
      let access_solid = delay
    end
  end
  meas tran supply_solid{$read} integ i(VDDS) from=$&start to=$&stop
  let charge_solid = charge_solid - supply_solid{$read}
  foreach pin clk cen wen tm sleep a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
    meas tran pin_solid{$read}_$pin integ into_$pin from=$&start to=$&stop
    let pins_solid = pins_solid + pin_solid{$read}_$pin
  end
  meas tran rbl_solid{$read} min v(xdut.rbl) from=$&start to=$&stop
  let rbl_read = rbl_solid{$read}
  if rbl_read < rbl_min
    let rbl_min = rbl_read
  end
end
let access_checker = 0
let charge_checker = 0
let pins_checker = 0
foreach read 16
  let start = $read * 1e-9
  let clock_from = start - 1e-9
  let stop = start + 20e-9
  meas tran clk_checker{$read} when v(CLK)=$&half rise=1 td=$&clock_from
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q_checker{$read}_$bit when v(Q$bit)=$&half cross=1 td=$&start
    let delay = q_checker{$read}_$bit - clk_checker{$read}
    if delay > access_checker
      let access_checker = delay
    end
  end
  meas tran supply_checker{$read} integ i(VDDS) from=$&start to=$&stop
  let charge_checker = charge_checker - supply_checker{$read}
  foreach pin clk cen wen tm sleep a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
    meas tran pin_checker{$read}_$pin integ into_$pin from=$&start to=$&stop
    let pins_checker = pins_checker + pin_checker{$read}_$pin
  end
  meas tran rbl_checker{$read} min v(xdut.rbl) from=$&start to=$&stop
  let rbl_read = rbl_checker{$read}
  if rbl_read < rbl_min
    let rbl_min = rbl_read
  end
end
meas tran high_screen_solid find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=66n
meas tran low_screen_solid find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=66n
let split_screen_solid = high_screen_solid - low_screen_solid
meas tran high_sa_screen_solid find v(xdut.st15) when v(xdut.sae)=$&half rise=1 td=66n
meas tran low_sa_screen_solid find v(xdut.sc15) when v(xdut.sae)=$&half rise=1 td=66n
let split_sa_screen_solid = high_sa_screen_solid - low_sa_screen_solid
meas tran high_production_solid find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=96n
meas tran low_production_solid find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=96n
let split_production_solid = high_production_solid - low_production_solid
meas tran high_sa_production_solid find v(xdut.st15) when v(xdut.sae)=$&half rise=1 td=96n
meas tran low_sa_production_solid find v(xdut.sc15) when v(xdut.sae)=$&half rise=1 td=96n
let split_sa_production_solid = high_sa_production_solid - low_sa_production_solid
meas tran high_production_checker find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=16n
meas tran low_production_checker find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=16n
let split_production_checker = high_production_checker - low_production_checker
meas tran high_sa_production_checker find v(xdut.sc15) when v(xdut.sae)=$&half rise=1 td=16n
meas tran low_sa_production_checker find v(xdut.st15) when v(xdut.sae)=$&half rise=1 td=16n
let split_sa_production_checker = high_sa_production_checker - low_sa_production_checker
meas tran high_screen_checker find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=46n
meas tran low_screen_checker find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=46n
let split_screen_checker = high_screen_checker - low_screen_checker
meas tran high_sa_screen_checker find v(xdut.sc15) when v(xdut.sae)=$&half rise=1 td=46n
meas tran low_sa_screen_checker find v(xdut.st15) when v(xdut.sae)=$&half rise=1 td=46n
let split_sa_screen_checker = high_sa_screen_checker - low_sa_screen_checker
if bad = 0
  let access_solid_ns = access_solid * 1e9
  let split_solid_mv = split_production_solid * 1000
  let ratio_solid_pct = 100 * split_screen_solid / split_production_solid
  let split_sa_solid_mv = split_sa_production_solid * 1000
  let ratio_sa_solid_pct = 100 * split_sa_screen_solid / split_sa_production_solid
  let energy_core_solid_pj = charge_solid * vsup * 1e12 / 2
  let energy_pins_solid_pj = pins_solid * vsup * 1e12 / 2
  let energy_solid_pj = energy_core_solid_pj + energy_pins_solid_pj
  let access_checker_ns = access_checker * 1e9
  let split_checker_mv = split_production_checker * 1000
  let ratio_checker_pct = 100 * split_screen_checker / split_production_checker
  let split_sa_checker_mv = split_sa_production_checker * 1000
  let ratio_sa_checker_pct = 100 * split_sa_screen_checker / split_sa_production_checker
  let energy_core_checker_pj = charge_checker * vsup * 1e12 / 1
  let energy_pins_checker_pj = pins_checker * vsup * 1e12 / 1
  let energy_checker_pj = energy_core_checker_pj + energy_pins_checker_pj
  let access_ns = access_solid_ns
  if access_checker_ns > access_solid_ns
    let access_ns = access_checker_ns
  end
  let split_mv = split_solid_mv
  if split_checker_mv < split_solid_mv
    let split_mv = split_checker_mv
  end
  let split_sa_mv = split_sa_solid_mv
  if split_sa_checker_mv < split_sa_solid_mv
    let split_sa_mv = split_sa_checker_mv
  end
  let ratio_pct = ratio_solid_pct
  if abs(ratio_checker_pct - 60) > abs(ratio_solid_pct - 60)
    let ratio_pct = ratio_checker_pct
  end
  let ratio_sa_pct = ratio_sa_solid_pct
  if abs(ratio_sa_checker_pct - 60) > abs(ratio_sa_solid_pct - 60)
    let ratio_sa_pct = ratio_sa_checker_pct
  end
  let energy_pj = energy_solid_pj
  if energy_checker_pj > energy_solid_pj
    let energy_pj = energy_checker_pj
  end
  let energy_core_pj = energy_core_solid_pj
  let energy_pins_pj = energy_pins_solid_pj
  if energy_checker_pj > energy_solid_pj
    let energy_core_pj = energy_core_checker_pj
    let energy_pins_pj = energy_pins_checker_pj
  end
  let rbl_min_mv = rbl_min * 1000
  print access_ns
  print split_mv
  print split_sa_mv
  print ratio_pct
  print ratio_sa_pct
  print energy_pj
  print energy_core_pj
  print energy_pins_pj
  print access_solid_ns
  print split_solid_mv
  print ratio_solid_pct
  print split_sa_solid_mv
  print ratio_sa_solid_pct
  print energy_solid_pj
  print access_checker_ns
  print split_checker_mv
  print ratio_checker_pct
  print split_sa_checker_mv
  print ratio_sa_checker_pct
  print energy_checker_pj
  let cap_clk_ff = (pin_solid76_clk + pin_solid96_clk) / (2 * vsup) * 1e15
  print cap_clk_ff
  let cap_address_ff = (pin_solid76_a0 + pin_solid96_a0) / (1 * vsup) * 1e15
  print cap_address_ff
  print rbl_min_mv
else
  echo read data wrong in $&bad bits
end
quit
.endc
.end

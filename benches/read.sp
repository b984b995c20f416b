Hokrel read bench
* access, bitline and amplifier split, screen ratio and energy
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

* pin drivers
VS_CLK S_CLK 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 21.0000n 0 21.1000n {vdd} 26.0000n {vdd} 26.1000n 0 31.0000n 0 31.1000n {vdd} 36.0000n {vdd} 36.1000n 0 46.0000n 0 46.1000n {vdd} 56.0000n {vdd} 56.1000n 0 66.0000n 0 66.1000n {vdd} 76.0000n {vdd} 76.1000n 0 81.0000n 0 81.1000n {vdd})
XB_CLK S_CLK CLK VB 0 hokrel_inv wn=3.36 wp=6.72
VS_CEN S_CEN 0 PWL(0 0 11.0000n 0 11.1000n {vdd})
XB_CEN S_CEN CEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_WEN S_WEN 0 PWL(0 0 11.0000n 0 11.1000n {vdd} 21.5000n {vdd} 21.6000n 0)
XB_WEN S_WEN WEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_TM S_TM 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd} 66.5000n {vdd} 66.6000n 0)
XB_TM S_TM TM VB 0 hokrel_inv wn=0.84 wp=1.68
VS_SLEEP S_SLEEP 0 PWL(0 0 2.0000n 0 2.1000n {vdd})
XB_SLEEP S_SLEEP SLEEP VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A0 S_A0 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd} 31.5000n {vdd} 31.6000n 0 46.5000n 0 46.6000n {vdd} 66.5000n {vdd} 66.6000n 0)
XB_A0 S_A0 A0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A1 S_A1 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd} 31.5000n {vdd} 31.6000n 0 46.5000n 0 46.6000n {vdd} 66.5000n {vdd} 66.6000n 0)
XB_A1 S_A1 A1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A2 S_A2 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd} 31.5000n {vdd} 31.6000n 0 46.5000n 0 46.6000n {vdd} 66.5000n {vdd} 66.6000n 0)
XB_A2 S_A2 A2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A3 S_A3 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd} 31.5000n {vdd} 31.6000n 0 46.5000n 0 46.6000n {vdd} 66.5000n {vdd} 66.6000n 0)
XB_A3 S_A3 A3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D0 S_D0 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D0 S_D0 D0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D1 S_D1 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D1 S_D1 D1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D2 S_D2 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D2 S_D2 D2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D3 S_D3 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D3 S_D3 D3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D4 S_D4 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D4 S_D4 D4 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D5 S_D5 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D5 S_D5 D5 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D6 S_D6 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D6 S_D6 D6 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D7 S_D7 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D7 S_D7 D7 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D8 S_D8 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D8 S_D8 D8 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D9 S_D9 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D9 S_D9 D9 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D10 S_D10 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D10 S_D10 D10 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D11 S_D11 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D11 S_D11 D11 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D12 S_D12 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D12 S_D12 D12 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D13 S_D13 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D13 S_D13 D13 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D14 S_D14 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D14 S_D14 D14 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D15 S_D15 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 21.5000n 0 21.6000n {vdd})
XB_D15 S_D15 D15 VB 0 hokrel_inv wn=0.84 wp=1.68

* deep sleep start
.ic v(xdut.vvdd)=0 v(xdut.xhdr.slq)={vdd} v(xdut.xhdr.slqb)=0 v(xdut.xhdr.rdq)=0 v(xdut.xhdr.rdqn)={vdd} v(xdut.xdo0.qt)={vdd}
+ v(xdut.xdo0.qb)=0 v(xdut.xdo1.qt)={vdd} v(xdut.xdo1.qb)=0 v(xdut.xdo2.qt)={vdd} v(xdut.xdo2.qb)=0 v(xdut.xdo3.qt)={vdd}
+ v(xdut.xdo3.qb)=0 v(xdut.xdo4.qt)={vdd} v(xdut.xdo4.qb)=0 v(xdut.xdo5.qt)={vdd} v(xdut.xdo5.qb)=0 v(xdut.xdo6.qt)={vdd}
+ v(xdut.xdo6.qb)=0 v(xdut.xdo7.qt)={vdd} v(xdut.xdo7.qb)=0 v(xdut.xdo8.qt)={vdd} v(xdut.xdo8.qb)=0 v(xdut.xdo9.qt)={vdd}
+ v(xdut.xdo9.qb)=0 v(xdut.xdo10.qt)={vdd} v(xdut.xdo10.qb)=0 v(xdut.xdo11.qt)={vdd} v(xdut.xdo11.qb)=0 v(xdut.xdo12.qt)={vdd}
+ v(xdut.xdo12.qb)=0 v(xdut.xdo13.qt)={vdd} v(xdut.xdo13.qb)=0 v(xdut.xdo14.qt)={vdd} v(xdut.xdo14.qb)=0 v(xdut.xdo15.qt)={vdd}
+ v(xdut.xdo15.qb)=0 v(xdut.xcol15.xc0.q)=0 v(xdut.xcol15.xc0.qb)={vdd} v(xdut.xcol15.xc1.q)=0 v(xdut.xcol15.xc1.qb)={vdd} v(xdut.xcol15.xc2.q)=0
+ v(xdut.xcol15.xc2.qb)={vdd} v(xdut.xcol15.xc3.q)=0 v(xdut.xcol15.xc3.qb)={vdd} v(xdut.xcol15.xc4.q)=0 v(xdut.xcol15.xc4.qb)={vdd} v(xdut.xcol15.xc5.q)=0
+ v(xdut.xcol15.xc5.qb)={vdd} v(xdut.xcol15.xc6.q)=0 v(xdut.xcol15.xc6.qb)={vdd} v(xdut.xcol15.xc7.q)=0 v(xdut.xcol15.xc7.qb)={vdd} v(xdut.xcol15.xc8.q)=0
+ v(xdut.xcol15.xc8.qb)={vdd} v(xdut.xcol15.xc9.q)=0 v(xdut.xcol15.xc9.qb)={vdd} v(xdut.xcol15.xc10.q)=0 v(xdut.xcol15.xc10.qb)={vdd} v(xdut.xcol15.xc11.q)=0
+ v(xdut.xcol15.xc11.qb)={vdd} v(xdut.xcol15.xc12.q)=0 v(xdut.xcol15.xc12.qb)={vdd} v(xdut.xcol15.xc13.q)=0 v(xdut.xcol15.xc13.qb)={vdd} v(xdut.xcol15.xc14.q)=0
+ v(xdut.xcol15.xc14.qb)={vdd} v(xdut.xcol15.xc15.q)=0 v(xdut.xcol15.xc15.qb)={vdd} v(xdut.xcol0.xc15.q)=0 v(xdut.xcol0.xc15.qb)={vdd} v(xdut.xcol1.xc15.q)=0
+ v(xdut.xcol1.xc15.qb)={vdd} v(xdut.xcol2.xc15.q)=0 v(xdut.xcol2.xc15.qb)={vdd} v(xdut.xcol3.xc15.q)=0 v(xdut.xcol3.xc15.qb)={vdd} v(xdut.xcol4.xc15.q)=0
+ v(xdut.xcol4.xc15.qb)={vdd} v(xdut.xcol5.xc15.q)=0 v(xdut.xcol5.xc15.qb)={vdd} v(xdut.xcol6.xc15.q)=0 v(xdut.xcol6.xc15.qb)={vdd} v(xdut.xcol7.xc15.q)=0
+ v(xdut.xcol7.xc15.qb)={vdd} v(xdut.xcol8.xc15.q)=0 v(xdut.xcol8.xc15.qb)={vdd} v(xdut.xcol9.xc15.q)=0 v(xdut.xcol9.xc15.qb)={vdd} v(xdut.xcol10.xc15.q)=0
+ v(xdut.xcol10.xc15.qb)={vdd} v(xdut.xcol11.xc15.q)=0 v(xdut.xcol11.xc15.qb)={vdd} v(xdut.xcol12.xc15.q)=0 v(xdut.xcol12.xc15.qb)={vdd} v(xdut.xcol13.xc15.q)=0
+ v(xdut.xcol13.xc15.qb)={vdd} v(xdut.xcol14.xc15.q)=0 v(xdut.xcol14.xc15.qb)={vdd}

.save v(VDD) v(CLK) v(xdut.sae) v(xdut.xcol15.bl) v(xdut.xcol15.blb) v(xdut.st15) v(xdut.sc15) i(VDDS)
.save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
.save v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)

.tran 20p 81.5n

.control
set num_threads=1
run
meas tran vsup find v(VDD) at=1n
let half = vsup/2
let bad = 0
meas tran qa_0 find v(Q0) at=35.5n
meas tran qa_1 find v(Q1) at=35.5n
meas tran qa_2 find v(Q2) at=35.5n
meas tran qa_3 find v(Q3) at=35.5n
meas tran qa_4 find v(Q4) at=35.5n
meas tran qa_5 find v(Q5) at=35.5n
meas tran qa_6 find v(Q6) at=35.5n
meas tran qa_7 find v(Q7) at=35.5n
meas tran qa_8 find v(Q8) at=35.5n
meas tran qa_9 find v(Q9) at=35.5n
meas tran qa_10 find v(Q10) at=35.5n
meas tran qa_11 find v(Q11) at=35.5n
meas tran qa_12 find v(Q12) at=35.5n
meas tran qa_13 find v(Q13) at=35.5n
meas tran qa_14 find v(Q14) at=35.5n
meas tran qa_15 find v(Q15) at=35.5n
if qa_0 > half
  let bad = bad + 1
end
if qa_1 > half
  let bad = bad + 1
end
if qa_2 > half
  let bad = bad + 1
end
if qa_3 > half
  let bad = bad + 1
end
if qa_4 > half
  let bad = bad + 1
end
if qa_5 > half
  let bad = bad + 1
end
if qa_6 > half
  let bad = bad + 1
end
if qa_7 > half
  let bad = bad + 1
end
if qa_8 > half
  let bad = bad + 1
end
if qa_9 > half
  let bad = bad + 1
end
if qa_10 > half
  let bad = bad + 1
end
if qa_11 > half
  let bad = bad + 1
end
if qa_12 > half
  let bad = bad + 1
end
if qa_13 > half
  let bad = bad + 1
end
if qa_14 > half
  let bad = bad + 1
end
if qa_15 > half
  let bad = bad + 1
end
meas tran qb_0 find v(Q0) at=55.5n
meas tran qb_1 find v(Q1) at=55.5n
meas tran qb_2 find v(Q2) at=55.5n
meas tran qb_3 find v(Q3) at=55.5n
meas tran qb_4 find v(Q4) at=55.5n
meas tran qb_5 find v(Q5) at=55.5n
meas tran qb_6 find v(Q6) at=55.5n
meas tran qb_7 find v(Q7) at=55.5n
meas tran qb_8 find v(Q8) at=55.5n
meas tran qb_9 find v(Q9) at=55.5n
meas tran qb_10 find v(Q10) at=55.5n
meas tran qb_11 find v(Q11) at=55.5n
meas tran qb_12 find v(Q12) at=55.5n
meas tran qb_13 find v(Q13) at=55.5n
meas tran qb_14 find v(Q14) at=55.5n
meas tran qb_15 find v(Q15) at=55.5n
if qb_0 < half
  let bad = bad + 1
end
if qb_1 < half
  let bad = bad + 1
end
if qb_2 < half
  let bad = bad + 1
end
if qb_3 < half
  let bad = bad + 1
end
if qb_4 < half
  let bad = bad + 1
end
if qb_5 < half
  let bad = bad + 1
end
if qb_6 < half
  let bad = bad + 1
end
if qb_7 < half
  let bad = bad + 1
end
if qb_8 < half
  let bad = bad + 1
end
if qb_9 < half
  let bad = bad + 1
end
if qb_10 < half
  let bad = bad + 1
end
if qb_11 < half
  let bad = bad + 1
end
if qb_12 < half
  let bad = bad + 1
end
if qb_13 < half
  let bad = bad + 1
end
if qb_14 < half
  let bad = bad + 1
end
if qb_15 < half
  let bad = bad + 1
end
meas tran qc_0 find v(Q0) at=75.5n
meas tran qc_1 find v(Q1) at=75.5n
meas tran qc_2 find v(Q2) at=75.5n
meas tran qc_3 find v(Q3) at=75.5n
meas tran qc_4 find v(Q4) at=75.5n
meas tran qc_5 find v(Q5) at=75.5n
meas tran qc_6 find v(Q6) at=75.5n
meas tran qc_7 find v(Q7) at=75.5n
meas tran qc_8 find v(Q8) at=75.5n
meas tran qc_9 find v(Q9) at=75.5n
meas tran qc_10 find v(Q10) at=75.5n
meas tran qc_11 find v(Q11) at=75.5n
meas tran qc_12 find v(Q12) at=75.5n
meas tran qc_13 find v(Q13) at=75.5n
meas tran qc_14 find v(Q14) at=75.5n
meas tran qc_15 find v(Q15) at=75.5n
if qc_0 > half
  let bad = bad + 1
end
if qc_1 > half
  let bad = bad + 1
end
if qc_2 > half
  let bad = bad + 1
end
if qc_3 > half
  let bad = bad + 1
end
if qc_4 > half
  let bad = bad + 1
end
if qc_5 > half
  let bad = bad + 1
end
if qc_6 > half
  let bad = bad + 1
end
if qc_7 > half
  let bad = bad + 1
end
if qc_8 > half
  let bad = bad + 1
end
if qc_9 > half
  let bad = bad + 1
end
if qc_10 > half
  let bad = bad + 1
end
if qc_11 > half
  let bad = bad + 1
end
if qc_12 > half
  let bad = bad + 1
end
if qc_13 > half
  let bad = bad + 1
end
if qc_14 > half
  let bad = bad + 1
end
if qc_15 > half
  let bad = bad + 1
end
meas tran qd_0 find v(Q0) at=81.4n
meas tran qd_1 find v(Q1) at=81.4n
meas tran qd_2 find v(Q2) at=81.4n
meas tran qd_3 find v(Q3) at=81.4n
meas tran qd_4 find v(Q4) at=81.4n
meas tran qd_5 find v(Q5) at=81.4n
meas tran qd_6 find v(Q6) at=81.4n
meas tran qd_7 find v(Q7) at=81.4n
meas tran qd_8 find v(Q8) at=81.4n
meas tran qd_9 find v(Q9) at=81.4n
meas tran qd_10 find v(Q10) at=81.4n
meas tran qd_11 find v(Q11) at=81.4n
meas tran qd_12 find v(Q12) at=81.4n
meas tran qd_13 find v(Q13) at=81.4n
meas tran qd_14 find v(Q14) at=81.4n
meas tran qd_15 find v(Q15) at=81.4n
if qd_0 < half
  let bad = bad + 1
end
if qd_1 < half
  let bad = bad + 1
end
if qd_2 < half
  let bad = bad + 1
end
if qd_3 < half
  let bad = bad + 1
end
if qd_4 < half
  let bad = bad + 1
end
if qd_5 < half
  let bad = bad + 1
end
if qd_6 < half
  let bad = bad + 1
end
if qd_7 < half
  let bad = bad + 1
end
if qd_8 < half
  let bad = bad + 1
end
if qd_9 < half
  let bad = bad + 1
end
if qd_10 < half
  let bad = bad + 1
end
if qd_11 < half
  let bad = bad + 1
end
if qd_12 < half
  let bad = bad + 1
end
if qd_13 < half
  let bad = bad + 1
end
if qd_14 < half
  let bad = bad + 1
end
if qd_15 < half
  let bad = bad + 1
end
meas tran t_clk1 when v(CLK)=$&half rise=1 td=35n
meas tran t_q1_0 when v(Q0)=$&half cross=1 td=36n
let d_q1_0 = t_q1_0 - t_clk1
meas tran t_q1_1 when v(Q1)=$&half cross=1 td=36n
let d_q1_1 = t_q1_1 - t_clk1
meas tran t_q1_2 when v(Q2)=$&half cross=1 td=36n
let d_q1_2 = t_q1_2 - t_clk1
meas tran t_q1_3 when v(Q3)=$&half cross=1 td=36n
let d_q1_3 = t_q1_3 - t_clk1
meas tran t_q1_4 when v(Q4)=$&half cross=1 td=36n
let d_q1_4 = t_q1_4 - t_clk1
meas tran t_q1_5 when v(Q5)=$&half cross=1 td=36n
let d_q1_5 = t_q1_5 - t_clk1
meas tran t_q1_6 when v(Q6)=$&half cross=1 td=36n
let d_q1_6 = t_q1_6 - t_clk1
meas tran t_q1_7 when v(Q7)=$&half cross=1 td=36n
let d_q1_7 = t_q1_7 - t_clk1
meas tran t_q1_8 when v(Q8)=$&half cross=1 td=36n
let d_q1_8 = t_q1_8 - t_clk1
meas tran t_q1_9 when v(Q9)=$&half cross=1 td=36n
let d_q1_9 = t_q1_9 - t_clk1
meas tran t_q1_10 when v(Q10)=$&half cross=1 td=36n
let d_q1_10 = t_q1_10 - t_clk1
meas tran t_q1_11 when v(Q11)=$&half cross=1 td=36n
let d_q1_11 = t_q1_11 - t_clk1
meas tran t_q1_12 when v(Q12)=$&half cross=1 td=36n
let d_q1_12 = t_q1_12 - t_clk1
meas tran t_q1_13 when v(Q13)=$&half cross=1 td=36n
let d_q1_13 = t_q1_13 - t_clk1
meas tran t_q1_14 when v(Q14)=$&half cross=1 td=36n
let d_q1_14 = t_q1_14 - t_clk1
meas tran t_q1_15 when v(Q15)=$&half cross=1 td=36n
let d_q1_15 = t_q1_15 - t_clk1
meas tran t_clk2 when v(CLK)=$&half rise=1 td=55n
meas tran t_q2_0 when v(Q0)=$&half cross=1 td=56n
let d_q2_0 = t_q2_0 - t_clk2
meas tran t_q2_1 when v(Q1)=$&half cross=1 td=56n
let d_q2_1 = t_q2_1 - t_clk2
meas tran t_q2_2 when v(Q2)=$&half cross=1 td=56n
let d_q2_2 = t_q2_2 - t_clk2
meas tran t_q2_3 when v(Q3)=$&half cross=1 td=56n
let d_q2_3 = t_q2_3 - t_clk2
meas tran t_q2_4 when v(Q4)=$&half cross=1 td=56n
let d_q2_4 = t_q2_4 - t_clk2
meas tran t_q2_5 when v(Q5)=$&half cross=1 td=56n
let d_q2_5 = t_q2_5 - t_clk2
meas tran t_q2_6 when v(Q6)=$&half cross=1 td=56n
let d_q2_6 = t_q2_6 - t_clk2
meas tran t_q2_7 when v(Q7)=$&half cross=1 td=56n
let d_q2_7 = t_q2_7 - t_clk2
meas tran t_q2_8 when v(Q8)=$&half cross=1 td=56n
let d_q2_8 = t_q2_8 - t_clk2
meas tran t_q2_9 when v(Q9)=$&half cross=1 td=56n
let d_q2_9 = t_q2_9 - t_clk2
meas tran t_q2_10 when v(Q10)=$&half cross=1 td=56n
let d_q2_10 = t_q2_10 - t_clk2
meas tran t_q2_11 when v(Q11)=$&half cross=1 td=56n
let d_q2_11 = t_q2_11 - t_clk2
meas tran t_q2_12 when v(Q12)=$&half cross=1 td=56n
let d_q2_12 = t_q2_12 - t_clk2
meas tran t_q2_13 when v(Q13)=$&half cross=1 td=56n
let d_q2_13 = t_q2_13 - t_clk2
meas tran t_q2_14 when v(Q14)=$&half cross=1 td=56n
let d_q2_14 = t_q2_14 - t_clk2
meas tran t_q2_15 when v(Q15)=$&half cross=1 td=56n
let d_q2_15 = t_q2_15 - t_clk2
let worst = d_q1_0
if d_q1_1 > worst
  let worst = d_q1_1
end
if d_q1_2 > worst
  let worst = d_q1_2
end
if d_q1_3 > worst
  let worst = d_q1_3
end
if d_q1_4 > worst
  let worst = d_q1_4
end
if d_q1_5 > worst
  let worst = d_q1_5
end
if d_q1_6 > worst
  let worst = d_q1_6
end
if d_q1_7 > worst
  let worst = d_q1_7
end
if d_q1_8 > worst
  let worst = d_q1_8
end
if d_q1_9 > worst
  let worst = d_q1_9
end
if d_q1_10 > worst
  let worst = d_q1_10
end
if d_q1_11 > worst
  let worst = d_q1_11
end
if d_q1_12 > worst
  let worst = d_q1_12
end
if d_q1_13 > worst
  let worst = d_q1_13
end
if d_q1_14 > worst
  let worst = d_q1_14
end
if d_q1_15 > worst
  let worst = d_q1_15
end
if d_q2_0 > worst
  let worst = d_q2_0
end
if d_q2_1 > worst
  let worst = d_q2_1
end
if d_q2_2 > worst
  let worst = d_q2_2
end
if d_q2_3 > worst
  let worst = d_q2_3
end
if d_q2_4 > worst
  let worst = d_q2_4
end
if d_q2_5 > worst
  let worst = d_q2_5
end
if d_q2_6 > worst
  let worst = d_q2_6
end
if d_q2_7 > worst
  let worst = d_q2_7
end
if d_q2_8 > worst
  let worst = d_q2_8
end
if d_q2_9 > worst
  let worst = d_q2_9
end
if d_q2_10 > worst
  let worst = d_q2_10
end
if d_q2_11 > worst
  let worst = d_q2_11
end
if d_q2_12 > worst
  let worst = d_q2_12
end
if d_q2_13 > worst
  let worst = d_q2_13
end
if d_q2_14 > worst
  let worst = d_q2_14
end
if d_q2_15 > worst
  let worst = d_q2_15
end
meas tran bl_prod find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=36n
meas tran blb_prod find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=36n
meas tran st_prod find v(xdut.st15) when v(xdut.sae)=$&half rise=1 td=36n
meas tran sc_prod find v(xdut.sc15) when v(xdut.sae)=$&half rise=1 td=36n
meas tran bl_screen find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=76n
meas tran blb_screen find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=76n
meas tran st_screen find v(xdut.st15) when v(xdut.sae)=$&half rise=1 td=76n
meas tran sc_screen find v(xdut.sc15) when v(xdut.sae)=$&half rise=1 td=76n
meas tran charge integ i(VDDS) from=36n to=76n
if bad = 0
  let access_ns = worst * 1e9
  let split_mv = (bl_prod - blb_prod) * 1000
  let ratio_pct = 100 * (bl_screen - blb_screen) / (bl_prod - blb_prod)
  let split_sa_mv = (st_prod - sc_prod) * 1000
  let ratio_sa_pct = 100 * (st_screen - sc_screen) / (st_prod - sc_prod)
  let energy_pj = -charge * vsup * 1e12 / 2
  print access_ns
  print split_mv
  print ratio_pct
  print split_sa_mv
  print ratio_sa_pct
  print energy_pj
else
  echo read data wrong in $&bad bits
end
quit
.endc
.end

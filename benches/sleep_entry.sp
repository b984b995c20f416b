Hokrel sleep entry bench
* SLEEP rises at offset ns from a write's clock edge, inverse word stored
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

.param offset=0.3

* the offset as a node, to check the SLEEP step against it
VOFFSET OFFSET 0 {offset}

* pin drivers
VS_CLK S_CLK 0 PWL(0 {vdd} 14.0000n {vdd} 14.1000n 0 19.0000n 0 19.1000n {vdd})
XB_CLK S_CLK CLK VB 0 hokrel_inv wn=3.36 wp=6.72
VS_CEN S_CEN 0 PWL(0 0 9.0000n 0 9.1000n {vdd})
XB_CEN S_CEN CEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_WEN S_WEN 0 PWL(0 0 9.0000n 0 9.1000n {vdd})
XB_WEN S_WEN WEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_TM S_TM 0 PWL(0 {vdd})
XB_TM S_TM TM VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A0 S_A0 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_A0 S_A0 A0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A1 S_A1 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_A1 S_A1 A1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A2 S_A2 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_A2 S_A2 A2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A3 S_A3 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_A3 S_A3 A3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D0 S_D0 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_D0 S_D0 D0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D1 S_D1 0 PWL(0 {vdd})
XB_D1 S_D1 D1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D2 S_D2 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_D2 S_D2 D2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D3 S_D3 0 PWL(0 {vdd})
XB_D3 S_D3 D3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D4 S_D4 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_D4 S_D4 D4 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D5 S_D5 0 PWL(0 {vdd})
XB_D5 S_D5 D5 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D6 S_D6 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_D6 S_D6 D6 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D7 S_D7 0 PWL(0 {vdd})
XB_D7 S_D7 D7 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D8 S_D8 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_D8 S_D8 D8 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D9 S_D9 0 PWL(0 {vdd})
XB_D9 S_D9 D9 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D10 S_D10 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_D10 S_D10 D10 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D11 S_D11 0 PWL(0 {vdd})
XB_D11 S_D11 D11 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D12 S_D12 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_D12 S_D12 D12 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D13 S_D13 0 PWL(0 {vdd})
XB_D13 S_D13 D13 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D14 S_D14 0 PWL(0 {vdd} 9.0000n {vdd} 9.1000n 0)
XB_D14 S_D14 D14 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D15 S_D15 0 PWL(0 {vdd})
XB_D15 S_D15 D15 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_SLEEP S_SLEEP 0 PWL(0 0 2.0000n 0 2.1000n {vdd} {(14+offset)*1e-9} {vdd} {(14.1+offset)*1e-9} 0)
XB_SLEEP S_SLEEP SLEEP VB 0 hokrel_inv wn=0.84 wp=1.68

* deep sleep start
.ic v(xdut.vvdd)=0 v(xdut.xhdr.slq)={vdd} v(xdut.xhdr.slqb)=0 v(xdut.xhdr.rdq)=0 v(xdut.xhdr.rdqn)={vdd} v(xdut.xdo0.qt)=0
+ v(xdut.xdo0.qb)={vdd} v(xdut.xdo1.qt)=0 v(xdut.xdo1.qb)={vdd} v(xdut.xdo2.qt)=0 v(xdut.xdo2.qb)={vdd} v(xdut.xdo3.qt)=0
+ v(xdut.xdo3.qb)={vdd} v(xdut.xdo4.qt)=0 v(xdut.xdo4.qb)={vdd} v(xdut.xdo5.qt)=0 v(xdut.xdo5.qb)={vdd} v(xdut.xdo6.qt)=0
+ v(xdut.xdo6.qb)={vdd} v(xdut.xdo7.qt)=0 v(xdut.xdo7.qb)={vdd} v(xdut.xdo8.qt)=0 v(xdut.xdo8.qb)={vdd} v(xdut.xdo9.qt)=0
+ v(xdut.xdo9.qb)={vdd} v(xdut.xdo10.qt)=0 v(xdut.xdo10.qb)={vdd} v(xdut.xdo11.qt)=0 v(xdut.xdo11.qb)={vdd} v(xdut.xdo12.qt)=0
+ v(xdut.xdo12.qb)={vdd} v(xdut.xdo13.qt)=0 v(xdut.xdo13.qb)={vdd} v(xdut.xdo14.qt)=0 v(xdut.xdo14.qb)={vdd} v(xdut.xdo15.qt)=0
+ v(xdut.xdo15.qb)={vdd} v(xdut.xcol15.xc0_q)={vdd} v(xdut.xcol15.xc0_qb)=0 v(xdut.xcol15.xc1_q)=0 v(xdut.xcol15.xc1_qb)={vdd} v(xdut.xcol15.xc2_q)={vdd}
+ v(xdut.xcol15.xc2_qb)=0 v(xdut.xcol15.xc3_q)=0 v(xdut.xcol15.xc3_qb)={vdd} v(xdut.xcol15.xc4_q)={vdd} v(xdut.xcol15.xc4_qb)=0 v(xdut.xcol15.xc5_q)=0
+ v(xdut.xcol15.xc5_qb)={vdd} v(xdut.xcol15.xc6_q)={vdd} v(xdut.xcol15.xc6_qb)=0 v(xdut.xcol15.xc7_q)=0 v(xdut.xcol15.xc7_qb)={vdd} v(xdut.xcol15.xc8_q)={vdd}
+ v(xdut.xcol15.xc8_qb)=0 v(xdut.xcol15.xc9_q)=0 v(xdut.xcol15.xc9_qb)={vdd} v(xdut.xcol15.xc10_q)={vdd} v(xdut.xcol15.xc10_qb)=0 v(xdut.xcol15.xc11_q)=0
+ v(xdut.xcol15.xc11_qb)={vdd} v(xdut.xcol15.xc12_q)={vdd} v(xdut.xcol15.xc12_qb)=0 v(xdut.xcol15.xc13_q)=0 v(xdut.xcol15.xc13_qb)={vdd} v(xdut.xcol15.xc14_q)={vdd}
+ v(xdut.xcol15.xc14_qb)=0 v(xdut.xcol15.xc15_q)={vdd} v(xdut.xcol15.xc15_qb)=0 v(xdut.xcol0.xc15_q)=0 v(xdut.xcol0.xc15_qb)={vdd} v(xdut.xcol1.xc15_q)={vdd}
+ v(xdut.xcol1.xc15_qb)=0 v(xdut.xcol2.xc15_q)=0 v(xdut.xcol2.xc15_qb)={vdd} v(xdut.xcol3.xc15_q)={vdd} v(xdut.xcol3.xc15_qb)=0 v(xdut.xcol4.xc15_q)=0
+ v(xdut.xcol4.xc15_qb)={vdd} v(xdut.xcol5.xc15_q)={vdd} v(xdut.xcol5.xc15_qb)=0 v(xdut.xcol6.xc15_q)=0 v(xdut.xcol6.xc15_qb)={vdd} v(xdut.xcol7.xc15_q)={vdd}
+ v(xdut.xcol7.xc15_qb)=0 v(xdut.xcol8.xc15_q)=0 v(xdut.xcol8.xc15_qb)={vdd} v(xdut.xcol9.xc15_q)={vdd} v(xdut.xcol9.xc15_qb)=0 v(xdut.xcol10.xc15_q)=0
+ v(xdut.xcol10.xc15_qb)={vdd} v(xdut.xcol11.xc15_q)={vdd} v(xdut.xcol11.xc15_qb)=0 v(xdut.xcol12.xc15_q)=0 v(xdut.xcol12.xc15_qb)={vdd} v(xdut.xcol13.xc15_q)={vdd}
+ v(xdut.xcol13.xc15_qb)=0 v(xdut.xcol14.xc15_q)=0 v(xdut.xcol14.xc15_qb)={vdd}

.save v(VDD) v(CLK) v(SLEEP) v(OFFSET) v(xdut.vvdd) v(xdut.wl15) v(xdut.xcol15.xc0_q) v(xdut.xcol15.xc0_qb)
.save v(xdut.xcol15.xc1_q) v(xdut.xcol15.xc1_qb) v(xdut.xcol15.xc2_q) v(xdut.xcol15.xc2_qb) v(xdut.xcol15.xc3_q) v(xdut.xcol15.xc3_qb) v(xdut.xcol15.xc4_q) v(xdut.xcol15.xc4_qb)
.save v(xdut.xcol15.xc5_q) v(xdut.xcol15.xc5_qb) v(xdut.xcol15.xc6_q) v(xdut.xcol15.xc6_qb) v(xdut.xcol15.xc7_q) v(xdut.xcol15.xc7_qb) v(xdut.xcol15.xc8_q) v(xdut.xcol15.xc8_qb)
.save v(xdut.xcol15.xc9_q) v(xdut.xcol15.xc9_qb) v(xdut.xcol15.xc10_q) v(xdut.xcol15.xc10_qb) v(xdut.xcol15.xc11_q) v(xdut.xcol15.xc11_qb) v(xdut.xcol15.xc12_q) v(xdut.xcol15.xc12_qb)
.save v(xdut.xcol15.xc13_q) v(xdut.xcol15.xc13_qb) v(xdut.xcol15.xc14_q) v(xdut.xcol15.xc14_qb) v(xdut.xcol15.xc15_q) v(xdut.xcol15.xc15_qb) v(xdut.xcol0.xc15_q) v(xdut.xcol0.xc15_qb)
.save v(xdut.xcol1.xc15_q) v(xdut.xcol1.xc15_qb) v(xdut.xcol2.xc15_q) v(xdut.xcol2.xc15_qb) v(xdut.xcol3.xc15_q) v(xdut.xcol3.xc15_qb) v(xdut.xcol4.xc15_q) v(xdut.xcol4.xc15_qb)
.save v(xdut.xcol5.xc15_q) v(xdut.xcol5.xc15_qb) v(xdut.xcol6.xc15_q) v(xdut.xcol6.xc15_qb) v(xdut.xcol7.xc15_q) v(xdut.xcol7.xc15_qb) v(xdut.xcol8.xc15_q) v(xdut.xcol8.xc15_qb)
.save v(xdut.xcol9.xc15_q) v(xdut.xcol9.xc15_qb) v(xdut.xcol10.xc15_q) v(xdut.xcol10.xc15_qb) v(xdut.xcol11.xc15_q) v(xdut.xcol11.xc15_qb) v(xdut.xcol12.xc15_q) v(xdut.xcol12.xc15_qb)
.save v(xdut.xcol13.xc15_q) v(xdut.xcol13.xc15_qb) v(xdut.xcol14.xc15_q) v(xdut.xcol14.xc15_qb)

.tran 20p 26n

.control
set num_threads=1
run
meas tran vsup find v(VDD) at=1n
let half = vsup/2
let other = 0
let unsettled = 0
let new_bits = 0
let solid = 0.8 * vsup
let low = 0.1 * vsup
meas tran t_clk when v(CLK)=$&half rise=1 td=11n
meas tran t_sleep when v(SLEEP)=$&half rise=1
meas tran offset_set find v(OFFSET) at=1n
meas tran vvdd_end find v(xdut.vvdd) at=25.9n
meas tran t_off when v(xdut.vvdd)=$&low fall=1 td=14n
meas tran wordline_v max v(xdut.wl15) from=13n to=26n
foreach column 0 2 4 6 8 10 12 14
  meas tran q_column_$column find v(xdut.xcol{$column}.xc15_q) at=25.9n
  meas tran qb_column_$column find v(xdut.xcol{$column}.xc15_qb) at=25.9n
  let held = q_column_$column - qb_column_$column
  if abs(held) < solid
    let unsettled = unsettled + 1
  end
  if held > 0
    let new_bits = new_bits + 1
  end
end
foreach column 1 3 5 7 9 11 13 15
  meas tran q_column_$column find v(xdut.xcol{$column}.xc15_q) at=25.9n
  meas tran qb_column_$column find v(xdut.xcol{$column}.xc15_qb) at=25.9n
  let held = q_column_$column - qb_column_$column
  if abs(held) < solid
    let unsettled = unsettled + 1
  end
  if held < 0
    let new_bits = new_bits + 1
  end
end
foreach row 0 2 4 6 8 10 12 14
  meas tran q_row_$row find v(xdut.xcol15.xc{$row}_q) at=25.9n
  meas tran qb_row_$row find v(xdut.xcol15.xc{$row}_qb) at=25.9n
  let held = q_row_$row - qb_row_$row
  if abs(held) < solid
    let unsettled = unsettled + 1
  end
  if held < 0
    let other = other + 1
  end
end
foreach row 1 3 5 7 9 11 13
  meas tran q_row_$row find v(xdut.xcol15.xc{$row}_q) at=25.9n
  meas tran qb_row_$row find v(xdut.xcol15.xc{$row}_qb) at=25.9n
  let held = q_row_$row - qb_row_$row
  if abs(held) < solid
    let unsettled = unsettled + 1
  end
  if held > 0
    let other = other + 1
  end
end
let offset_ns = (t_sleep - t_clk) * 1e9
let old_bits = 16 - new_bits
let mixed = old_bits
if new_bits < old_bits
  let mixed = new_bits
end
if offset_set <= -0.4
  let mixed = new_bits
end
if offset_set >= 0
  let mixed = old_bits
end
let errors = mixed + other + unsettled
if abs(offset_ns - offset_set) > 0.1
  echo SLEEP rose $&offset_ns ns from CLK, not at the offset $&offset_set ns
else
  if vvdd_end > low
    echo VVDD stayed at $&vvdd_end V, sleep was never entered
  else
    let entry_ns = (t_off - t_clk) * 1e9
    print offset_ns
    print entry_ns
    print wordline_v
    print errors
    if new_bits = 16
      let written = 1
      print written
    end
    if old_bits = 16
      let written = 0
      print written
    end
  end
end
quit
.endc
.end

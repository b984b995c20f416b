Hokrel pattern bench
* checkerboard over its inverse (half 0) or the inverse over it (half 1)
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

.param half=0

* pin drivers
VS_CLK S_CLK 0 PWL(0 {vdd} 16.0000n {vdd} 16.1000n 0 18.5000n 0 18.6000n {vdd} 26.0000n {vdd} 26.1000n 0 28.5000n 0 28.6000n {vdd} 36.0000n {vdd} 36.1000n 0 38.5000n 0 38.6000n {vdd} 46.0000n {vdd} 46.1000n 0 48.5000n 0 48.6000n {vdd} 56.0000n {vdd} 56.1000n 0 58.5000n 0 58.6000n {vdd} 66.0000n {vdd} 66.1000n 0 68.5000n 0 68.6000n {vdd} 76.0000n {vdd} 76.1000n 0 78.5000n 0 78.6000n {vdd} 86.0000n {vdd} 86.1000n 0 88.5000n 0 88.6000n {vdd} 96.0000n {vdd} 96.1000n 0 98.5000n 0 98.6000n {vdd} 106.0000n {vdd} 106.1000n 0 108.5000n 0 108.6000n {vdd} 116.0000n {vdd} 116.1000n 0 118.5000n 0 118.6000n {vdd} 126.0000n {vdd} 126.1000n 0 128.5000n 0 128.6000n {vdd} 136.0000n {vdd} 136.1000n 0 138.5000n 0 138.6000n {vdd} 146.0000n {vdd} 146.1000n 0 148.5000n 0 148.6000n {vdd} 156.0000n {vdd} 156.1000n 0 158.5000n 0 158.6000n {vdd} 166.0000n {vdd} 166.1000n 0 168.5000n 0 168.6000n {vdd} 176.0000n {vdd} 176.1000n 0 178.5000n 0 178.6000n {vdd} 186.0000n {vdd} 186.1000n 0 188.5000n 0 188.6000n {vdd} 196.0000n {vdd} 196.1000n 0 198.5000n 0 198.6000n {vdd} 206.0000n {vdd} 206.1000n 0 208.5000n 0 208.6000n {vdd} 216.0000n {vdd} 216.1000n 0 218.5000n 0 218.6000n {vdd} 226.0000n {vdd} 226.1000n 0 228.5000n 0 228.6000n {vdd} 236.0000n {vdd} 236.1000n 0 238.5000n 0 238.6000n {vdd} 246.0000n {vdd} 246.1000n 0 248.5000n 0 248.6000n {vdd} 256.0000n {vdd} 256.1000n 0 258.5000n 0 258.6000n {vdd} 266.0000n {vdd} 266.1000n 0 268.5000n 0 268.6000n {vdd} 276.0000n {vdd} 276.1000n 0 278.5000n 0 278.6000n {vdd} 286.0000n {vdd} 286.1000n 0 288.5000n 0 288.6000n {vdd} 296.0000n {vdd} 296.1000n 0 298.5000n 0 298.6000n {vdd} 306.0000n {vdd} 306.1000n 0 308.5000n 0 308.6000n {vdd} 316.0000n {vdd} 316.1000n 0 318.5000n 0 318.6000n {vdd} 326.0000n {vdd} 326.1000n 0 328.5000n 0 328.6000n {vdd} 336.0000n {vdd} 336.1000n 0 338.5000n 0 338.6000n {vdd})
XB_CLK S_CLK CLK VB 0 hokrel_inv wn=3.36 wp=6.72
VS_CEN S_CEN 0 PWL(0 0 11.0000n 0 11.1000n {vdd})
XB_CEN S_CEN CEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_WEN S_WEN 0 PWL(0 0 19.0000n 0 19.1000n {vdd} 179.0000n {vdd} 179.1000n 0)
XB_WEN S_WEN WEN VB 0 hokrel_inv wn=0.84 wp=1.68
VS_TM S_TM 0 PWL(0 {vdd})
XB_TM S_TM TM VB 0 hokrel_inv wn=0.84 wp=1.68
VS_SLEEP S_SLEEP 0 PWL(0 0 2.0000n 0 2.1000n {vdd})
XB_SLEEP S_SLEEP SLEEP VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A0 S_A0 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd} 29.0000n {vdd} 29.1000n 0 39.0000n 0 39.1000n {vdd} 49.0000n {vdd} 49.1000n 0 59.0000n 0 59.1000n {vdd} 69.0000n {vdd} 69.1000n 0 79.0000n 0 79.1000n {vdd} 89.0000n {vdd} 89.1000n 0 99.0000n 0 99.1000n {vdd} 109.0000n {vdd} 109.1000n 0 119.0000n 0 119.1000n {vdd} 129.0000n {vdd} 129.1000n 0 139.0000n 0 139.1000n {vdd} 149.0000n {vdd} 149.1000n 0 159.0000n 0 159.1000n {vdd} 169.0000n {vdd} 169.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_A0 S_A0 A0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A1 S_A1 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd} 39.0000n {vdd} 39.1000n 0 59.0000n 0 59.1000n {vdd} 79.0000n {vdd} 79.1000n 0 99.0000n 0 99.1000n {vdd} 119.0000n {vdd} 119.1000n 0 139.0000n 0 139.1000n {vdd} 159.0000n {vdd} 159.1000n 0 199.0000n 0 199.1000n {vdd} 219.0000n {vdd} 219.1000n 0 239.0000n 0 239.1000n {vdd} 259.0000n {vdd} 259.1000n 0 279.0000n 0 279.1000n {vdd} 299.0000n {vdd} 299.1000n 0 319.0000n 0 319.1000n {vdd})
XB_A1 S_A1 A1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A2 S_A2 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd} 59.0000n {vdd} 59.1000n 0 99.0000n 0 99.1000n {vdd} 139.0000n {vdd} 139.1000n 0 219.0000n 0 219.1000n {vdd} 259.0000n {vdd} 259.1000n 0 299.0000n 0 299.1000n {vdd})
XB_A2 S_A2 A2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_A3 S_A3 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd} 99.0000n {vdd} 99.1000n 0 259.0000n 0 259.1000n {vdd})
XB_A3 S_A3 A3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D0 S_D0 0 PWL(0 {vdd} 19.0000n {vdd} 19.1000n {vdd*(1-half)} 29.0000n {vdd*(1-half)} 29.1000n {vdd*half} 39.0000n {vdd*half} 39.1000n {vdd*(1-half)} 49.0000n {vdd*(1-half)} 49.1000n {vdd*half} 59.0000n {vdd*half} 59.1000n {vdd*(1-half)} 69.0000n {vdd*(1-half)} 69.1000n {vdd*half} 79.0000n {vdd*half} 79.1000n {vdd*(1-half)} 89.0000n {vdd*(1-half)} 89.1000n {vdd*half} 99.0000n {vdd*half} 99.1000n {vdd*(1-half)} 109.0000n {vdd*(1-half)} 109.1000n {vdd*half} 119.0000n {vdd*half} 119.1000n {vdd*(1-half)} 129.0000n {vdd*(1-half)} 129.1000n {vdd*half} 139.0000n {vdd*half} 139.1000n {vdd*(1-half)} 149.0000n {vdd*(1-half)} 149.1000n {vdd*half} 159.0000n {vdd*half} 159.1000n {vdd*(1-half)} 169.0000n {vdd*(1-half)} 169.1000n {vdd*half} 179.0000n {vdd*half} 179.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_D0 S_D0 D0 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D1 S_D1 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd*half} 29.0000n {vdd*half} 29.1000n {vdd*(1-half)} 39.0000n {vdd*(1-half)} 39.1000n {vdd*half} 49.0000n {vdd*half} 49.1000n {vdd*(1-half)} 59.0000n {vdd*(1-half)} 59.1000n {vdd*half} 69.0000n {vdd*half} 69.1000n {vdd*(1-half)} 79.0000n {vdd*(1-half)} 79.1000n {vdd*half} 89.0000n {vdd*half} 89.1000n {vdd*(1-half)} 99.0000n {vdd*(1-half)} 99.1000n {vdd*half} 109.0000n {vdd*half} 109.1000n {vdd*(1-half)} 119.0000n {vdd*(1-half)} 119.1000n {vdd*half} 129.0000n {vdd*half} 129.1000n {vdd*(1-half)} 139.0000n {vdd*(1-half)} 139.1000n {vdd*half} 149.0000n {vdd*half} 149.1000n {vdd*(1-half)} 159.0000n {vdd*(1-half)} 159.1000n {vdd*half} 169.0000n {vdd*half} 169.1000n {vdd*(1-half)} 179.0000n {vdd*(1-half)} 179.1000n {vdd} 189.0000n {vdd} 189.1000n 0 199.0000n 0 199.1000n {vdd} 209.0000n {vdd} 209.1000n 0 219.0000n 0 219.1000n {vdd} 229.0000n {vdd} 229.1000n 0 239.0000n 0 239.1000n {vdd} 249.0000n {vdd} 249.1000n 0 259.0000n 0 259.1000n {vdd} 269.0000n {vdd} 269.1000n 0 279.0000n 0 279.1000n {vdd} 289.0000n {vdd} 289.1000n 0 299.0000n 0 299.1000n {vdd} 309.0000n {vdd} 309.1000n 0 319.0000n 0 319.1000n {vdd} 329.0000n {vdd} 329.1000n 0)
XB_D1 S_D1 D1 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D2 S_D2 0 PWL(0 {vdd} 19.0000n {vdd} 19.1000n {vdd*(1-half)} 29.0000n {vdd*(1-half)} 29.1000n {vdd*half} 39.0000n {vdd*half} 39.1000n {vdd*(1-half)} 49.0000n {vdd*(1-half)} 49.1000n {vdd*half} 59.0000n {vdd*half} 59.1000n {vdd*(1-half)} 69.0000n {vdd*(1-half)} 69.1000n {vdd*half} 79.0000n {vdd*half} 79.1000n {vdd*(1-half)} 89.0000n {vdd*(1-half)} 89.1000n {vdd*half} 99.0000n {vdd*half} 99.1000n {vdd*(1-half)} 109.0000n {vdd*(1-half)} 109.1000n {vdd*half} 119.0000n {vdd*half} 119.1000n {vdd*(1-half)} 129.0000n {vdd*(1-half)} 129.1000n {vdd*half} 139.0000n {vdd*half} 139.1000n {vdd*(1-half)} 149.0000n {vdd*(1-half)} 149.1000n {vdd*half} 159.0000n {vdd*half} 159.1000n {vdd*(1-half)} 169.0000n {vdd*(1-half)} 169.1000n {vdd*half} 179.0000n {vdd*half} 179.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_D2 S_D2 D2 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D3 S_D3 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd*half} 29.0000n {vdd*half} 29.1000n {vdd*(1-half)} 39.0000n {vdd*(1-half)} 39.1000n {vdd*half} 49.0000n {vdd*half} 49.1000n {vdd*(1-half)} 59.0000n {vdd*(1-half)} 59.1000n {vdd*half} 69.0000n {vdd*half} 69.1000n {vdd*(1-half)} 79.0000n {vdd*(1-half)} 79.1000n {vdd*half} 89.0000n {vdd*half} 89.1000n {vdd*(1-half)} 99.0000n {vdd*(1-half)} 99.1000n {vdd*half} 109.0000n {vdd*half} 109.1000n {vdd*(1-half)} 119.0000n {vdd*(1-half)} 119.1000n {vdd*half} 129.0000n {vdd*half} 129.1000n {vdd*(1-half)} 139.0000n {vdd*(1-half)} 139.1000n {vdd*half} 149.0000n {vdd*half} 149.1000n {vdd*(1-half)} 159.0000n {vdd*(1-half)} 159.1000n {vdd*half} 169.0000n {vdd*half} 169.1000n {vdd*(1-half)} 179.0000n {vdd*(1-half)} 179.1000n {vdd} 189.0000n {vdd} 189.1000n 0 199.0000n 0 199.1000n {vdd} 209.0000n {vdd} 209.1000n 0 219.0000n 0 219.1000n {vdd} 229.0000n {vdd} 229.1000n 0 239.0000n 0 239.1000n {vdd} 249.0000n {vdd} 249.1000n 0 259.0000n 0 259.1000n {vdd} 269.0000n {vdd} 269.1000n 0 279.0000n 0 279.1000n {vdd} 289.0000n {vdd} 289.1000n 0 299.0000n 0 299.1000n {vdd} 309.0000n {vdd} 309.1000n 0 319.0000n 0 319.1000n {vdd} 329.0000n {vdd} 329.1000n 0)
XB_D3 S_D3 D3 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D4 S_D4 0 PWL(0 {vdd} 19.0000n {vdd} 19.1000n {vdd*(1-half)} 29.0000n {vdd*(1-half)} 29.1000n {vdd*half} 39.0000n {vdd*half} 39.1000n {vdd*(1-half)} 49.0000n {vdd*(1-half)} 49.1000n {vdd*half} 59.0000n {vdd*half} 59.1000n {vdd*(1-half)} 69.0000n {vdd*(1-half)} 69.1000n {vdd*half} 79.0000n {vdd*half} 79.1000n {vdd*(1-half)} 89.0000n {vdd*(1-half)} 89.1000n {vdd*half} 99.0000n {vdd*half} 99.1000n {vdd*(1-half)} 109.0000n {vdd*(1-half)} 109.1000n {vdd*half} 119.0000n {vdd*half} 119.1000n {vdd*(1-half)} 129.0000n {vdd*(1-half)} 129.1000n {vdd*half} 139.0000n {vdd*half} 139.1000n {vdd*(1-half)} 149.0000n {vdd*(1-half)} 149.1000n {vdd*half} 159.0000n {vdd*half} 159.1000n {vdd*(1-half)} 169.0000n {vdd*(1-half)} 169.1000n {vdd*half} 179.0000n {vdd*half} 179.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_D4 S_D4 D4 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D5 S_D5 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd*half} 29.0000n {vdd*half} 29.1000n {vdd*(1-half)} 39.0000n {vdd*(1-half)} 39.1000n {vdd*half} 49.0000n {vdd*half} 49.1000n {vdd*(1-half)} 59.0000n {vdd*(1-half)} 59.1000n {vdd*half} 69.0000n {vdd*half} 69.1000n {vdd*(1-half)} 79.0000n {vdd*(1-half)} 79.1000n {vdd*half} 89.0000n {vdd*half} 89.1000n {vdd*(1-half)} 99.0000n {vdd*(1-half)} 99.1000n {vdd*half} 109.0000n {vdd*half} 109.1000n {vdd*(1-half)} 119.0000n {vdd*(1-half)} 119.1000n {vdd*half} 129.0000n {vdd*half} 129.1000n {vdd*(1-half)} 139.0000n {vdd*(1-half)} 139.1000n {vdd*half} 149.0000n {vdd*half} 149.1000n {vdd*(1-half)} 159.0000n {vdd*(1-half)} 159.1000n {vdd*half} 169.0000n {vdd*half} 169.1000n {vdd*(1-half)} 179.0000n {vdd*(1-half)} 179.1000n {vdd} 189.0000n {vdd} 189.1000n 0 199.0000n 0 199.1000n {vdd} 209.0000n {vdd} 209.1000n 0 219.0000n 0 219.1000n {vdd} 229.0000n {vdd} 229.1000n 0 239.0000n 0 239.1000n {vdd} 249.0000n {vdd} 249.1000n 0 259.0000n 0 259.1000n {vdd} 269.0000n {vdd} 269.1000n 0 279.0000n 0 279.1000n {vdd} 289.0000n {vdd} 289.1000n 0 299.0000n 0 299.1000n {vdd} 309.0000n {vdd} 309.1000n 0 319.0000n 0 319.1000n {vdd} 329.0000n {vdd} 329.1000n 0)
XB_D5 S_D5 D5 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D6 S_D6 0 PWL(0 {vdd} 19.0000n {vdd} 19.1000n {vdd*(1-half)} 29.0000n {vdd*(1-half)} 29.1000n {vdd*half} 39.0000n {vdd*half} 39.1000n {vdd*(1-half)} 49.0000n {vdd*(1-half)} 49.1000n {vdd*half} 59.0000n {vdd*half} 59.1000n {vdd*(1-half)} 69.0000n {vdd*(1-half)} 69.1000n {vdd*half} 79.0000n {vdd*half} 79.1000n {vdd*(1-half)} 89.0000n {vdd*(1-half)} 89.1000n {vdd*half} 99.0000n {vdd*half} 99.1000n {vdd*(1-half)} 109.0000n {vdd*(1-half)} 109.1000n {vdd*half} 119.0000n {vdd*half} 119.1000n {vdd*(1-half)} 129.0000n {vdd*(1-half)} 129.1000n {vdd*half} 139.0000n {vdd*half} 139.1000n {vdd*(1-half)} 149.0000n {vdd*(1-half)} 149.1000n {vdd*half} 159.0000n {vdd*half} 159.1000n {vdd*(1-half)} 169.0000n {vdd*(1-half)} 169.1000n {vdd*half} 179.0000n {vdd*half} 179.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_D6 S_D6 D6 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D7 S_D7 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd*half} 29.0000n {vdd*half} 29.1000n {vdd*(1-half)} 39.0000n {vdd*(1-half)} 39.1000n {vdd*half} 49.0000n {vdd*half} 49.1000n {vdd*(1-half)} 59.0000n {vdd*(1-half)} 59.1000n {vdd*half} 69.0000n {vdd*half} 69.1000n {vdd*(1-half)} 79.0000n {vdd*(1-half)} 79.1000n {vdd*half} 89.0000n {vdd*half} 89.1000n {vdd*(1-half)} 99.0000n {vdd*(1-half)} 99.1000n {vdd*half} 109.0000n {vdd*half} 109.1000n {vdd*(1-half)} 119.0000n {vdd*(1-half)} 119.1000n {vdd*half} 129.0000n {vdd*half} 129.1000n {vdd*(1-half)} 139.0000n {vdd*(1-half)} 139.1000n {vdd*half} 149.0000n {vdd*half} 149.1000n {vdd*(1-half)} 159.0000n {vdd*(1-half)} 159.1000n {vdd*half} 169.0000n {vdd*half} 169.1000n {vdd*(1-half)} 179.0000n {vdd*(1-half)} 179.1000n {vdd} 189.0000n {vdd} 189.1000n 0 199.0000n 0 199.1000n {vdd} 209.0000n {vdd} 209.1000n 0 219.0000n 0 219.1000n {vdd} 229.0000n {vdd} 229.1000n 0 239.0000n 0 239.1000n {vdd} 249.0000n {vdd} 249.1000n 0 259.0000n 0 259.1000n {vdd} 269.0000n {vdd} 269.1000n 0 279.0000n 0 279.1000n {vdd} 289.0000n {vdd} 289.1000n 0 299.0000n 0 299.1000n {vdd} 309.0000n {vdd} 309.1000n 0 319.0000n 0 319.1000n {vdd} 329.0000n {vdd} 329.1000n 0)
XB_D7 S_D7 D7 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D8 S_D8 0 PWL(0 {vdd} 19.0000n {vdd} 19.1000n {vdd*(1-half)} 29.0000n {vdd*(1-half)} 29.1000n {vdd*half} 39.0000n {vdd*half} 39.1000n {vdd*(1-half)} 49.0000n {vdd*(1-half)} 49.1000n {vdd*half} 59.0000n {vdd*half} 59.1000n {vdd*(1-half)} 69.0000n {vdd*(1-half)} 69.1000n {vdd*half} 79.0000n {vdd*half} 79.1000n {vdd*(1-half)} 89.0000n {vdd*(1-half)} 89.1000n {vdd*half} 99.0000n {vdd*half} 99.1000n {vdd*(1-half)} 109.0000n {vdd*(1-half)} 109.1000n {vdd*half} 119.0000n {vdd*half} 119.1000n {vdd*(1-half)} 129.0000n {vdd*(1-half)} 129.1000n {vdd*half} 139.0000n {vdd*half} 139.1000n {vdd*(1-half)} 149.0000n {vdd*(1-half)} 149.1000n {vdd*half} 159.0000n {vdd*half} 159.1000n {vdd*(1-half)} 169.0000n {vdd*(1-half)} 169.1000n {vdd*half} 179.0000n {vdd*half} 179.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_D8 S_D8 D8 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D9 S_D9 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd*half} 29.0000n {vdd*half} 29.1000n {vdd*(1-half)} 39.0000n {vdd*(1-half)} 39.1000n {vdd*half} 49.0000n {vdd*half} 49.1000n {vdd*(1-half)} 59.0000n {vdd*(1-half)} 59.1000n {vdd*half} 69.0000n {vdd*half} 69.1000n {vdd*(1-half)} 79.0000n {vdd*(1-half)} 79.1000n {vdd*half} 89.0000n {vdd*half} 89.1000n {vdd*(1-half)} 99.0000n {vdd*(1-half)} 99.1000n {vdd*half} 109.0000n {vdd*half} 109.1000n {vdd*(1-half)} 119.0000n {vdd*(1-half)} 119.1000n {vdd*half} 129.0000n {vdd*half} 129.1000n {vdd*(1-half)} 139.0000n {vdd*(1-half)} 139.1000n {vdd*half} 149.0000n {vdd*half} 149.1000n {vdd*(1-half)} 159.0000n {vdd*(1-half)} 159.1000n {vdd*half} 169.0000n {vdd*half} 169.1000n {vdd*(1-half)} 179.0000n {vdd*(1-half)} 179.1000n {vdd} 189.0000n {vdd} 189.1000n 0 199.0000n 0 199.1000n {vdd} 209.0000n {vdd} 209.1000n 0 219.0000n 0 219.1000n {vdd} 229.0000n {vdd} 229.1000n 0 239.0000n 0 239.1000n {vdd} 249.0000n {vdd} 249.1000n 0 259.0000n 0 259.1000n {vdd} 269.0000n {vdd} 269.1000n 0 279.0000n 0 279.1000n {vdd} 289.0000n {vdd} 289.1000n 0 299.0000n 0 299.1000n {vdd} 309.0000n {vdd} 309.1000n 0 319.0000n 0 319.1000n {vdd} 329.0000n {vdd} 329.1000n 0)
XB_D9 S_D9 D9 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D10 S_D10 0 PWL(0 {vdd} 19.0000n {vdd} 19.1000n {vdd*(1-half)} 29.0000n {vdd*(1-half)} 29.1000n {vdd*half} 39.0000n {vdd*half} 39.1000n {vdd*(1-half)} 49.0000n {vdd*(1-half)} 49.1000n {vdd*half} 59.0000n {vdd*half} 59.1000n {vdd*(1-half)} 69.0000n {vdd*(1-half)} 69.1000n {vdd*half} 79.0000n {vdd*half} 79.1000n {vdd*(1-half)} 89.0000n {vdd*(1-half)} 89.1000n {vdd*half} 99.0000n {vdd*half} 99.1000n {vdd*(1-half)} 109.0000n {vdd*(1-half)} 109.1000n {vdd*half} 119.0000n {vdd*half} 119.1000n {vdd*(1-half)} 129.0000n {vdd*(1-half)} 129.1000n {vdd*half} 139.0000n {vdd*half} 139.1000n {vdd*(1-half)} 149.0000n {vdd*(1-half)} 149.1000n {vdd*half} 159.0000n {vdd*half} 159.1000n {vdd*(1-half)} 169.0000n {vdd*(1-half)} 169.1000n {vdd*half} 179.0000n {vdd*half} 179.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_D10 S_D10 D10 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D11 S_D11 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd*half} 29.0000n {vdd*half} 29.1000n {vdd*(1-half)} 39.0000n {vdd*(1-half)} 39.1000n {vdd*half} 49.0000n {vdd*half} 49.1000n {vdd*(1-half)} 59.0000n {vdd*(1-half)} 59.1000n {vdd*half} 69.0000n {vdd*half} 69.1000n {vdd*(1-half)} 79.0000n {vdd*(1-half)} 79.1000n {vdd*half} 89.0000n {vdd*half} 89.1000n {vdd*(1-half)} 99.0000n {vdd*(1-half)} 99.1000n {vdd*half} 109.0000n {vdd*half} 109.1000n {vdd*(1-half)} 119.0000n {vdd*(1-half)} 119.1000n {vdd*half} 129.0000n {vdd*half} 129.1000n {vdd*(1-half)} 139.0000n {vdd*(1-half)} 139.1000n {vdd*half} 149.0000n {vdd*half} 149.1000n {vdd*(1-half)} 159.0000n {vdd*(1-half)} 159.1000n {vdd*half} 169.0000n {vdd*half} 169.1000n {vdd*(1-half)} 179.0000n {vdd*(1-half)} 179.1000n {vdd} 189.0000n {vdd} 189.1000n 0 199.0000n 0 199.1000n {vdd} 209.0000n {vdd} 209.1000n 0 219.0000n 0 219.1000n {vdd} 229.0000n {vdd} 229.1000n 0 239.0000n 0 239.1000n {vdd} 249.0000n {vdd} 249.1000n 0 259.0000n 0 259.1000n {vdd} 269.0000n {vdd} 269.1000n 0 279.0000n 0 279.1000n {vdd} 289.0000n {vdd} 289.1000n 0 299.0000n 0 299.1000n {vdd} 309.0000n {vdd} 309.1000n 0 319.0000n 0 319.1000n {vdd} 329.0000n {vdd} 329.1000n 0)
XB_D11 S_D11 D11 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D12 S_D12 0 PWL(0 {vdd} 19.0000n {vdd} 19.1000n {vdd*(1-half)} 29.0000n {vdd*(1-half)} 29.1000n {vdd*half} 39.0000n {vdd*half} 39.1000n {vdd*(1-half)} 49.0000n {vdd*(1-half)} 49.1000n {vdd*half} 59.0000n {vdd*half} 59.1000n {vdd*(1-half)} 69.0000n {vdd*(1-half)} 69.1000n {vdd*half} 79.0000n {vdd*half} 79.1000n {vdd*(1-half)} 89.0000n {vdd*(1-half)} 89.1000n {vdd*half} 99.0000n {vdd*half} 99.1000n {vdd*(1-half)} 109.0000n {vdd*(1-half)} 109.1000n {vdd*half} 119.0000n {vdd*half} 119.1000n {vdd*(1-half)} 129.0000n {vdd*(1-half)} 129.1000n {vdd*half} 139.0000n {vdd*half} 139.1000n {vdd*(1-half)} 149.0000n {vdd*(1-half)} 149.1000n {vdd*half} 159.0000n {vdd*half} 159.1000n {vdd*(1-half)} 169.0000n {vdd*(1-half)} 169.1000n {vdd*half} 179.0000n {vdd*half} 179.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_D12 S_D12 D12 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D13 S_D13 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd*half} 29.0000n {vdd*half} 29.1000n {vdd*(1-half)} 39.0000n {vdd*(1-half)} 39.1000n {vdd*half} 49.0000n {vdd*half} 49.1000n {vdd*(1-half)} 59.0000n {vdd*(1-half)} 59.1000n {vdd*half} 69.0000n {vdd*half} 69.1000n {vdd*(1-half)} 79.0000n {vdd*(1-half)} 79.1000n {vdd*half} 89.0000n {vdd*half} 89.1000n {vdd*(1-half)} 99.0000n {vdd*(1-half)} 99.1000n {vdd*half} 109.0000n {vdd*half} 109.1000n {vdd*(1-half)} 119.0000n {vdd*(1-half)} 119.1000n {vdd*half} 129.0000n {vdd*half} 129.1000n {vdd*(1-half)} 139.0000n {vdd*(1-half)} 139.1000n {vdd*half} 149.0000n {vdd*half} 149.1000n {vdd*(1-half)} 159.0000n {vdd*(1-half)} 159.1000n {vdd*half} 169.0000n {vdd*half} 169.1000n {vdd*(1-half)} 179.0000n {vdd*(1-half)} 179.1000n {vdd} 189.0000n {vdd} 189.1000n 0 199.0000n 0 199.1000n {vdd} 209.0000n {vdd} 209.1000n 0 219.0000n 0 219.1000n {vdd} 229.0000n {vdd} 229.1000n 0 239.0000n 0 239.1000n {vdd} 249.0000n {vdd} 249.1000n 0 259.0000n 0 259.1000n {vdd} 269.0000n {vdd} 269.1000n 0 279.0000n 0 279.1000n {vdd} 289.0000n {vdd} 289.1000n 0 299.0000n 0 299.1000n {vdd} 309.0000n {vdd} 309.1000n 0 319.0000n 0 319.1000n {vdd} 329.0000n {vdd} 329.1000n 0)
XB_D13 S_D13 D13 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D14 S_D14 0 PWL(0 {vdd} 19.0000n {vdd} 19.1000n {vdd*(1-half)} 29.0000n {vdd*(1-half)} 29.1000n {vdd*half} 39.0000n {vdd*half} 39.1000n {vdd*(1-half)} 49.0000n {vdd*(1-half)} 49.1000n {vdd*half} 59.0000n {vdd*half} 59.1000n {vdd*(1-half)} 69.0000n {vdd*(1-half)} 69.1000n {vdd*half} 79.0000n {vdd*half} 79.1000n {vdd*(1-half)} 89.0000n {vdd*(1-half)} 89.1000n {vdd*half} 99.0000n {vdd*half} 99.1000n {vdd*(1-half)} 109.0000n {vdd*(1-half)} 109.1000n {vdd*half} 119.0000n {vdd*half} 119.1000n {vdd*(1-half)} 129.0000n {vdd*(1-half)} 129.1000n {vdd*half} 139.0000n {vdd*half} 139.1000n {vdd*(1-half)} 149.0000n {vdd*(1-half)} 149.1000n {vdd*half} 159.0000n {vdd*half} 159.1000n {vdd*(1-half)} 169.0000n {vdd*(1-half)} 169.1000n {vdd*half} 179.0000n {vdd*half} 179.1000n 0 189.0000n 0 189.1000n {vdd} 199.0000n {vdd} 199.1000n 0 209.0000n 0 209.1000n {vdd} 219.0000n {vdd} 219.1000n 0 229.0000n 0 229.1000n {vdd} 239.0000n {vdd} 239.1000n 0 249.0000n 0 249.1000n {vdd} 259.0000n {vdd} 259.1000n 0 269.0000n 0 269.1000n {vdd} 279.0000n {vdd} 279.1000n 0 289.0000n 0 289.1000n {vdd} 299.0000n {vdd} 299.1000n 0 309.0000n 0 309.1000n {vdd} 319.0000n {vdd} 319.1000n 0 329.0000n 0 329.1000n {vdd})
XB_D14 S_D14 D14 VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D15 S_D15 0 PWL(0 {vdd} 11.0000n {vdd} 11.1000n 0 19.0000n 0 19.1000n {vdd*half} 29.0000n {vdd*half} 29.1000n {vdd*(1-half)} 39.0000n {vdd*(1-half)} 39.1000n {vdd*half} 49.0000n {vdd*half} 49.1000n {vdd*(1-half)} 59.0000n {vdd*(1-half)} 59.1000n {vdd*half} 69.0000n {vdd*half} 69.1000n {vdd*(1-half)} 79.0000n {vdd*(1-half)} 79.1000n {vdd*half} 89.0000n {vdd*half} 89.1000n {vdd*(1-half)} 99.0000n {vdd*(1-half)} 99.1000n {vdd*half} 109.0000n {vdd*half} 109.1000n {vdd*(1-half)} 119.0000n {vdd*(1-half)} 119.1000n {vdd*half} 129.0000n {vdd*half} 129.1000n {vdd*(1-half)} 139.0000n {vdd*(1-half)} 139.1000n {vdd*half} 149.0000n {vdd*half} 149.1000n {vdd*(1-half)} 159.0000n {vdd*(1-half)} 159.1000n {vdd*half} 169.0000n {vdd*half} 169.1000n {vdd*(1-half)} 179.0000n {vdd*(1-half)} 179.1000n {vdd} 189.0000n {vdd} 189.1000n 0 199.0000n 0 199.1000n {vdd} 209.0000n {vdd} 209.1000n 0 219.0000n 0 219.1000n {vdd} 229.0000n {vdd} 229.1000n 0 239.0000n 0 239.1000n {vdd} 249.0000n {vdd} 249.1000n 0 259.0000n 0 259.1000n {vdd} 269.0000n {vdd} 269.1000n 0 279.0000n 0 279.1000n {vdd} 289.0000n {vdd} 289.1000n 0 299.0000n 0 299.1000n {vdd} 309.0000n {vdd} 309.1000n 0 319.0000n 0 319.1000n {vdd} 329.0000n {vdd} 329.1000n 0)
XB_D15 S_D15 D15 VB 0 hokrel_inv wn=0.84 wp=1.68

* deep sleep start
.ic v(xdut.vvdd)=0 v(xdut.xhdr.slq)={vdd} v(xdut.xhdr.slqb)=0 v(xdut.xhdr.rdq)=0 v(xdut.xhdr.rdqn)={vdd} v(xdut.xdo0.qt)={vdd*(1-half)}
+ v(xdut.xdo0.qb)={vdd*(1-(1-half))} v(xdut.xdo1.qt)={vdd*half} v(xdut.xdo1.qb)={vdd*(1-half)} v(xdut.xdo2.qt)={vdd*(1-half)} v(xdut.xdo2.qb)={vdd*(1-(1-half))} v(xdut.xdo3.qt)={vdd*half}
+ v(xdut.xdo3.qb)={vdd*(1-half)} v(xdut.xdo4.qt)={vdd*(1-half)} v(xdut.xdo4.qb)={vdd*(1-(1-half))} v(xdut.xdo5.qt)={vdd*half} v(xdut.xdo5.qb)={vdd*(1-half)} v(xdut.xdo6.qt)={vdd*(1-half)}
+ v(xdut.xdo6.qb)={vdd*(1-(1-half))} v(xdut.xdo7.qt)={vdd*half} v(xdut.xdo7.qb)={vdd*(1-half)} v(xdut.xdo8.qt)={vdd*(1-half)} v(xdut.xdo8.qb)={vdd*(1-(1-half))} v(xdut.xdo9.qt)={vdd*half}
+ v(xdut.xdo9.qb)={vdd*(1-half)} v(xdut.xdo10.qt)={vdd*(1-half)} v(xdut.xdo10.qb)={vdd*(1-(1-half))} v(xdut.xdo11.qt)={vdd*half} v(xdut.xdo11.qb)={vdd*(1-half)} v(xdut.xdo12.qt)={vdd*(1-half)}
+ v(xdut.xdo12.qb)={vdd*(1-(1-half))} v(xdut.xdo13.qt)={vdd*half} v(xdut.xdo13.qb)={vdd*(1-half)} v(xdut.xdo14.qt)={vdd*(1-half)} v(xdut.xdo14.qb)={vdd*(1-(1-half))} v(xdut.xdo15.qt)={vdd*half}
+ v(xdut.xdo15.qb)={vdd*(1-half)} v(xdut.xcol15.xc0_q)={vdd*half} v(xdut.xcol15.xc0_qb)={vdd*(1-half)} v(xdut.xcol15.xc1_q)={vdd*(1-half)} v(xdut.xcol15.xc1_qb)={vdd*(1-(1-half))} v(xdut.xcol15.xc2_q)={vdd*half}
+ v(xdut.xcol15.xc2_qb)={vdd*(1-half)} v(xdut.xcol15.xc3_q)={vdd*(1-half)} v(xdut.xcol15.xc3_qb)={vdd*(1-(1-half))} v(xdut.xcol15.xc4_q)={vdd*half} v(xdut.xcol15.xc4_qb)={vdd*(1-half)} v(xdut.xcol15.xc5_q)={vdd*(1-half)}
+ v(xdut.xcol15.xc5_qb)={vdd*(1-(1-half))} v(xdut.xcol15.xc6_q)={vdd*half} v(xdut.xcol15.xc6_qb)={vdd*(1-half)} v(xdut.xcol15.xc7_q)={vdd*(1-half)} v(xdut.xcol15.xc7_qb)={vdd*(1-(1-half))} v(xdut.xcol15.xc8_q)={vdd*half}
+ v(xdut.xcol15.xc8_qb)={vdd*(1-half)} v(xdut.xcol15.xc9_q)={vdd*(1-half)} v(xdut.xcol15.xc9_qb)={vdd*(1-(1-half))} v(xdut.xcol15.xc10_q)={vdd*half} v(xdut.xcol15.xc10_qb)={vdd*(1-half)} v(xdut.xcol15.xc11_q)={vdd*(1-half)}
+ v(xdut.xcol15.xc11_qb)={vdd*(1-(1-half))} v(xdut.xcol15.xc12_q)={vdd*half} v(xdut.xcol15.xc12_qb)={vdd*(1-half)} v(xdut.xcol15.xc13_q)={vdd*(1-half)} v(xdut.xcol15.xc13_qb)={vdd*(1-(1-half))} v(xdut.xcol15.xc14_q)={vdd*half}
+ v(xdut.xcol15.xc14_qb)={vdd*(1-half)} v(xdut.xcol15.xc15_q)={vdd*(1-half)} v(xdut.xcol15.xc15_qb)={vdd*(1-(1-half))} v(xdut.xcol0.xc15_q)={vdd*half} v(xdut.xcol0.xc15_qb)={vdd*(1-half)} v(xdut.xcol1.xc15_q)={vdd*(1-half)}
+ v(xdut.xcol1.xc15_qb)={vdd*(1-(1-half))} v(xdut.xcol2.xc15_q)={vdd*half} v(xdut.xcol2.xc15_qb)={vdd*(1-half)} v(xdut.xcol3.xc15_q)={vdd*(1-half)} v(xdut.xcol3.xc15_qb)={vdd*(1-(1-half))} v(xdut.xcol4.xc15_q)={vdd*half}
+ v(xdut.xcol4.xc15_qb)={vdd*(1-half)} v(xdut.xcol5.xc15_q)={vdd*(1-half)} v(xdut.xcol5.xc15_qb)={vdd*(1-(1-half))} v(xdut.xcol6.xc15_q)={vdd*half} v(xdut.xcol6.xc15_qb)={vdd*(1-half)} v(xdut.xcol7.xc15_q)={vdd*(1-half)}
+ v(xdut.xcol7.xc15_qb)={vdd*(1-(1-half))} v(xdut.xcol8.xc15_q)={vdd*half} v(xdut.xcol8.xc15_qb)={vdd*(1-half)} v(xdut.xcol9.xc15_q)={vdd*(1-half)} v(xdut.xcol9.xc15_qb)={vdd*(1-(1-half))} v(xdut.xcol10.xc15_q)={vdd*half}
+ v(xdut.xcol10.xc15_qb)={vdd*(1-half)} v(xdut.xcol11.xc15_q)={vdd*(1-half)} v(xdut.xcol11.xc15_qb)={vdd*(1-(1-half))} v(xdut.xcol12.xc15_q)={vdd*half} v(xdut.xcol12.xc15_qb)={vdd*(1-half)} v(xdut.xcol13.xc15_q)={vdd*(1-half)}
+ v(xdut.xcol13.xc15_qb)={vdd*(1-(1-half))} v(xdut.xcol14.xc15_q)={vdd*half} v(xdut.xcol14.xc15_qb)={vdd*(1-half)}

.save v(VDD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6)
.save v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14)
.save v(Q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6)
.save v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14)
.save v(xdut.wl15)

.tran 200p 346n

.control
set num_threads=1
run
meas tran vsup find v(VDD) at=1n
let half = vsup/2
wrdata pattern.txt v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
quit
.endc
.end

Hokrel write flip search
* shortest wordline pulse that flips the extracted cell, by bisection
* Written by hokrel/benches.py; edit the generator, not this file.

* levels above the leaf cells
.include spice/hokrel_row_driver.spice

* supplies, the macro's through bond wire and package, the bench's own drivers on VB
VDDS   VDDP 0 {vdd}
RPKG   VDDP VDD 0.5
VBENCH VB  0 {vdd}

.param width=0.2

* WLEN pulse of width ns and a 0 on D, from bench drivers
VS_WLEN S_WLEN 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0 {(0.4+width)*1e-9} 0 {(0.5+width)*1e-9} {vdd})
XB_WLEN S_WLEN WLEN_I VB 0 hokrel_inv wn=0.84 wp=1.68
VS_D S_D 0 {vdd}
XB_D S_D D VB 0 hokrel_inv wn=0.84 wp=1.68

* the control's WLEN, PRE_N and WE gates and the data latch outputs
XWB0 WLEN_I WLEN_D VDD 0 hokrel_inv wn=1.00 wp=2.00
XWB1 WLEN_D WLEN   VDD 0 hokrel_inv wn=0.84 wp=1.68
XPB1 WLEN_D PRE_N  VDD 0 hokrel_inv wn=1.00 wp=2.00
XWE0 WLEN   VDD WE_N VDD 0 hokrel_nand2 wn=0.42 wp=0.42
XWE1 WE_N   WE     VDD 0 hokrel_inv wn=1.50 wp=3.00
XDN  D DN  VDD 0 hokrel_inv wn=0.84 wp=1.68
XDNL D DNL VDD 0 hokrel_inv wn=0.84 wp=1.68
CWWLEN WLEN  0 5f
CWPRE  PRE_N 0 3f
CWWE   WE    0 3f

* the selected high predecode gate, with the other four gates on WLEN
XH0 VDD VDD WLEN NH VDD 0 hokrel_nand3 wn=0.84 wp=0.64
XH1 0 VDD WLEN NX1 VDD 0 hokrel_nand3 wn=0.84 wp=0.64
XH2 0 VDD WLEN NX2 VDD 0 hokrel_nand3 wn=0.84 wp=0.64
XH3 0 VDD WLEN NX3 VDD 0 hokrel_nand3 wn=0.84 wp=0.64
XH4 0 VDD WLEN NX4 VDD 0 hokrel_nand3 wn=0.84 wp=0.64
XIH NH 0 PH VDD 0 hokrel_nor2 wn=0.84 wp=1.50
CWPH PH 0 5f

* row driver, with the other three final gates of its group on PH
VPL PL 0 {vdd}
XRD PL PH WL VDD VDD 0 hokrel_row_driver
XG1 0 PH NY1 VDD 0 hokrel_nand2 wn=1.20 wp=1.00
XG2 0 PH NY2 VDD 0 hokrel_nand2 wn=1.20 wp=1.00
XG3 0 PH NY3 VDD 0 hokrel_nand2 wn=1.20 wp=1.00

* the extracted column, and the row-15 cells of the other fifteen
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL PRE_N DN WE 0 ST SC VDD VDD 0 hokrel_column
XL0 WL PRE_N DNL WE 0 ST0 SC0 VDD VDD 0 model_column
XL1 WL PRE_N DNL WE 0 ST1 SC1 VDD VDD 0 model_column
XL2 WL PRE_N DNL WE 0 ST2 SC2 VDD VDD 0 model_column
XL3 WL PRE_N DNL WE 0 ST3 SC3 VDD VDD 0 model_column
XL4 WL PRE_N DNL WE 0 ST4 SC4 VDD VDD 0 model_column
XL5 WL PRE_N DNL WE 0 ST5 SC5 VDD VDD 0 model_column
XL6 WL PRE_N DNL WE 0 ST6 SC6 VDD VDD 0 model_column
XL7 WL PRE_N DNL WE 0 ST7 SC7 VDD VDD 0 model_column
XL8 WL PRE_N DNL WE 0 ST8 SC8 VDD VDD 0 model_column
XL9 WL PRE_N DNL WE 0 ST9 SC9 VDD VDD 0 model_column
XL10 WL PRE_N DNL WE 0 ST10 SC10 VDD VDD 0 model_column
XL11 WL PRE_N DNL WE 0 ST11 SC11 VDD VDD 0 model_column
XL12 WL PRE_N DNL WE 0 ST12 SC12 VDD VDD 0 model_column
XL13 WL PRE_N DNL WE 0 ST13 SC13 VDD VDD 0 model_column
XL14 WL PRE_N DNL WE 0 ST14 SC14 VDD VDD 0 model_column

* read path: the slice with its load columns cut
.subckt model_column WL PRE_N DN WE SAE ST SC VDD VVDD VSS
XC15 BL BLB WL VDD VSS hokrel_bitcell
XPRE BL BLB PRE_N VVDD hokrel_precharge
XWD  BL BLB DN WE VVDD VSS hokrel_write_driver
XSA  BL BLB SAE ST SC VVDD VSS hokrel_sense_amp
.ends model_column

* ones in row 15, zeros in the rest of the column
.ic v(xcol.xc0_q)=0 v(xcol.xc0_qb)={vdd} v(xcol.xc1_q)=0 v(xcol.xc1_qb)={vdd} v(xcol.xc2_q)=0 v(xcol.xc2_qb)={vdd}
+ v(xcol.xc3_q)=0 v(xcol.xc3_qb)={vdd} v(xcol.xc4_q)=0 v(xcol.xc4_qb)={vdd} v(xcol.xc5_q)=0 v(xcol.xc5_qb)={vdd}
+ v(xcol.xc6_q)=0 v(xcol.xc6_qb)={vdd} v(xcol.xc7_q)=0 v(xcol.xc7_qb)={vdd} v(xcol.xc8_q)=0 v(xcol.xc8_qb)={vdd}
+ v(xcol.xc9_q)=0 v(xcol.xc9_qb)={vdd} v(xcol.xc10_q)=0 v(xcol.xc10_qb)={vdd} v(xcol.xc11_q)=0 v(xcol.xc11_qb)={vdd}
+ v(xcol.xc12_q)=0 v(xcol.xc12_qb)={vdd} v(xcol.xc13_q)=0 v(xcol.xc13_qb)={vdd} v(xcol.xc14_q)=0 v(xcol.xc14_qb)={vdd}
+ v(xcol.xc15_q)={vdd} v(xcol.xc15_qb)=0 v(xl0.xc15.q)={vdd} v(xl0.xc15.qb)=0 v(xl1.xc15.q)={vdd} v(xl1.xc15.qb)=0
+ v(xl2.xc15.q)={vdd} v(xl2.xc15.qb)=0 v(xl3.xc15.q)={vdd} v(xl3.xc15.qb)=0 v(xl4.xc15.q)={vdd} v(xl4.xc15.qb)=0
+ v(xl5.xc15.q)={vdd} v(xl5.xc15.qb)=0 v(xl6.xc15.q)={vdd} v(xl6.xc15.qb)=0 v(xl7.xc15.q)={vdd} v(xl7.xc15.qb)=0
+ v(xl8.xc15.q)={vdd} v(xl8.xc15.qb)=0 v(xl9.xc15.q)={vdd} v(xl9.xc15.qb)=0 v(xl10.xc15.q)={vdd} v(xl10.xc15.qb)=0
+ v(xl11.xc15.q)={vdd} v(xl11.xc15.qb)=0 v(xl12.xc15.q)={vdd} v(xl12.xc15.qb)=0 v(xl13.xc15.q)={vdd} v(xl13.xc15.qb)=0
+ v(xl14.xc15.q)={vdd} v(xl14.xc15.qb)=0

.save v(WL) v(xcol.xc15_q) v(xcol.xc15_qb) v(xcol.bl)

.control
set num_threads=1
* vectors of the constant plot, which every run sees
let low = 0.2
let high = 3.4
let width = 0
let step = -2
let vsup = @vbench[dc]
let half = vsup / 2
let flip_ns = 0
let ends = 0
let bitline_v = 0
while step < 9
  let width = (low + high) / 2
  if step = -2
    let width = low
  end
  if step = -1
    let width = high
  end
  let lower = (0.4 + width) * 1e-9
  let upper = (0.5 + width) * 1e-9
  alter @vs_wlen[pwl] = [ 0 $&vsup 0.3e-9 $&vsup 0.4e-9 0 $&lower 0 $&upper $&vsup ]
  let stop = (3 + width) * 1e-9
  tran 20p $&stop
  let last = length(time) - 1
  let held = v(xcol.xc15_qb)[last] - v(xcol.xc15_q)[last]
  echo search $&width ns: held $&held V
  if held > half
    meas tran wordline_rise when v(WL)=$&half rise=1
    meas tran wordline_fall when v(WL)=$&half fall=1
    let high = width
    let flip_ns = (wordline_fall - wordline_rise) * 1e9
    let bitline_v = v(xcol.bl)[last]
    if step = -1
      let ends = ends + 1
    end
  else
    let low = width
    if step = -2
      let ends = ends + 1
    end
  end
  destroy
  let step = step + 1
end
print ends
print flip_ns
print bitline_v
quit
.endc
.end

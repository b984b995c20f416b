Hokrel sense amplifier offset
* ==============================================================================
* offset.sp - sense amplifier input offset by bisection
* ==============================================================================
.include spice/hokrel_dout.spice

.param dv=0
.param prior=0.1

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* A first read of data 1 or 0 sets the output latch, as a previous access would,
* and the second read is the one judged. The rails change while the precharge
* is off. TAP_IN falls where the main replica trips.
VDD    VDD    0  {vdd}
VBLS   BLS    0  PWL(0 {vdd + prior/2} 3n {vdd + prior/2} 3.05n {vdd + dv/2})
VBLBS  BLBS   0  PWL(0 {vdd - prior/2} 3n {vdd - prior/2} 3.05n {vdd - dv/2})

VPRE   PRE_IN 0  PWL(0 {vdd} 1.5n {vdd} 1.55n 0 3.2n 0 3.25n {vdd} 5.2n {vdd} 5.25n 0)
VTAP   TAP_IN 0  PWL(0 {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 5.7n {vdd} 5.75n 0)

* ------------------------------------------------------------------------------
* Column periphery
* ------------------------------------------------------------------------------
* Each bitline has a precharge cell of its own on a split rail, which sets the
* differential. The cell's other line goes to a spare node, so each line keeps
* the junctions of one precharge device and one side of the equalizer, as in
* the column, and the equalizer never shorts the differential.
XPRDRV PRE_IN PRE_N VDD 0 hokrel_inv
XPREA  BL  SPA PRE_N BLS  hokrel_precharge
XPREB  BLB SPB PRE_N BLBS hokrel_precharge

XWD    BL BLB 0 0 VDD 0 hokrel_write_driver

* unselected cells, half of each orientation
XL0    BL  BLB 0 VDD 0 hokrel_bitcell_load
XL1    BL  BLB 0 VDD 0 hokrel_bitcell_load
XL2    BL  BLB 0 VDD 0 hokrel_bitcell_load
XL3    BL  BLB 0 VDD 0 hokrel_bitcell_load
XL4    BL  BLB 0 VDD 0 hokrel_bitcell_load
XL5    BL  BLB 0 VDD 0 hokrel_bitcell_load
XL6    BL  BLB 0 VDD 0 hokrel_bitcell_load
XL7    BL  BLB 0 VDD 0 hokrel_bitcell_load
XL8    BLB BL  0 VDD 0 hokrel_bitcell_load
XL9    BLB BL  0 VDD 0 hokrel_bitcell_load
XL10   BLB BL  0 VDD 0 hokrel_bitcell_load
XL11   BLB BL  0 VDD 0 hokrel_bitcell_load
XL12   BLB BL  0 VDD 0 hokrel_bitcell_load
XL13   BLB BL  0 VDD 0 hokrel_bitcell_load
XL14   BLB BL  0 VDD 0 hokrel_bitcell_load
XL15   BLB BL  0 VDD 0 hokrel_bitcell_load

* ------------------------------------------------------------------------------
* Sense enable
* ------------------------------------------------------------------------------
* The final SAE and reset gates of the sense timing in a production read,
* with their sizes and the loads of the slice. The production tap comes
* from a NOR2 of the production trip's size with WRITE low, and it also ends
* the wordline, so it carries the wordline end gates. The screen input SS_N
* stays high.
XTPDRV TAP_IN 0   TAP_P VDD 0 hokrel_nor2 wn=1.00 wp=4.00
XSE1   VDD  TAP_P SP_N VDD 0 hokrel_nand2 wn=1.00 wp=1.00
XSE2   VDD  SP_N  SAE  VDD 0 hokrel_nand2 wn=2.20 wp=2.60
XRS0   VDD  SP_N  VDD  RST VDD 0 hokrel_nand3 wn=0.84 wp=0.84
CWSAE  SAE   0 54f
CWWOFF TAP_P 0 5f

* wordline end gates on TAP_P, four high predecode and one replica gate
XWOL0  0 TAP_P WOL0 VDD 0 hokrel_nor2 wn=0.84 wp=1.50
XWOL1  0 TAP_P WOL1 VDD 0 hokrel_nor2 wn=0.84 wp=1.50
XWOL2  0 TAP_P WOL2 VDD 0 hokrel_nor2 wn=0.84 wp=1.50
XWOL3  0 TAP_P WOL3 VDD 0 hokrel_nor2 wn=0.84 wp=1.50
XWOL4  0 TAP_P WOL4 VDD 0 hokrel_nor2 wn=0.84 wp=1.50

* gates of the other 15 tails and 30 isolation devices on SAE, each as one
* device of their total width; CWSAE is the other 15 columns' extracted SAE
* wiring, 3.4 fF each, and 3 fF on to the sense timing
XTAILS 0   SAE 0   0   sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XISOS  VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=18.0 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* ------------------------------------------------------------------------------
* Amplifier and output latch
* ------------------------------------------------------------------------------
XSA    BL BLB SAE ST SC VDD 0 hokrel_sense_amp
XDO    ST SC 0 Q VDD 0 hokrel_dout

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* ST high means the amplifier read BL as the higher line. After each search the
* run at the flip point gives the bitline differential as the production tap
* rises. Both histories of the output latch are searched, because a latch that
* loads ST and SC by the data it holds leans every read toward the last one.
* offset_mv is the mean of the two flip points and history_mv half their
* difference. Ten steps over the 160 mV window leave 0.16 mV, a fiftieth of
* the offset sigma.
.control
set num_threads=1
let flip1 = 0
let flip0 = 0
foreach data 1 0
  let level = 0.2 * $data - 0.1
  alterparam prior = $&level
  let low = -0.08
  let high = 0.08
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    alterparam dv = $&middle
    reset
    tran 5p 7.2n
    if v(st)[length(time) - 1] > v(sc)[length(time) - 1]
      let high = middle
    else
      let low = middle
    end
    destroy
    let step = step + 1
  end

  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 5p 7.2n
  let difference = v(BL) - v(BLB)
  meas tran split_after_$data find difference at=5.7n
  let flip$data = split_after_$data
end

let offset_mv = 500 * (flip1 + flip0)
let history_mv = 500 * (flip0 - flip1)
print offset_mv history_mv
.endc

.end

Hokrel read column bench
* ==============================================================================
* column.sp - read column alone, writes and reads through its own periphery
* ==============================================================================
.include spice/hokrel_row_driver.spice
.include spice/hokrel_dout.spice
* Gates of the bench's own drivers. Listed as cells, they would need a layout
* of their own before any row could be measured.
.include spice/hokrel_inv.spice
.include spice/hokrel_nand2.spice

* SAE follows the row select by tws at the sources. No replica tracks the
* corner here, so tws is set for the slice's own production delay at ss:
* 0.79 ns from wordline to SAE at their 50% points in the read bench of the
* drawn column, and the same here at ss.
.param tws = 1.17n

* ------------------------------------------------------------------------------
* Column, output latch and Q load
* ------------------------------------------------------------------------------
VDD    VDD  0 {vdd}
VVDD   VVDD 0 {vdd}

XCOL   WL0 IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE WL15
+      PRE_N DN WE SAE ST SC VDD VVDD 0 hokrel_column
XDO    ST SC RDEN_N Q VDD 0 hokrel_dout

* D-input stage of a kit sky130_fd_sc_hd__dfxtp_1 and 10 fF of wire
XQLP   QX Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
XQLN   QX Q 0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
CQ     Q  0 10f

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* Each active wordline also carries the other fifteen columns' 30 access gates
* (about 225 fF) and their extracted wordline wire (15 x 2.35 fF), so that its
* edge is the array's. The idle rows share one driver held off.
XRD0   R0   VVDD WL0  VVDD VDD 0 hokrel_row_driver wire=260f
XRD15  R15  VVDD WL15 VVDD VDD 0 hokrel_row_driver wire=260f
XRDI   0    0    IDLE VVDD VDD 0 hokrel_row_driver

XDPRE  PRE  PRE_N  VVDD 0 hokrel_inv
XDWE   WEI  WE     VVDD 0 hokrel_inv
XDDN   DNI  DN     VVDD 0 hokrel_inv
XDSAE  SAEI SAE    VVDD 0 hokrel_inv
XDRD   RDI  RDEN_N VDD  0 hokrel_inv

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Six 6 ns cycles: 0 writes 0 in row 15, 1 writes 1 in row 0, 2 and 3 write
* the inverse over them, 4 reads row 15 and 5 reads row 0. Each cycle releases
* precharge at 0.5 ns, selects the row at 1.0 ns and restores precharge at
* 3.5 ns. Every source but the row selects feeds an inverter, so it is low
* while its signal is asserted.
VR15   SR15 0 PWL(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0 13n 0 13.1n {vdd} 14.5n {vdd} 14.6n 0
+                 25n 0 25.1n {vdd} {25.3n+tws} {vdd} {25.4n+tws} 0)
VR0    SR0  0 PWL(0 0 7n 0 7.1n {vdd} 8.5n {vdd} 8.6n 0 19n 0 19.1n {vdd} 20.5n {vdd} 20.6n 0
+                 31n 0 31.1n {vdd} {31.3n+tws} {vdd} {31.4n+tws} 0)
VPRE   SPRE 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd} 6.5n {vdd} 6.6n 0 9.5n 0 9.6n {vdd}
+                 12.5n {vdd} 12.6n 0 15.5n 0 15.6n {vdd} 18.5n {vdd} 18.6n 0 21.5n 0 21.6n {vdd}
+                 24.5n {vdd} 24.6n 0 27.5n 0 27.6n {vdd} 30.5n {vdd} 30.6n 0 33.5n 0 33.6n {vdd})
VWE    SWE  0 PWL(0 {vdd} 1n {vdd} 1.1n 0 2.5n 0 2.6n {vdd} 7n {vdd} 7.1n 0 8.5n 0 8.6n {vdd}
+                 13n {vdd} 13.1n 0 14.5n 0 14.6n {vdd} 19n {vdd} 19.1n 0 20.5n 0 20.6n {vdd})
VDN    SDN  0 PWL(0 0 6.2n 0 6.3n {vdd} 18.2n {vdd} 18.3n 0)
VSAE   SSAE 0 PWL(0 {vdd} {25n+tws} {vdd} {25.1n+tws} 0 27.5n 0 27.6n {vdd}
+                 {31n+tws} {vdd} {31.1n+tws} 0 33.5n 0 33.6n {vdd})
VRD    SRD  0 PWL(0 0 24.2n 0 24.3n {vdd})

* source resistance of each stimulus
RR15   SR15 R15  1k
RR0    SR0  R0   1k
RPRE   SPRE PRE  1k
RWE    SWE  WEI  1k
RDN    SDN  DNI  1k
RSAE   SSAE SAEI 1k
RRD    SRD  RDI  1k

* output latch starts at Q low, so that the read of 1 must set it
.ic v(xdo.qt)=0 v(xdo.qb)={vdd}

.save v(VDD) v(WL0) v(WL15) v(SAE) v(xcol.bl) v(xcol.blb) v(ST) v(SC) v(Q)
.tran 10p 36n

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
* Row 15 reads 1 in cycle 4 and row 0 reads 0 in cycle 5. Splits are taken in
* the sense of the data read, and the smaller of the two is printed.
.control
set num_threads=1
run
meas tran vsup find v(VDD) at=1n
let half = vsup / 2
let errors = 0
let split_mv = 1e6
let split_sa_mv = 1e6
let wl_sae_ns = 1e6

foreach row 15 0
  let data = $row / 15
  let start = (5 - data) * 6e-9
  let sample = start + 5.9e-9
  meas tran t_wl_$row when v(WL$row)=$&half rise=1 td=$&start
  meas tran t_sae_$row when v(SAE)=$&half rise=1 td=$&start
  meas tran bl_$row find v(xcol.bl) when v(SAE)=$&half rise=1 td=$&start
  meas tran blb_$row find v(xcol.blb) when v(SAE)=$&half rise=1 td=$&start
  meas tran st_$row find v(ST) when v(SAE)=$&half rise=1 td=$&start
  meas tran sc_$row find v(SC) when v(SAE)=$&half rise=1 td=$&start
  meas tran q_$row find v(Q) at=$&sample

  let sense = 2 * data - 1
  let split = sense * (bl_$row - blb_$row) * 1000
  let split_sa = sense * (st_$row - sc_$row) * 1000
  let delay = (t_sae_$row - t_wl_$row) * 1e9
  if split < split_mv
    let split_mv = split
  end
  if split_sa < split_sa_mv
    let split_sa_mv = split_sa
  end
  if delay < wl_sae_ns
    let wl_sae_ns = delay
  end
  let read = q_$row gt half
  if read ne data
    let errors = errors + 1
  end
end

print split_mv split_sa_mv wl_sae_ns errors
quit
.endc
.end

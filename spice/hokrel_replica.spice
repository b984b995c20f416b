* ==============================================================================
* hokrel_replica.spice - replica column, wordline driver and bitline load
* ==============================================================================
* Four driver cells hold a wired 0 and discharge RBL when RWL rises, at about
* the current of sixteen real cells. RBL carries sixteen cells' junctions, the
* precharge, write driver, amplifier input and wire of a real column. RWL
* carries only the four driver gates, so the replica starts a little ahead of
* the selected wordline. RWL ends with the real wordlines at WOFF, which is
* the production trip.

* Wire estimates of every read column and the replica column at 0.18 fF/um,
* the bitline 61 um of metal 1 for a 3.2 um cell pitch and each amplifier node
* 10 um to its output latch. Once the read column is drawn, its extracted
* wiring sets both values, so the fifteen load columns and the replica follow
* the drawn column. wire_replica is RBL on to the trip gates. Totals from an
* AC run at tt (schematic): bitline 17.6 fF, amplifier node 7.0 fF, RBL
* 38.3 fF.
.param wire_bitline   = 11f
.param wire_amplifier = 2f
.param wire_replica   = 2f

.subckt hokrel_replica WLEN WOFF PRE_N RBL VDD VVDD VSS
* replica wordline path, the predecode gate and a quarter-size row driver
XRPG VVDD VVDD WLEN RPN VVDD VSS hokrel_nand3 wn=0.84 wp=0.64
XRPI RPN  WOFF RPH  VVDD VSS hokrel_nor2 wn=0.84 wp=1.50
XRWD VVDD RPH  RWL  VVDD VDD VSS hokrel_row_driver drive=0.12 wire=5f

* driver cells, access L=0.5 for four times a cell's current at a sixteenth
* of its gate charge, pull-down gate on VDD as a stored 0
XA0  RBL RWL R0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD0  R0  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA1  RBL RWL R1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD1  R1  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA2  RBL RWL R2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD2  R2  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63
XA3  RBL RWL R3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.111 as=0.111 pd=1.37 ps=1.37
XD3  R3  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.146 as=0.146 pd=1.63 ps=1.63

* idle cells of the replica column
XL4  RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL5  RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL6  RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL7  RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL8  RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL9  RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL10 RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL11 RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL12 RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL13 RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL14 RBL RBLB VSS VDD VSS hokrel_bitcell_load
XL15 RBL RBLB VSS VDD VSS hokrel_bitcell_load

* column periphery seen by RBL
XPRE RBL RBLB PRE_N VVDD hokrel_precharge
XWD  RBL RBLB VVDD VSS VVDD VSS hokrel_write_driver
XSA  RBL RBLB VSS RST RSC VVDD VSS hokrel_sense_amp
XOL  RST ROL  VSS  VSS hokrel_inv
CWRBL  RBL  VSS {wire_bitline}
CWRBLB RBLB VSS {wire_bitline}
CWRST  RST  VSS {wire_amplifier}
CWRSC  RSC  VSS {wire_amplifier}
* RBL on to the trip gates of the sense timing
CWTRIP RBL  VSS {wire_replica}
.ends hokrel_replica

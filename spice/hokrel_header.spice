* ==============================================================================
* hokrel_header.spice - sleep header, cycle-start arbiter, VVDD detector, ready
* ==============================================================================
* Everything here is on the always-on VDD. A cycle starts only on the
* arbiter's grant, and sleep only on its grant to SLEEP while the macro is
* idle, so a started cycle always ends before the header turns off. Gates whose
* output is low in sleep are hvt cells. VVDD is pulled to VSS in sleep, which
* keeps gated nets out of mid-rail and off the always-on gates' inputs.
.subckt hokrel_header SLEEP CLK IDLE GOREQ GRANT_N READ READY RDEN_N VDD VVDD VSS
* clock
XCK0 CLK   CLKA_N VDD VSS hokrel_inv_aon

* SLEEP is delayed into the arbiter by more than CLK takes to reach GOREQ, so
* SLEEP raised at or after a clock edge never cancels that edge's cycle.
XSD0 SLEEP SD1    VDD VSS hokrel_inv_aon wn=0.42 wp=0.42
XSD1 SD1   SD2    VDD VSS hokrel_inv_aon wn=0.42 wp=0.42
XSD2 SD2   SD3    VDD VSS hokrel_inv_aon wn=0.42 wp=0.42
XSD3 SD3   SD4    VDD VSS hokrel_inv_aon wn=0.42 wp=0.42
XSD4 SD4   SD5    VDD VSS hokrel_inv_aon wn=0.42 wp=0.42
XSD5 SD5   SLEEP_D VDD VSS hokrel_inv_aon wn=0.42 wp=0.42

* arbiter, cross-coupled pair, 0.84 um NFETs for a quick grant
XMX0 SLEEP_D MC_N MS_N VDD VSS hokrel_nand2_aon wn=0.84 wp=0.84
XMX1 GOREQ   MS_N MC_N VDD VSS hokrel_nand2_aon wn=0.84 wp=0.84
CWMS MS_N  VSS 1f
CWMC MC_N  VSS 1f

* Metastability filter. A grant rises only once the pair has split by a PFET
* threshold, so both grants stay low while the pair resolves. The PFETs are
* regular-Vt for speed and draw nothing in sleep, where each has its source and
* drain at one level.
XFS0 SGR   MS_N  MC_N VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XFS1 SGR   MS_N  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFC0 CGR   MC_N  MS_N VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XFC1 CGR   MC_N  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Cycle grant to the WLEN latch. The arbiter is placed beside the control,
* so GOREQ and GRANT_N stay short and the long wires carry only sleep nets.
XGR0 CGR   GRANT_N VDD VSS hokrel_inv wn=0.84 wp=0.84
CWGR GRANT_N VSS 2f

* Sleep state, set by the sleep grant while idle and cleared by SLEEP low. It
* holds without IDLE, which falls with VVDD.
XSS0 SGR   IDLE  SET_N VDD VSS hokrel_nand2_aon wn=0.42 wp=0.42
XSS1 SET_N SLQB  SLQ   VDD VSS hokrel_nand2_aon wn=0.42 wp=0.42
XSS2 SLQ   SLEEP SLQB  VDD VSS hokrel_nand2_aon wn=0.42 wp=0.42

* header drive, released by SLEEP alone
XSL0 SLEEP SLQ   SLEEP_N VDD VSS hokrel_nand2_aon wn=0.84 wp=0.84
XSL1 SLEEP_N SLEEP_I VDD VSS hokrel_inv     wn=1.26 wp=2.52
XSL2 SLEEP_I HDR_N   VDD VSS hokrel_inv_aon wn=1.00 wp=3.00
XSL3 HDR_N   HDR     VDD VSS hokrel_inv     wn=4.00 wp=8.00

* header, 160 um of hvt PFET for the wake ramp, under 1 nA off at ff, 85 C
* in the sleep bench
XH0  VVDD HDR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XH1  VVDD HDR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XH2  VVDD HDR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XH3  VVDD HDR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XH4  VVDD HDR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XH5  VVDD HDR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XH6  VVDD HDR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XH7  VVDD HDR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* VVDD discharge in sleep, 16 um to bring 9 pF below 10% of VDD about 3.3 ns
* after READY falls at ss in the sleep-entry bench
XDIS VVDD SLEEP_I VSS VSS sky130_fd_pr__nfet_01v8 w=16.00 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VVDD decoupling, about 9 pF of MIM
XCD0 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VVDD detector, long NMOS moves the threshold up toward VDD
XDT0 VVDD  DET   VDD VSS hokrel_inv wn=0.42 wp=2.00 lgn=2.00
XDT1 DET   OK    VDD VSS hokrel_inv_aon

* Minimum ready delay, 0.5 um devices to keep it short at ss, 85 C. The long
* PFETs leak a few pA/um, so these stay regular-Vt.
XMD0 OK    M1    VDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.50 lgp=0.50
XMD1 M1    M2    VDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.50 lgp=0.50
XMD2 M2    M3    VDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.50 lgp=0.50
XMD3 M3    M4    VDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.50 lgp=0.50
XRR0 OK    M4    SLEEP_N RRN VDD VSS hokrel_nand3_aon wn=0.42 wp=0.42
XRR1 RRN   RR    VDD VSS hokrel_inv_aon

* ready set only while CLK is low, cleared at once with RR
XRL0 RR    CLKA_N RS_N VDD VSS hokrel_nand2_aon wn=0.42 wp=0.42
XRL1 RS_N  RDQN  RDQ   VDD VSS hokrel_nand2_aon wn=0.42 wp=0.42
XRL2 RDQ   RR    RDQN  VDD VSS hokrel_nand2_aon wn=0.42 wp=0.42
XRD0 RR    RDQ   RDY_N VDD VSS hokrel_nand2_aon
XRD1 RDY_N READY VDD VSS hokrel_inv_aon wn=0.84 wp=1.68
* output latch enable, high while READY is low and in writes; READ is on
* VVDD, so it falls with VVDD in sleep
XRD2 READY READ RDEN_N VDD VSS hokrel_nand2 wn=0.84 wp=1.68
CWRDY  READY   VSS 15f
CWRDYN RDEN_N  VSS 15f
.ends hokrel_header

* ==============================================================================
* hokrel_header.spice - sleep header, VVDD detector and ready
* ==============================================================================
* Everything here is on the always-on VDD. SLEEP is taken only while CLK is
* low and the last cycle has ended, so entering sleep never cuts a cycle
* short. Leaving sleep is immediate. VVDD is pulled to VSS in sleep, which keeps
* gated nets out of mid-rail and off the always-on gates' inputs.
.subckt hokrel_header SLEEP CLK IDLE GOREQ GRANT_N READY READY_N VDD VVDD VSS
* cycle start grant
XGR0 GOREQ GRANT_N VDD VSS hokrel_inv

* clock, always on
XCK0 CLK   CLKA_N VDD VSS hokrel_inv
XCK1 CLKA_N CLKA  VDD VSS hokrel_inv

* sleep entry gate, IDLE only counts while READY is high
XSE0 CLKA_N IDLE READY SX VDD VSS hokrel_nand3 wn=0.42 wp=0.42
XSE1 SX    READY SEN    VDD VSS hokrel_nand2 wn=0.42 wp=0.42
XSE2 SEN   SEN_N VDD VSS hokrel_inv
XSLQ SLEEP SEN SEN_N SLQ SLQN VDD VSS hokrel_latch
XSL0 SLEEP SLQ SLEEP_N VDD VSS hokrel_nand2 wn=0.84 wp=0.84
XSL1 SLEEP_N SLEEP_I VDD VSS hokrel_inv wn=0.84 wp=1.68
XSL2 SLEEP_I HDR_N  VDD VSS hokrel_inv wn=1.00 wp=2.00
XSL3 HDR_N   HDR    VDD VSS hokrel_inv wn=4.00 wp=8.00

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

* VVDD discharge in sleep, 8 um to bring 9 pF below 10% of VDD within the
* sleep-entry bench's window at ss
XDIS VVDD SLEEP_I VSS VSS sky130_fd_pr__nfet_01v8 w=8.00 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VVDD decoupling, about 9 pF of MIM
XCD0 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VVDD detector, long NMOS moves the threshold up toward VDD
XDT0 VVDD  DET   VDD VSS hokrel_inv wn=0.42 wp=2.00 lgn=2.00
XDT1 DET   OK    VDD VSS hokrel_inv

* minimum ready delay, 0.5 um devices to keep it short at ss, 85 C
XMD0 OK    M1    VDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.50 lgp=0.50
XMD1 M1    M2    VDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.50 lgp=0.50
XMD2 M2    M3    VDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.50 lgp=0.50
XMD3 M3    M4    VDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.50 lgp=0.50
XRR0 OK    M4    SLEEP_N RRN VDD VSS hokrel_nand3 wn=0.42 wp=0.42
XRR1 RRN   RR    VDD VSS hokrel_inv

* ready rises only while CLK is low, falls at once
XRDQ RR    CLKA_N CLKA RDQ RDQN VDD VSS hokrel_latch
XRD0 RR    RDQ   RDY_N VDD VSS hokrel_nand2
XRD1 RDY_N READY VDD VSS hokrel_inv wn=0.84 wp=1.68
XRD2 READY READY_N VDD VSS hokrel_inv wn=0.84 wp=1.68
CWRDY  READY   VSS 15f
CWRDYN READY_N VSS 15f
.ends hokrel_header

* ==============================================================================
* hokrel_dout.spice - always-on output latch and Q driver
* ==============================================================================
* The latch runs on VDD and keeps the last read through sleep and wake-up.
* The amplifier nodes set it directly while RDEN_N is low: SC low raises QT
* (Q high) and ST low raises QB (Q low). Each amplifier node sees one PMOS and
* one NMOS gate at the rail end of its stack, so its load does not depend on
* the data held, which would otherwise lean every read toward the last one.
* RDEN_N, the NAND of READY and READ in the header, is high in sleep, on the
* VVDD ramp and in writes, and holds the latch whatever the amplifier nodes
* do then. Pull-ups are hvt, since the latch leaks from VDD all through sleep.
.subckt hokrel_dout ST SC RDEN_N Q VDD VSS
* QT side, set by SC low; minimum set device as it loads the amplifier node,
* and no fight to win, since SC low also opens the pull-down
XPT0 QT  QB      VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT1 TS  RDEN_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.061 as=0.244 pd=1.12 ps=2.26
XPT2 QT  SC      TS  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XNT0 QT  QB      TD  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XNT1 TD  SC      VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
XNT2 TD  RDEN_N VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42

* QB side, set by ST low
XPB0 QB  QT      VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB1 BS  RDEN_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.061 as=0.244 pd=1.12 ps=2.26
XPB2 QB  ST      BS  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XNB0 QB  QT      BD  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=1.12
XNB1 BD  ST      VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42
XNB2 BD  RDEN_N VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=1.12 ps=1.42

* Q driver, a flip-flop input and 13 fF of wire and pin, hvt pull-up for
* sleep; 0.64 um costs about 50 ps of access at ss and takes gate charge off
* QB in every read
XDP  Q   QB      VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XDN  Q   QB      VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimate to the pin
CWQ  Q   VSS 3f
.ends hokrel_dout

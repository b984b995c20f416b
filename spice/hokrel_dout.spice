* ==============================================================================
* hokrel_dout.spice - set-reset output latch and Q driver
* ==============================================================================
* Both amplifier nodes high hold the latch, so Q needs no enable and does not
* move when SAE falls. READY low resets it, and READY_N, on the always-on
* supply, holds Q low while VVDD is off.
.subckt hokrel_dout ST SC READY READY_N Q VVDD VDD VSS
* latch
XS   SC  QB  QT   VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XR   ST  QT  READY QB VVDD VSS hokrel_nand3 wn=0.42 wp=0.42
* Q driver, for a flip-flop input and 12 fF
XDRV QB  Q   VVDD VSS hokrel_inv wn=0.84 wp=1.68
* sleep clamp, always on
XCL  Q   READY_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimate to the pin
CWQ  Q   VSS 3f
.ends hokrel_dout

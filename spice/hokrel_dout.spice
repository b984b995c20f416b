* ==============================================================================
* hokrel_dout.spice - set-reset output latch and Q driver
* ==============================================================================
* The amplifier nodes see one inverter each, so their load does not depend on
* the data held, which would otherwise lean every read toward the last one.
* Both nodes high hold the latch, so Q needs no enable and does not move when
* SAE falls. READY_N, on the always-on supply, resets the latch and holds Q low
* while VVDD ramps, when the amplifier nodes still follow discharged bitlines,
* and the clamp holds Q while VVDD is off.
.subckt hokrel_dout ST SC READY_N Q VVDD VSS
* node buffers
XBT  ST  STN  VVDD VSS hokrel_inv wn=0.42 wp=0.42
XBC  SC  SCN  VVDD VSS hokrel_inv wn=0.42 wp=0.42

* latch, SCN high sets and STN high resets
XR   STN READY_N QB QT VVDD VSS hokrel_nor3 wn=0.42 wp=0.84
XS   SCN QT   QB   VVDD VSS hokrel_nor2 wn=0.42 wp=0.84

* Q driver from QT, which READY_N holds low, for a flip-flop input and 12 fF
XQB  QT  QD   VVDD VSS hokrel_inv wn=0.42 wp=0.42
XDRV QD  Q    VVDD VSS hokrel_inv wn=0.42 wp=0.84

* sleep clamp, always on
XCL  Q   READY_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimate to the pin
CWQ  Q   VSS 3f
.ends hokrel_dout

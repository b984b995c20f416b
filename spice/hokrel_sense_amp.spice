* ==============================================================================
* hokrel_sense_amp.spice - isolated-input voltage latch sense amplifier
* ==============================================================================
* SAE both closes the isolation devices and starts the tail, so ST follows BL
* and SC follows BLB until the latch fires. In writes SAE stays low and the
* nodes follow the written bitlines, which the output latch ignores because
* RDEN_N is high then.
.subckt hokrel_sense_amp BL BLB SAE ST SC VVDD VSS
* input isolation, 0.84 um so that the nodes keep up with the bitlines
XP0  BL  SAE  ST   VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP1  BLB SAE  SC   VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* latch pair, 0.75 um2 each, drawn as two halves each; 8.6 mV offset sigma
* over 100 seeded samples at tt on the extracted amplifier, 10.8 mV at L=0.4
XN0  ST  SC   TAIL VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.50 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1  SC  ST   TAIL VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.50 ad=0.435 as=0.435 pd=3.58 ps=3.58
* cross-coupled pull-ups
XP2  ST  SC   VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP3  SC  ST   VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* tail, small as it loads SAE sixteen times
XN2  TAIL SAE VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends hokrel_sense_amp

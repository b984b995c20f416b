* ==============================================================================
* hokrel_sense_timing.spice - replica trip, delay chain, SAE and DONE
* ==============================================================================
* Every chain stage is gated by TRIP, so the whole chain clears two gate delays
* after the replica bitline is precharged again. The screen tap is TRIP itself.
* TM picks the tap for reads only, and DONE always waits for the write tap.
.subckt hokrel_sense_timing RBL TM READ WRITE SAE WOFF RST_N ISO TRIP TAP_W VVDD VSS
* trip inverter, skewed high to cut the replica swing
XTR  RBL   TRIP  VVDD VSS hokrel_inv wn=0.84 wp=4.00

* delay chain
* production tap after one stage
XC1N TRIP  TRIP  C1N  VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XC1I C1N  TAP_P VVDD VSS hokrel_inv wn=0.42 wp=0.84
* on to the write tap, four stages from TRIP, idle in reads
XC2N TAP_P TRIP  WRITE C2N VVDD VSS hokrel_nand3 wn=0.42 wp=0.42
XC2I C2N  C2    VVDD VSS hokrel_inv wn=0.42 wp=0.84
XC3N C2    TRIP  C3N  VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XC3I C3N  C3    VVDD VSS hokrel_inv wn=0.42 wp=0.84
XC4N C3    TRIP  C4N  VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XC4I C4N  TAP_W VVDD VSS hokrel_inv wn=0.42 wp=0.84

* tap select, settled before the cycle
XTM0 TM    TMN   VVDD VSS hokrel_inv
XTM1 TM    READ  SCR_N VVDD VSS hokrel_nand2
XTM2 TMN   READ  PRD_N VVDD VSS hokrel_nand2
XTM3 SCR_N SCR   VVDD VSS hokrel_inv
XTM4 PRD_N PRD   VVDD VSS hokrel_inv

* SAE, two gates from TRIP into 16 tails of 1.0 um and wire
XSE0 SCR   TRIP  SS_N  VVDD VSS hokrel_nand2 wn=1.00 wp=1.00
XSE1 PRD   TAP_P SP_N  VVDD VSS hokrel_nand2 wn=1.00 wp=1.00
XSE2 SS_N  SP_N  SAE   VVDD VSS hokrel_nand2 wn=2.00 wp=2.50
CWSAE SAE VSS 12f

* wordline end, a copy of SAE for the high predecode and the replica
* wordline gate, so that a read's wordline falls three gates after SAE
* rather than after the WLEN reset
XWO0 SS_N  SP_N  WOFF  VVDD VSS hokrel_nand2 wn=2.00 wp=2.00
CWWOFF WOFF VSS 5f

* isolation, SAE or a write
XIS0 SS_N  SP_N  READ  ISO VVDD VSS hokrel_nand3 wn=1.50 wp=1.50

* DONE ends writes, SAE or DONE resets WLEN
XDN0 TAP_W WRITE DONE_N VVDD VSS hokrel_nand2
XRS0 SS_N  SP_N  DONE_N RST VVDD VSS hokrel_nand3 wn=0.84 wp=0.84
XRS1 RST   RST_N VVDD VSS hokrel_inv
.ends hokrel_sense_timing

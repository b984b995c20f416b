* ==============================================================================
* hokrel_sense_timing.spice - replica trips, write chain, SAE and DONE
* ==============================================================================
* Two gates trip on the replica bitline, the screen tap TRIP early and the
* production tap TAP_P later. TAP_P is also WOFF, which ends a read's wordline
* and the replica wordline, and it stays low in writes. TM picks the tap for
* reads only, and DONE always waits for the write tap.
.subckt hokrel_sense_timing RBL TM READ WRITE SAE TAP_P RST_N TRIP TAP_W VVDD VSS
* screen trip, long pull-down so that it trips high on RBL
XTR  RBL   TRIP  VVDD VSS hokrel_inv wn=0.42 wp=4.20 lgn=0.80

* production trip, reads only, into its SAE gate, four predecode gates and
* the replica wordline gate
XTP  RBL   WRITE TAP_P VVDD VSS hokrel_nor2 wn=1.00 wp=4.00
CWWOFF TAP_P VSS 5f

* write chain, four stages from TRIP, each gated by TRIP so that the chain
* clears two gate delays after RBL is precharged again, and quiet in reads.
* Four plain inverters before the last stage hold the wordline long enough
* for the extracted cell to flip, without loading TRIP. Their 0.6 um channels
* give about 0.16 ns a stage at ff, 85 C, where the margin is least, so four
* stages do the work of about twenty short ones.
XC1N TRIP  WRITE C1N  VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XC1I C1N  C1    VVDD VSS hokrel_inv wn=0.42 wp=0.84
XC2N C1    TRIP  C2N  VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XC2I C2N  C2    VVDD VSS hokrel_inv wn=0.42 wp=0.84
XC3N C2    TRIP  C3N  VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XC3I C3N  C3    VVDD VSS hokrel_inv wn=0.42 wp=0.84
XCD0 C3    CD0  VVDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.60 lgp=0.60
XCD1 CD0   CD1  VVDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.60 lgp=0.60
XCD2 CD1   CD2  VVDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.60 lgp=0.60
XCD3 CD2   CD3  VVDD VSS hokrel_inv wn=0.42 wp=0.84 lgn=0.60 lgp=0.60
XC4N CD3   TRIP  C4N  VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XC4I C4N  TAP_W VVDD VSS hokrel_inv wn=0.42 wp=0.84

* tap select, settled before the cycle
XTM0 TM    TMN   VVDD VSS hokrel_inv
XTM1 TM    READ  SCR_N VVDD VSS hokrel_nand2
XTM2 TMN   READ  PRD_N VVDD VSS hokrel_nand2
XTM3 SCR_N SCR   VVDD VSS hokrel_inv
XTM4 PRD_N PRD   VVDD VSS hokrel_inv

* SAE, two gates from TRIP into 16 tails, 32 isolation gates and wire
XSE0 SCR   TRIP  SS_N  VVDD VSS hokrel_nand2 wn=1.00 wp=1.00
XSE1 PRD   TAP_P SP_N  VVDD VSS hokrel_nand2 wn=1.00 wp=1.00
XSE2 SS_N  SP_N  SAE   VVDD VSS hokrel_nand2 wn=1.80 wp=2.10
CWSAE SAE VSS 3f

* DONE ends writes, SAE or DONE resets WLEN
XDN0 TAP_W WRITE DONE_N VVDD VSS hokrel_nand2
XRS0 SS_N  SP_N  DONE_N RST VVDD VSS hokrel_nand3 wn=0.84 wp=0.84
XRS1 RST   RST_N VVDD VSS hokrel_inv
.ends hokrel_sense_timing

* ==============================================================================
* hokrel_predecode.spice - two 2-to-4 address predecoders
* ==============================================================================
* A and AN come from the address latches. PL selects within a group of four
* rows and PH selects the group while WLEN is high, so WLEN drives four gates
* rather than sixteen. WOFF ends a read's wordline three gates after SAE,
* without waiting for WLEN to be reset. Writes have no WOFF and end with WLEN.
.subckt hokrel_predecode A0 A0N A1 A1N A2 A2N A3 A3N WLEN WOFF PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 VVDD VSS
* low pair, 0.64 um as each drives only its inverter
XL0  A1N A0N NL0 VVDD VSS hokrel_nand2 wn=0.64 wp=0.64
XL1  A1N A0  NL1 VVDD VSS hokrel_nand2 wn=0.64 wp=0.64
XL2  A1  A0N NL2 VVDD VSS hokrel_nand2 wn=0.64 wp=0.64
XL3  A1  A0  NL3 VVDD VSS hokrel_nand2 wn=0.64 wp=0.64
XIL0 NL0 PL0 VVDD VSS hokrel_inv wn=0.84 wp=1.68
XIL1 NL1 PL1 VVDD VSS hokrel_inv wn=0.84 wp=1.68
XIL2 NL2 PL2 VVDD VSS hokrel_inv wn=0.84 wp=1.68
XIL3 NL3 PL3 VVDD VSS hokrel_inv wn=0.84 wp=1.68
* high pair, gated by WLEN and ended by WOFF; sized as the replica's XRPG
* so that the replica wordline tracks the selected one
XH0  A3N A2N WLEN NH0 VVDD VSS hokrel_nand3 wn=0.84 wp=0.64
XH1  A3N A2  WLEN NH1 VVDD VSS hokrel_nand3 wn=0.84 wp=0.64
XH2  A3  A2N WLEN NH2 VVDD VSS hokrel_nand3 wn=0.84 wp=0.64
XH3  A3  A2  WLEN NH3 VVDD VSS hokrel_nand3 wn=0.84 wp=0.64
XIH0 NH0 WOFF PH0 VVDD VSS hokrel_nor2 wn=0.84 wp=1.50
XIH1 NH1 WOFF PH1 VVDD VSS hokrel_nor2 wn=0.84 wp=1.50
XIH2 NH2 WOFF PH2 VVDD VSS hokrel_nor2 wn=0.84 wp=1.50
XIH3 NH3 WOFF PH3 VVDD VSS hokrel_nor2 wn=0.84 wp=1.50
* wire estimate, predecode lines along the drivers
CWL0 PL0 VSS 5f
CWL1 PL1 VSS 5f
CWL2 PL2 VSS 5f
CWL3 PL3 VSS 5f
CWH0 PH0 VSS 5f
CWH1 PH1 VSS 5f
CWH2 PH2 VSS 5f
CWH3 PH3 VSS 5f
.ends hokrel_predecode

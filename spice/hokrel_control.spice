* ==============================================================================
* hokrel_control.spice - clock, input latches, wordline enable and column control
* ==============================================================================
* The input latches are open only while CLK is low and the last cycle has
* fully ended (WLEN, the replica trip and the write tap low), so a short CLK
* high time can not change WEN under a running cycle. They close on the CLK
* pin itself, one gate from it, because the user's flip-flops change A, D and
* WEN one clock-to-Q after the same edge. The ARM latch allows one WLEN pulse a
* cycle. WLEN is reset by SAE in reads and by DONE in writes.
.subckt hokrel_control CLK CEN WEN TM A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 READY TRIP TAP_W RST_N
+ A0Q A0N A1Q A1N A2Q A2N A3Q A3N DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ WLEN PRE_N WE READ WRITE IDLE TMQ GOREQ GRANT_N VVDD VSS
* clock buffer, small on the pin
XCK0 CLK   CLKN  VVDD VSS hokrel_inv wn=0.42 wp=0.84
XCK1 CLKN  CLKI  VVDD VSS hokrel_inv wn=0.42 wp=0.84
* CLK pin wire along the 23 input latches
CWCK CLK   VSS   10f

* end of cycle
XID0 WLEN_I TRIP  I1N   VVDD VSS hokrel_nor2
XID1 I1     TAP_W IDLE  VVDD VSS hokrel_nor2
XID2 I1N    I1    VVDD VSS hokrel_inv

* latch enable, one gate from the CLK pin into 7 latches and the ARM gate
XLE0 IDLE  BUSY  VVDD VSS hokrel_inv
XLE1 CLK   BUSY  LEN   VVDD VSS hokrel_nor2 wn=1.00 wp=1.26
XLE2 LEN   LEN_N VVDD VSS hokrel_inv
CWLE  LEN   VSS 5f
CWLEN LEN_N VSS 5f

* input latches
XLCE CEN CLK LEN LEN_N CENQ ENQ   VVDD VSS hokrel_input_latch
XLWE WEN CLK LEN LEN_N WENQ WRITE VVDD VSS hokrel_input_latch
XLTM TM  CLK LEN LEN_N TMQ  TMN   VVDD VSS hokrel_input_latch
* address outputs at half the default, each feeds two predecode gates
XLA0 A0  CLK LEN LEN_N A0Q  A0N   VVDD VSS hokrel_input_latch wqp=0.84 wqn=0.42 wbp=0.84 wbn=0.42
XLA1 A1  CLK LEN LEN_N A1Q  A1N   VVDD VSS hokrel_input_latch wqp=0.84 wqn=0.42 wbp=0.84 wbn=0.42
XLA2 A2  CLK LEN LEN_N A2Q  A2N   VVDD VSS hokrel_input_latch wqp=0.84 wqn=0.42 wbp=0.84 wbn=0.42
XLA3 A3  CLK LEN LEN_N A3Q  A3N   VVDD VSS hokrel_input_latch wqp=0.84 wqn=0.42 wbp=0.84 wbn=0.42

* data latches, opened only when the coming cycle is a write, so that reads
* leave their sixteen clock loads still; LD is one gate from the CLK pin
* WEN is taken at the pin here rather than behind its latch, which is the same
* level whenever LD can open, and saves three gates of write setup.
XLD0W WEN   WENP  VVDD VSS hokrel_inv
XLD0N IDLE  WENP  LDX   VVDD VSS hokrel_nand2
XLD0E CLK   LDX   LD    VVDD VSS hokrel_nor2 wn=2.00 wp=4.00
XLD0I LD    LDN   VVDD VSS hokrel_inv wn=0.84 wp=1.68
CWLD  LD    VSS 8f
CWLDN LDN   VSS 8f
XLD0  D0  CLK LD LDN DQ0  DN0  VVDD VSS hokrel_input_latch
XLD1  D1  CLK LD LDN DQ1  DN1  VVDD VSS hokrel_input_latch
XLD2  D2  CLK LD LDN DQ2  DN2  VVDD VSS hokrel_input_latch
XLD3  D3  CLK LD LDN DQ3  DN3  VVDD VSS hokrel_input_latch
XLD4  D4  CLK LD LDN DQ4  DN4  VVDD VSS hokrel_input_latch
XLD5  D5  CLK LD LDN DQ5  DN5  VVDD VSS hokrel_input_latch
XLD6  D6  CLK LD LDN DQ6  DN6  VVDD VSS hokrel_input_latch
XLD7  D7  CLK LD LDN DQ7  DN7  VVDD VSS hokrel_input_latch
XLD8  D8  CLK LD LDN DQ8  DN8  VVDD VSS hokrel_input_latch
XLD9  D9  CLK LD LDN DQ9  DN9  VVDD VSS hokrel_input_latch
XLD10 D10 CLK LD LDN DQ10 DN10 VVDD VSS hokrel_input_latch
XLD11 D11 CLK LD LDN DQ11 DN11 VVDD VSS hokrel_input_latch
XLD12 D12 CLK LD LDN DQ12 DN12 VVDD VSS hokrel_input_latch
XLD13 D13 CLK LD LDN DQ13 DN13 VVDD VSS hokrel_input_latch
XLD14 D14 CLK LD LDN DQ14 DN14 VVDD VSS hokrel_input_latch
XLD15 D15 CLK LD LDN DQ15 DN15 VVDD VSS hokrel_input_latch

* one start a cycle
XAR0 LEN_N  ARMB  ARM   VVDD VSS hokrel_nand2
XAR1 ARM    WLENB_I ARMB VVDD VSS hokrel_nand2
XGO0 ENQ    READY G2    VVDD VSS hokrel_nand2
XGO1 G2     GOEN  VVDD VSS hokrel_inv
XGO2 CLKI   ARM   GOEN  GO_N VVDD VSS hokrel_nand3 wn=1.26 wp=0.84
XGO3 GO_N   GOREQ VVDD VSS hokrel_inv

* WLEN set-reset latch, reset wins only after GO has fallen
XWL0 GRANT_N WLENB_I WLEN_I VVDD VSS hokrel_nand2
XWL1 WLEN_I RST_N READY WLENB_I VVDD VSS hokrel_nand3 wn=0.84 wp=0.84

* WLEN and precharge drivers, 5 predecode gates and 17 precharges
XWB0 WLEN_I WLEN_D VVDD VSS hokrel_inv wn=1.00 wp=2.00
XWB1 WLEN_D WLEN   VVDD VSS hokrel_inv wn=0.84 wp=1.68
XPB1 WLEN_D PRE_N  VVDD VSS hokrel_inv wn=1.00 wp=2.00
CWWLEN WLEN  VSS 5f
CWPRE  PRE_N VSS 3f

* write enable, 32 driver gates
XWE0 WLEN   WRITE WE_N  VVDD VSS hokrel_nand2 wn=0.42 wp=0.42
XWE1 WE_N   WE    VVDD VSS hokrel_inv wn=1.50 wp=3.00
CWWE WE VSS 3f

* read select
XRD0 WRITE  READ  VVDD VSS hokrel_inv wn=0.84 wp=1.68
.ends hokrel_control

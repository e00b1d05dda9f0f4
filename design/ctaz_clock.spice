* ---------------------------------------------------------------------------
* ctaz_clock.spice  two-phase clock with counted reset
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Logic gates
* ---------------------------------------------------------------------------
.subckt clock_inverter A Y VDD VSS
XMN   Y     A     VSS   VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XMP   Y     A     VDD   VDD sg13_lv_pmos w=0.6u   l=0.2u  ng=1 m=1
.ends

.subckt clock_keeper A Y VDD VSS
XMN   Y     A     VSS   VSS sg13_lv_nmos w=0.15u  l=0.5u  ng=1 m=1
XMP   Y     A     VDD   VDD sg13_lv_pmos w=0.15u  l=0.5u  ng=1 m=1
.ends

.subckt clock_driver A Y VDD VSS
XMN   Y     A     VSS   VSS sg13_lv_nmos w=0.6u   l=0.2u  ng=1 m=1
XMP   Y     A     VDD   VDD sg13_lv_pmos w=1.2u   l=0.2u  ng=1 m=1
.ends

.subckt clock_nand2 A B Y VDD VSS
XMNA  Y     A     NS    VSS sg13_lv_nmos w=0.6u   l=0.2u  ng=1 m=1
XMNB  NS    B     VSS   VSS sg13_lv_nmos w=0.6u   l=0.2u  ng=1 m=1
XMPA  Y     A     VDD   VDD sg13_lv_pmos w=0.6u   l=0.2u  ng=1 m=1
XMPB  Y     B     VDD   VDD sg13_lv_pmos w=0.6u   l=0.2u  ng=1 m=1
.ends

.subckt clock_nor2 A B Y VDD VSS
XMNA  Y     A     VSS   VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XMNB  Y     B     VSS   VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XMPA  PS    A     VDD   VDD sg13_lv_pmos w=1.2u   l=0.2u  ng=1 m=1
XMPB  Y     B     PS    VDD sg13_lv_pmos w=1.2u   l=0.2u  ng=1 m=1
.ends

.subckt clock_nor3 A B C Y VDD VSS
XMNA  Y     A     VSS   VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XMNB  Y     B     VSS   VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XMNC  Y     C     VSS   VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XMPA  PS    A     VDD   VDD sg13_lv_pmos w=1.8u   l=0.2u  ng=1 m=1
XMPB  PT    B     PS    VDD sg13_lv_pmos w=1.8u   l=0.2u  ng=1 m=1
XMPC  Y     C     PT    VDD sg13_lv_pmos w=1.8u   l=0.2u  ng=1 m=1
.ends

.subckt clock_gate A Y EN ENB VDD VSS
XMN   A     EN    Y     VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XMP   A     ENB   Y     VDD sg13_lv_pmos w=0.3u   l=0.2u  ng=1 m=1
.ends

* ---------------------------------------------------------------------------
* Rising-edge flip-flop with asynchronous clear
* ---------------------------------------------------------------------------
* The master is open while KB is high and the slave while KA is high. KA and
* KB never overlap, so data cannot race through both latches at an edge.
* Clear holds the master at 0 through the NAND and the slave at 0 through
* the NOR, so a clear released while CLK is high waits for the next rising
* edge.
.subckt clock_flop D Q KA KAB KB KBB CLR CLRB VDD VSS
XG1   D     MA    KB    KBB   VDD VSS clock_gate
XN1   MA    CLRB  MB    VDD VSS clock_nand2
XI1   MB    MF    VDD VSS clock_keeper
XG2   MF    MA    KBB   KB    VDD VSS clock_gate
XG3   MB    SA    KA    KAB   VDD VSS clock_gate
XN2   SA    CLR   Q     VDD VSS clock_nor2
XI2   Q     SF    VDD VSS clock_keeper
XG4   SF    SA    KAB   KA    VDD VSS clock_gate
.ends

* ---------------------------------------------------------------------------
* Delay element
* ---------------------------------------------------------------------------
* Two long-channel inverters, each loaded by a MOS gate, and a weak inverter
* that squares the slow edge before the output stage, so the crowbar
* current stays small. D1 is high and D2 low while PD is asserted, so D1 is
* loaded by a PMOS gate and D2 by an NMOS gate, both then at zero bias and
* free of gate leakage.
.subckt clock_delay A Y VDD VSS
XMN1  D1    A     VSS   VSS sg13_lv_nmos w=0.15u  l=10u   ng=1 m=1
XMP1  D1    A     VDD   VDD sg13_lv_pmos w=0.4u   l=10u   ng=1 m=1
XMC1  VDD   D1    VDD   VDD sg13_lv_pmos w=2.4u   l=3u    ng=1 m=1
XMN2  D2    D1    VSS   VSS sg13_lv_nmos w=0.15u  l=10u   ng=1 m=1
XMP2  D2    D1    VDD   VDD sg13_lv_pmos w=0.4u   l=10u   ng=1 m=1
XMC2  VSS   D2    VSS   VSS sg13_lv_nmos w=2.4u   l=3u    ng=1 m=1
XMN3  Y     D2    VSS   VSS sg13_lv_nmos w=0.15u  l=1u    ng=1 m=1
XMP3  Y     D2    VDD   VDD sg13_lv_pmos w=0.3u   l=1u    ng=1 m=1
.ends

* ---------------------------------------------------------------------------
* Clock generator
* ---------------------------------------------------------------------------
.subckt ctaz_clock VDD VSS CLK PD P1 P1B P2 P2B RST RSTB

* clock and clear buffers
XIC1  CLK   CKB   VDD VSS clock_inverter
XIC2  CKB   CK    VDD VSS clock_inverter
XIR1  PD    CLRB  VDD VSS clock_inverter
XIR2  CLRB  CLR   VDD VSS clock_inverter

* non-overlapping clocks of the count
XK1   CKB   KBD   KA    VDD VSS clock_nor2
XK2   CK    KAD   KB    VDD VSS clock_nor2
XK3   KA    KAB   VDD VSS clock_inverter
XK4   KAB   KAD   VDD VSS clock_inverter
XK5   KB    KBB   VDD VSS clock_inverter
XK6   KBB   KBD   VDD VSS clock_inverter

* reset count, two rising edges of CLK
XF1   VDD   Q1    KA    KAB   KB    KBB   CLR   CLRB  VDD VSS clock_flop
XF2   Q1    Q2    KA    KAB   KB    KBB   CLR   CLRB  VDD VSS clock_flop
XIQ1  Q2    RST   VDD VSS clock_driver
XIQ2  RST   RSTB  VDD VSS clock_driver

* phase 1
XO1   CKB   P2    RST   N1    VDD VSS clock_nor3
XD1   N1    E1    VDD VSS clock_delay
XB1   E1    P1    VDD VSS clock_driver
XC1   P1    P1B   VDD VSS clock_driver

* phase 2
XO2   CK    P1    RST   N2    VDD VSS clock_nor3
XD2   N2    E2    VDD VSS clock_delay
XB2   E2    P2    VDD VSS clock_driver
XC2   P2    P2B   VDD VSS clock_driver

.ends

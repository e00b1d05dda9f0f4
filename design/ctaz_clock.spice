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

.subckt clock_driver A Y VDD VSS
XMN   Y     A     VSS   VSS sg13_lv_nmos w=0.6u   l=0.2u  ng=1 m=1
XMP   Y     A     VDD   VDD sg13_lv_pmos w=1.2u   l=0.2u  ng=1 m=1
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


* ---------------------------------------------------------------------------
* Dynamic shift stage with clear
* ---------------------------------------------------------------------------
* Transmission gates on the two phases, with no static feedback, so Q
* takes D after one phase 2 and the next phase 1. M and S keep their level
* on 13.5 fF of MIM between refreshes. PD clears M to 0 and S to 1.
.subckt clock_shift D Q F1 F1B F2 F2B PD PDB VDD VSS
XTMN  D     F2    M     VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XTMP  D     F2B   M     VDD sg13_lv_pmos w=0.3u   l=0.2u  ng=1 m=1
XIM   M     MB    VDD VSS clock_inverter
XTSN  MB    F1    S     VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XTSP  MB    F1B   S     VDD sg13_lv_pmos w=0.3u   l=0.2u  ng=1 m=1
XIS   S     Q     VDD VSS clock_inverter
XCLM  M     PD    VSS   VSS sg13_lv_nmos w=0.3u   l=0.2u  ng=1 m=1
XCLS  S     PDB   VDD   VDD sg13_lv_pmos w=0.3u   l=0.2u  ng=1 m=1
XCM   M     VSS   cap_cmim w=3u l=3u m=1
XCS   S     VSS   cap_cmim w=3u l=3u m=1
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

* phases before the reset, F1 with CLK high and F2 with CLK low
* PD holds both low, which leaves every MOS load of the delay elements at
* zero bias and so free of gate leakage.
XO1   CKB   F2    PD    N1    VDD VSS clock_nor3
XD1   N1    E1    VDD VSS clock_delay
XF1   E1    F1    VDD VSS clock_inverter
XO2   CK    F1    PD    N2    VDD VSS clock_nor3
XD2   N2    E2    VDD VSS clock_delay
XF2   E2    F2    VDD VSS clock_inverter

* reset count, two shift stages from VDD
* The first stage takes its 1 in the first phase 2 after PD falls, or in
* the part of it that is left, so Q2 rises at the second rising edge of
* CLK. Nothing in the count holds a state by static feedback, and D stays
* at VDD, so every phase refreshes the stages after the count. That holds
* only while M keeps its level through phase 1. With fast NMOS at 85 C the
* off clear device and the junctions empty M within a 25 us phase, so RST
* re-asserts every period there (ctaz_clock:miss:count_hot_fast).
XS1   VDD   Q1    F1    E1    F2    E2    PD    CLRB  VDD VSS clock_shift
XS2   Q1    Q2    F1    E1    F2    E2    PD    CLRB  VDD VSS clock_shift
XIQ1  Q2    RST   VDD VSS clock_driver
XIQ2  RST   RSTB  VDD VSS clock_driver

* phases held low while the reset is closed
XP1   E1    RST   P1    VDD VSS clock_nor2
XC1   P1    P1B   VDD VSS clock_driver
XP2   E2    RST   P2    VDD VSS clock_nor2
XC2   P2    P2B   VDD VSS clock_driver

.ends

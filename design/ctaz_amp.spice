* ---------------------------------------------------------------------------
* ctaz_amp.spice  continuous-time auto-zeroed output amplifier
* ---------------------------------------------------------------------------

.subckt ctaz_amp VDD VSS INP INN OUT CLK PD IBIAS

* ---------------------------------------------------------------------------
* Amplifiers, reference and clock
* ---------------------------------------------------------------------------
* NIP is the switched primary input of the nulling amplifier. NH and NR
* are the hold node on Cn and its replica, MH and MR the hold node on Cm
* and its replica, and NO is the nulling output.
XMAIN VDD   VSS   INP   INN   MH    MR    OUT   IBM   PD    main_amp
XNUL  VDD   VSS   NIP   INN   NR    NH    NO    IBN   az_core
XREF  VDD   VSS   INP   INN   IBR   VREFA vrefa_ref
XCLK  VDD   VSS   CLK   PD    P1    P1B   P2    P2B   RST   RSTB  ctaz_clock

* ---------------------------------------------------------------------------
* IBIAS copies
* ---------------------------------------------------------------------------
* The pin current is mirrored once to a PMOS diode, and one 1 uA copy is
* sourced into the IBIAS diode of each cell and of the reference. XCIB,
* 150 fF on the pin, filters the bias line.
XNB   IBIAS IBIAS VSS   VSS sg13_lv_nmos w=2u     l=4u    ng=1 m=1
XCIB  IBIAS VSS   cap_cmim w=10u l=10u m=1
XNM   PBI   IBIAS VSS   VSS sg13_lv_nmos w=2u     l=4u    ng=1 m=1
XPB   PBI   PBI   VDD   VDD sg13_lv_pmos w=2u     l=4u    ng=1 m=1
XPM   IBM   PBI   VDD   VDD sg13_lv_pmos w=2u     l=4u    ng=1 m=1
XPN   IBN   PBI   VDD   VDD sg13_lv_pmos w=2u     l=4u    ng=1 m=1
XPR   IBR   PBI   VDD   VDD sg13_lv_pmos w=2u     l=4u    ng=1 m=1

* ---------------------------------------------------------------------------
* Power-down of the bias
* ---------------------------------------------------------------------------
XIPP  PDB   PD    VDD   VDD sg13_lv_pmos w=1u     l=0.5u  ng=1 m=1
XIPN  PDB   PD    VSS   VSS sg13_lv_nmos w=0.5u   l=0.5u  ng=1 m=1
XSB   IBIAS PD    VSS   VSS sg13_lv_nmos w=0.5u   l=0.5u  ng=1 m=1
XSP   PBI   PDB   VDD   VDD sg13_lv_pmos w=0.5u   l=0.5u  ng=1 m=1
XSN   IBN   PD    VSS   VSS sg13_lv_nmos w=0.5u   l=0.5u  ng=1 m=1
XSR   IBR   PD    VSS   VSS sg13_lv_nmos w=0.5u   l=0.5u  ng=1 m=1

* ---------------------------------------------------------------------------
* Input switches of the nulling amplifier
* ---------------------------------------------------------------------------
* NIP is tied to INN in phase 1 and to INP in phase 2.
XT1N  NIP   P1    INN   VSS sg13_lv_nmos w=0.5u   l=0.13u ng=1 m=1
XT1P  NIP   P1B   INN   VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1
XT2N  NIP   P2    INP   VSS sg13_lv_nmos w=0.5u   l=0.13u ng=1 m=1
XT2P  NIP   P2B   INP   VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1

* ---------------------------------------------------------------------------
* Hold switches with half-size dummies
* ---------------------------------------------------------------------------
* Each hold switch is a PMOS whose dummy, half its width with drain and
* source on the hold node, takes back the channel charge at turn-off. The
* replica of each hold node has the same switch to VREFA on the same
* phase, so the injected charge is common mode on the auxiliary pair.
XS1   NO    P1B   NH    VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1
XD1   NH    P1    NH    VDD sg13_lv_pmos w=0.5u   l=0.13u ng=1 m=1
XS1R  VREFA P1B   NR    VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1
XD1R  NR    P1    NR    VDD sg13_lv_pmos w=0.5u   l=0.13u ng=1 m=1
XS2   NO    P2B   MH    VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1
XD2   MH    P2    MH    VDD sg13_lv_pmos w=0.5u   l=0.13u ng=1 m=1
XS2R  VREFA P2B   MR    VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1
XD2R  MR    P2    MR    VDD sg13_lv_pmos w=0.5u   l=0.13u ng=1 m=1

* ---------------------------------------------------------------------------
* Reset of the hold nodes to VREFA
* ---------------------------------------------------------------------------
XRNH  VREFA RSTB  NH    VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1
XRNR  VREFA RSTB  NR    VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1
XRMH  VREFA RSTB  MH    VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1
XRMR  VREFA RSTB  MR    VDD sg13_lv_pmos w=1u     l=0.13u ng=1 m=1

* ---------------------------------------------------------------------------
* Hold capacitors and replicas
* ---------------------------------------------------------------------------
* Four 28.9 um units make 5.01 pF each. The kit's cap_cmim ignores m, so
* every unit is its own instance. The top plate is on the hold node.
XCM1  MH    VSS   cap_cmim w=28.9u l=28.9u m=1
XCM2  MH    VSS   cap_cmim w=28.9u l=28.9u m=1
XCM3  MH    VSS   cap_cmim w=28.9u l=28.9u m=1
XCM4  MH    VSS   cap_cmim w=28.9u l=28.9u m=1
XCR1  MR    VSS   cap_cmim w=28.9u l=28.9u m=1
XCR2  MR    VSS   cap_cmim w=28.9u l=28.9u m=1
XCR3  MR    VSS   cap_cmim w=28.9u l=28.9u m=1
XCR4  MR    VSS   cap_cmim w=28.9u l=28.9u m=1
XCN1  NH    VSS   cap_cmim w=28.9u l=28.9u m=1
XCN2  NH    VSS   cap_cmim w=28.9u l=28.9u m=1
XCN3  NH    VSS   cap_cmim w=28.9u l=28.9u m=1
XCN4  NH    VSS   cap_cmim w=28.9u l=28.9u m=1
XCQ1  NR    VSS   cap_cmim w=28.9u l=28.9u m=1
XCQ2  NR    VSS   cap_cmim w=28.9u l=28.9u m=1
XCQ3  NR    VSS   cap_cmim w=28.9u l=28.9u m=1
XCQ4  NR    VSS   cap_cmim w=28.9u l=28.9u m=1

.ends ctaz_amp

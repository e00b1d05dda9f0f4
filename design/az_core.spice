* ---------------------------------------------------------------------------
* az_core.spice  four-port telescopic input stage
* ---------------------------------------------------------------------------

.subckt az_core VDD VSS INP INN AUXP AUXN OUT IBIAS

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------
XMB   IBIAS IBIAS VSS   VSS sg13_lv_nmos w=2u    l=4u  ng=1 m=1
XMT   TAILP IBIAS VSS   VSS sg13_lv_nmos w=3.5u  l=4u  ng=1 m=2
XMTA  TAILA IBIAS VSS   VSS sg13_lv_nmos w=1.2u  l=4u  ng=1 m=2
XMBP  PBG   IBIAS VSS   VSS sg13_lv_nmos w=2u    l=4u  ng=1 m=1
XMPD  PBG   PBG   VDD   VDD sg13_lv_pmos w=2u    l=4u  ng=1 m=1

* ---------------------------------------------------------------------------
* NMOS cascode bias, a replica of the primary stack
* ---------------------------------------------------------------------------
* The follower halves XMRFP and XMRF copy one primary unit each, gates on
* INP and INN, so TR sits at the primary tail level and follows the input
* common mode, process and temperature, and both inputs carry the same
* follower gate. They keep the primary unit's 2.5 um finger, for the same
* reason as the cascode replica below.
* XMRM, held in triode, adds the pair's margin, and XMRC, two 4 um fingers
* at the cascodes' current density, puts VBN one cascode Vgs above that, so
* XR stays just above the pair's saturation voltage. A 4 um finger has about
* 30 mV more Vgs than a 16 um one here, so the replica must keep the
* cascodes' finger width.
XMRFP VDD   INP   TR    VSS sg13_lv_nmos w=2.5u  l=16u ng=1 m=1
XMRF  VDD   INN   TR    VSS sg13_lv_nmos w=2.5u  l=16u ng=1 m=1
XMRS  TR    IBIAS VSS   VSS sg13_lv_nmos w=2.75u l=4u  ng=1 m=1
XMPS  VBN   PBG   VDD   VDD sg13_lv_pmos w=1u    l=4u  ng=1 m=1
XMRC  VBN   VBN   RR    VSS sg13_lv_nmos w=8u    l=8u  ng=2 m=1
XMRM  RR    VBN   TR    VSS sg13_lv_nmos w=0.65u l=8u  ng=1 m=1

* ---------------------------------------------------------------------------
* PMOS cascode bias, a replica of the load stack
* ---------------------------------------------------------------------------
* XMPT in triode sets the load's source-drain voltage at PQ, and XMPW
* copies one finger of the PMOS cascode, so PL and PR sit near PQ.
XMBC  VBP   IBIAS VSS   VSS sg13_lv_nmos w=1u    l=4u  ng=1 m=1
XMPW  VBP   VBP   PQ    VDD sg13_lv_pmos w=4u    l=2u  ng=1 m=1
XMPT  PQ    VBP   VDD   VDD sg13_lv_pmos w=1u    l=4u  ng=1 m=1

* ---------------------------------------------------------------------------
* Primary and auxiliary pairs
* ---------------------------------------------------------------------------
* The auxiliary drains join the PMOS cascode sources, so the auxiliary pair
* has its own headroom and no longer shares XL and XR with the primary pair.
* The primary pair is drawn as two rows of 2.5 um units, ABBA over BAAB, so
* that its split gate tracks change order from one row to the next and INP
* and INN see the same wiring.
XM1   XL    INP   TAILP VSS sg13_lv_nmos w=2.5u  l=16u ng=1 m=4
XM2   XR    INN   TAILP VSS sg13_lv_nmos w=2.5u  l=16u ng=1 m=4
XM3   PL    AUXP  TAILA VSS sg13_lv_nmos w=0.5u  l=16u ng=1 m=2
XM4   PR    AUXN  TAILA VSS sg13_lv_nmos w=0.5u  l=16u ng=1 m=2

* ---------------------------------------------------------------------------
* Cascodes and load
* ---------------------------------------------------------------------------
* The NMOS cascodes are eight fingers wide so that their Vdsat leaves the
* box of the hold range room at ff 85 C 1.14 V with IBIAS 20 % high.
XM5   YL    VBN   XL    VSS sg13_lv_nmos w=32u   l=8u  ng=8 m=1
XM6   OUT   VBN   XR    VSS sg13_lv_nmos w=32u   l=8u  ng=8 m=1
XM7   PL    YL    VDD   VDD sg13_lv_pmos w=8u    l=2u  ng=2 m=2
XM8   PR    YL    VDD   VDD sg13_lv_pmos w=8u    l=2u  ng=2 m=2
XM9   YL    VBP   PL    VDD sg13_lv_pmos w=16u   l=2u  ng=4 m=1
XM10  OUT   VBP   PR    VDD sg13_lv_pmos w=16u   l=2u  ng=4 m=1

.ends az_core

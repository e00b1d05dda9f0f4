* ---------------------------------------------------------------------------
* vrefa_ref.spice  VREFA reference at the window centre of az_core
* ---------------------------------------------------------------------------

.subckt vrefa_ref VDD VSS INP INN IBIAS VREFA

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------
* The mirrors carry the currents of the az_core replicas at the same W/L,
* drawn six times longer and wider, because their mismatch reaches VREFA
* almost one to one.
XMB   IBIAS IBIAS VSS   VSS sg13_lv_nmos w=12u   l=24u ng=1 m=1
XMBP  PBG   IBIAS VSS   VSS sg13_lv_nmos w=12u   l=24u ng=1 m=1
XMPD  PBG   PBG   VDD   VDD sg13_lv_pmos w=6u    l=12u ng=1 m=1

* ---------------------------------------------------------------------------
* NMOS-side edge, a replica of the primary tail and cascode source
* ---------------------------------------------------------------------------
* XMRFP and XMRF copy the follower of az_core, so TR follows the input
* level, and RR sits near the NMOS cascode sources XL and XR.
XMRFP VDD   INP   TR    VSS sg13_lv_nmos w=2.5u  l=16u ng=1 m=1
XMRF  VDD   INN   TR    VSS sg13_lv_nmos w=2.5u  l=16u ng=1 m=1
XMRS  TR    IBIAS VSS   VSS sg13_lv_nmos w=16.5u l=24u ng=1 m=1
XMPS  VBN   PBG   VDD   VDD sg13_lv_pmos w=4u    l=16u ng=1 m=1
XMRC  VBN   VBN   RR    VSS sg13_lv_nmos w=16u   l=16u ng=4 m=1
XMRM  RR    VBN   TR    VSS sg13_lv_nmos w=3.25u l=40u ng=1 m=1

* ---------------------------------------------------------------------------
* PMOS-side edge, a replica of the PMOS cascode source
* ---------------------------------------------------------------------------
* The triode devices XMRM and XMPT set the margins of the two edges. The
* width of XMPT puts the midpoint on the measured window centre at ff
* 85 C 1.14 V with the inputs at 0.62 V, where the window is narrowest.
XMBC  VBP   IBIAS VSS   VSS sg13_lv_nmos w=6u    l=24u ng=1 m=1
XMPW  VBP   VBP   PQ    VDD sg13_lv_pmos w=8u    l=4u  ng=1 m=1
XMPT  PQ    VBP   VDD   VDD sg13_lv_pmos w=3.9u  l=16u ng=1 m=1

* ---------------------------------------------------------------------------
* Midpoint
* ---------------------------------------------------------------------------
* Two equal PMOS diodes, each with its bulk on its own source, carry one
* current, so MID sits half way between PQ and RR in every region of
* operation. Their current is only 1 nA to 150 nA, so MID is buffered.
XMU   MID   MID   PQ    PQ  sg13_lv_pmos w=10u   l=10u ng=1 m=1
XML   RR    RR    MID   MID sg13_lv_pmos w=10u   l=10u ng=1 m=1

* ---------------------------------------------------------------------------
* Unity-gain buffer
* ---------------------------------------------------------------------------
XMBT  TAIL  IBIAS VSS   VSS sg13_lv_nmos w=6u    l=24u ng=1 m=1
XMA   DA    MID   TAIL  VSS sg13_lv_nmos w=10u   l=10u ng=1 m=4
XMF   VREFA VREFA TAIL  VSS sg13_lv_nmos w=10u   l=10u ng=1 m=4
XMLA  DA    DA    VDD   VDD sg13_lv_pmos w=10u   l=10u ng=1 m=2
XMLB  VREFA DA    VDD   VDD sg13_lv_pmos w=10u   l=10u ng=1 m=2

.ends vrefa_ref

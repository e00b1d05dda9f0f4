* ---------------------------------------------------------------------------
* az_core.spice  four-port telescopic input stage
* ---------------------------------------------------------------------------

.subckt az_core VDD VSS INP INN AUXP AUXN OUT IBIAS

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The cascode gate rides one diode above the auxiliary tail, so the cascode
* sources track the auxiliary gate level and its threshold. XMTA sinks the
* 0.5 uA of the diode on top of the auxiliary pair current.
XMB   IBIAS IBIAS VSS   VSS sg13_lv_nmos w=2u   l=4u ng=1 m=1
XMT   TAILP IBIAS VSS   VSS sg13_lv_nmos w=3.5u l=4u ng=1 m=2
XMTA  TAILA IBIAS VSS   VSS sg13_lv_nmos w=1.7u l=4u ng=1 m=2
XMBP  PBG   IBIAS VSS   VSS sg13_lv_nmos w=2u   l=4u ng=1 m=1
XMBC  VBP   IBIAS VSS   VSS sg13_lv_nmos w=2u   l=4u ng=1 m=1
XMPD  PBG   PBG   VDD   VDD sg13_lv_pmos w=2u   l=4u ng=1 m=1
XMPS  VBN   PBG   VDD   VDD sg13_lv_pmos w=1u   l=4u ng=1 m=1
XMPW  VBP   VBP   VDD   VDD sg13_lv_pmos w=1u   l=4u ng=1 m=1
XMC1  VBN   VBN   TAILA VSS sg13_lv_nmos w=0.6u l=8u ng=1 m=1

* ---------------------------------------------------------------------------
* Primary and auxiliary pairs
* ---------------------------------------------------------------------------
XM1   XL    INP   TAILP VSS sg13_lv_nmos w=5u   l=16u ng=1 m=2
XM2   XR    INN   TAILP VSS sg13_lv_nmos w=5u   l=16u ng=1 m=2
XM3   XL    AUXP  TAILA VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=2
XM4   XR    AUXN  TAILA VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=2

* ---------------------------------------------------------------------------
* Cascodes and load
* ---------------------------------------------------------------------------
XM5   YL    VBN   XL    VSS sg13_lv_nmos w=16u  l=8u ng=1 m=1
XM6   OUT   VBN   XR    VSS sg13_lv_nmos w=16u  l=8u ng=1 m=1
XM7   PL    YL    VDD   VDD sg13_lv_pmos w=16u  l=2u ng=1 m=1
XM8   PR    YL    VDD   VDD sg13_lv_pmos w=16u  l=2u ng=1 m=1
XM9   YL    VBP   PL    VDD sg13_lv_pmos w=16u  l=2u ng=1 m=1
XM10  OUT   VBP   PR    VDD sg13_lv_pmos w=16u  l=2u ng=1 m=1

.ends az_core

* ---------------------------------------------------------------------------
* main_amp.spice  main amplifier, short core and class-A output
* ---------------------------------------------------------------------------

.subckt main_amp VDD VSS INP INN AUXP AUXN OUT IBIAS PD

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------
XMB   IBIAS IBIAS VSS   VSS sg13_lv_nmos w=2u     l=4u    ng=1 m=1
XMT   TAILP IBIAS VSS   VSS sg13_lv_nmos w=3.5u   l=4u    ng=1 m=4
XMTA  TAILA IBIAS VSS   VSS sg13_lv_nmos w=2.4u   l=4u    ng=1 m=2
XMBP  PBG   IBIAS VSS   VSS sg13_lv_nmos w=2u     l=4u    ng=1 m=1
XMPD  PBG   PBG   VDD   VDD sg13_lv_pmos w=2u     l=4u    ng=1 m=1

* ---------------------------------------------------------------------------
* NMOS cascode bias, a replica of the primary stack
* ---------------------------------------------------------------------------
* As in az_core: the follower halves XMRF and XMRFP set TR at the primary
* tail level, the triode device XMRM adds the pair's margin, and the diode
* XMRC, at the cascodes' current density and length, puts VBN one cascode
* Vgs above it. The halves carry XMRS's current less XMRM's, at the pair's
* density. With one half on each input, TR follows the common mode, so an
* input difference set by the auxiliary inputs does not move VBN.
XMRF  VDD   INN   TR    VSS sg13_lv_nmos w=1.5u   l=4u    ng=1 m=1
XMRFP VDD   INP   TR    VSS sg13_lv_nmos w=1.5u   l=4u    ng=1 m=1
XMRS  TR    IBIAS VSS   VSS sg13_lv_nmos w=1.8u   l=4u    ng=1 m=1
XMPS  VBN   PBG   VDD   VDD sg13_lv_pmos w=1u     l=4u    ng=1 m=1
XMRC  VBN   VBN   RR    VSS sg13_lv_nmos w=1.8u   l=1.55u ng=1 m=1
XMRM  RR    VBN   TR    VSS sg13_lv_nmos w=0.9u   l=4u    ng=1 m=1

* ---------------------------------------------------------------------------
* PMOS cascode bias, a replica of the load stack
* ---------------------------------------------------------------------------
* Every PMOS finger is 10 um wide or less. Above about 15 um a finger the
* kit's sg13_lv_pmos threshold rises steeply (0.351 V at 15 um, 0.437 V at
* 26 um at L = 0.64 um, fs 85 C), so wider fingers would set O1 and PR
* by the edge of the model.
XMBC  VBP   IBIAS VSS   VSS sg13_lv_nmos w=1u     l=4u    ng=1 m=1
XMPW  VBP   VBP   PQ    VDD sg13_lv_pmos w=2.2u   l=1u    ng=1 m=1
XMPT  PQ    VBP   VDD   VDD sg13_lv_pmos w=2u     l=8u    ng=1 m=1

* ---------------------------------------------------------------------------
* Primary and auxiliary pairs
* ---------------------------------------------------------------------------
* The first stage inverts from XM2's gate to O1 and the output stage
* inverts again, so INP drives XM2 and AUXP drives XM4 on the output side.
* The pair sits at 7.5/4 um in moderate inversion, so its Vgs holds the
* tail low enough for both NMOS devices of the stack at fs, 85 C, 1.14 V.
XM1   XL    INN   TAILP VSS sg13_lv_nmos w=7.5u   l=4u    ng=1 m=2
XM2   XR    INP   TAILP VSS sg13_lv_nmos w=7.5u   l=4u    ng=1 m=2
XM3   PL    AUXN  TAILA VSS sg13_lv_nmos w=1u     l=3u    ng=1 m=2
XM4   PR    AUXP  TAILA VSS sg13_lv_nmos w=1u     l=3u    ng=1 m=2

* ---------------------------------------------------------------------------
* Cascodes and load
* ---------------------------------------------------------------------------
XM5   YL    VBN   XL    VSS sg13_lv_nmos w=12u    l=1.55u ng=1 m=1
XM6   O1    VBN   XR    VSS sg13_lv_nmos w=12u    l=1.55u ng=1 m=1
XM7   PL    YL    VDD   VDD sg13_lv_pmos w=15.6u  l=2u    ng=2 m=2
XM8   PR    YL    VDD   VDD sg13_lv_pmos w=15.6u  l=2u    ng=2 m=2
XM9   YL    VBP   PL    VDD sg13_lv_pmos w=20u    l=1u    ng=2 m=1
XM10  O1    VBP   PR    VDD sg13_lv_pmos w=20u    l=1u    ng=2 m=1

* ---------------------------------------------------------------------------
* Output stage and compensation
* ---------------------------------------------------------------------------
* XMZ, in triode with its gate on VDD, puts a resistance above 1/gm of
* XM11 in series with Cc, which moves the zero of Cc into the left half.
XM11  OUT   O1    VDD   VDD sg13_lv_pmos w=19.5u  l=0.64u ng=2 m=2
XM12  OUT   IBIAS VSS   VSS sg13_lv_nmos w=3.5u   l=4u    ng=1 m=8
XMZ   O1    VDD   CZ    VSS sg13_lv_nmos w=4.1u   l=1u    ng=1 m=1
XCC   CZ    OUT   cap_cmim w=44u l=44u m=1

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* PD high pulls the NMOS bias gates to VSS and the PMOS gates to VDD, and
* the output devices' gates with them, so OUT floats.
XMIP  PDB   PD    VDD   VDD sg13_lv_pmos w=1u     l=0.5u  ng=1 m=1
XMIN  PDB   PD    VSS   VSS sg13_lv_nmos w=0.5u   l=0.5u  ng=1 m=1
XMS1  IBIAS PD    VSS   VSS sg13_lv_nmos w=0.5u   l=0.5u  ng=1 m=1
XMS2  VBN   PD    VSS   VSS sg13_lv_nmos w=0.5u   l=0.5u  ng=1 m=1
XMS3  PBG   PDB   VDD   VDD sg13_lv_pmos w=0.5u   l=0.5u  ng=1 m=1
XMS4  VBP   PDB   VDD   VDD sg13_lv_pmos w=0.5u   l=0.5u  ng=1 m=1
XMS5  YL    PDB   VDD   VDD sg13_lv_pmos w=0.5u   l=0.5u  ng=1 m=1
XMS6  O1    PDB   VDD   VDD sg13_lv_pmos w=0.5u   l=0.5u  ng=1 m=1

.ends main_amp

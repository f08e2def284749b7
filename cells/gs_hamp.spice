* ---------------------------------------------------------------------------------------------------
* gs_hamp.spice   Howland amplifier, two-stage Miller with class-AB output
* ---------------------------------------------------------------------------------------------------
.subckt gs_hamp INP INN OUT IB VDDA VSSA

* ===================================================================================================
* bias
* ===================================================================================================
XMB0   IB     IB     VSSA   VSSA   sg13_hv_nmos w=4u   l=1u   ng=1   $ unit mirror, 5 uA at low overdrive
XMB1   vbp    IB     VSSA   VSSA   sg13_hv_nmos w=8u   l=1u   ng=1   $ 10 uA into the PMOS reference
XMB2   vcp    IB     VSSA   VSSA   sg13_hv_nmos w=4u   l=1u   ng=1   $ 5 uA into the PMOS cascode bias
XMB3   vbpab  IB     VSSA   VSSA   sg13_hv_nmos w=8u   l=1u   ng=1   $ 10 uA through the PMOS class-AB stack
XMP0   vbp    vbp    VDDA   VDDA   sg13_hv_pmos w=10u  l=1u   ng=1   $ PMOS reference, 10 uA
XMP1   vcn    vbp    VDDA   VDDA   sg13_hv_pmos w=5u   l=1u   ng=1   $ 5 uA into the NMOS cascode bias
XMP2   vbnab  vbp    VDDA   VDDA   sg13_hv_pmos w=10u  l=1u   ng=1   $ 10 uA through the NMOS class-AB stack
XMPC   vcp    vcp    VDDA   VDDA   sg13_hv_pmos w=1u   l=1.4u ng=1   $ weak diode, holds M3 and M4 0.3 V below VDDA
XMNC   vcn    vcn    VSSA   VSSA   sg13_hv_nmos w=1u   l=2.5u ng=1   $ weak diode, holds M7 and M8 at the edge of saturation

* class-AB stacks
XMNS1  nb1    nb1    VSSA   VSSA   sg13_hv_nmos w=2u   l=0.5u ng=1   $ output NMOS over 24
XMNS2  vbnab  vbnab  nb1    VSSA   sg13_hv_nmos w=4u   l=0.5u ng=1   $ replica of the NMOS control device
XMPS1  pb1    pb1    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.4u ng=1   $ output PMOS over 24
XMPS2  vbpab  vbpab  pb1    pb1    sg13_hv_pmos w=8u   l=0.4u ng=1   $ replica of the PMOS control device

* ===================================================================================================
* input stage, folded cascode
* ===================================================================================================
XMT    tail   IB     VSSA   VSSA   sg13_hv_nmos w=64u  l=1u   ng=8   $ 80 uA tail, 0.1 V saturation for ELEC at 1.2 V
XM1    f1     INN    tail   VSSA   sg13_hv_nmos w=20u  l=0.6u ng=4   $ gm near 0.5 mS at 40 uA
XM2    f2     INP    tail   VSSA   sg13_hv_nmos w=20u  l=0.6u ng=4
XM3    f1     vbp    VDDA   VDDA   sg13_hv_pmos w=60u  l=1u   ng=6   $ 60 uA, 40 uA to the pair and 20 uA on
XM4    f2     vbp    VDDA   VDDA   sg13_hv_pmos w=60u  l=1u   ng=6
XM5    d5     vcp    f1     VDDA   sg13_hv_pmos w=10u  l=0.5u ng=2   $ cascode, 20 uA
XM6    gp     vcp    f2     VDDA   sg13_hv_pmos w=10u  l=0.5u ng=2
XM9    d5     vcn    s9     VSSA   sg13_hv_nmos w=8u   l=0.5u ng=2   $ cascode of the bottom mirror
XM10   gn     vcn    s10    VSSA   sg13_hv_nmos w=8u   l=0.5u ng=2
XM7    s9     d5     VSSA   VSSA   sg13_hv_nmos w=8u   l=1u   ng=2   $ bottom mirror, 20 uA
XM8    s10    d5     VSSA   VSSA   sg13_hv_nmos w=8u   l=1u   ng=2

* floating class-AB control
XMPAB  gn     vbpab  gp     gp     sg13_hv_pmos w=8u   l=0.4u ng=1   $ 10 uA, sets the PMOS output current
XMNAB  gp     vbnab  gn     VSSA   sg13_hv_nmos w=4u   l=0.5u ng=1   $ 10 uA, sets the NMOS output current

* ===================================================================================================
* output stage
* ===================================================================================================
XMPO   OUT    gp     VDDA   VDDA   sg13_hv_pmos w=48u  l=0.4u ng=8   $ 240 uA quiescent
XMNO   OUT    gn     VSSA   VSSA   sg13_hv_nmos w=48u  l=0.5u ng=8   $ 240 uA quiescent

* compensation
XCC1   gp     OUT    cap_cmim w=14.1u l=14.1u                        $ 0.3 pF, half of the Miller capacitance
XCC2   gn     OUT    cap_cmim w=14.1u l=14.1u

.ends gs_hamp

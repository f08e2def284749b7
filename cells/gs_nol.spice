* ---------------------------------------------------------------------------------------------
* gs_nol.spice   Non-overlapping two-phase clock generator
* ---------------------------------------------------------------------------------------------
.subckt gs_nol CLK EN P1 P1B P2 P2B PC1 PC1B PC2 PC2B PD1 PD1B PD2 PD2B VDDA VDDD VSSA

* CLK level shifter
* Each right-hand pull-down takes its source from the 1.2 V input with its gate on VDDD, so no inverter
* on VDDD is needed.
XMN1      clk_b     CLK       VSSA      VSSA  sg13_hv_nmos w=2u    l=0.45u    $ beats the latch PMOS at 1.08 V gate drive
XMN2      clk_hv    VDDD      CLK       VSSA  sg13_hv_nmos w=2u    l=0.45u
XMP1      clk_b     clk_hv    VDDA      VDDA  sg13_hv_pmos w=0.5u  l=2u       $ weak latch, ratio 3 at ss 0 C
XMP2      clk_hv    clk_b     VDDA      VDDA  sg13_hv_pmos w=0.5u  l=2u
XMN3      ck        clk_b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u    $ restores the slow latch edges
XMP3      ck        clk_b     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN4      ckb       ck        VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u    $ from ck, so ckb never overlaps ck at the fall
XMP4      ckb       ck        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u

* EN level shifter
XMN5      en_b      EN        VSSA      VSSA  sg13_hv_nmos w=2u    l=0.45u    $ as the CLK shifter
XMN6      en_hv     VDDD      EN        VSSA  sg13_hv_nmos w=2u    l=0.45u
XMP5      en_b      en_hv     VDDA      VDDA  sg13_hv_pmos w=0.5u  l=2u
XMP6      en_hv     en_b      VDDA      VDDA  sg13_hv_pmos w=0.5u  l=2u

* start synchronizer
* Master-slave NAND latches with the data tied high. Arms C and D start at the first CLK rise after a low
* half period with EN high, so their first P1 is a full phase. EN low clears both latches at once. Every gate is
* a NAND, because a series PMOS whose source starts at 0 V against its VDDA well makes the operating
* point fail at ff and 0 C.
XMN7      set_m     ckb       set_m_x   VSSA  sg13_hv_nmos w=1u    l=0.45u    $ set_m = NAND(ckb, en_hv), series pair
XMN8      set_m_x   en_hv     VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP7      set_m     ckb       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u     $ static gate, minimum
XMP8      set_m     en_hv     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN9      m         set_m     m_x       VSSA  sg13_hv_nmos w=1u    l=0.45u    $ m = NAND(set_m, m_b)
XMN10     m_x       m_b       VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP9      m         set_m     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMP10     m         m_b       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN11     m_b       en_hv     m_b_x     VSSA  sg13_hv_nmos w=1u    l=0.45u    $ m_b = NAND(en_hv, m)
XMN12     m_b_x     m         VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP11     m_b       en_hv     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMP12     m_b       m         VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN13     set_s     ck        set_s_x   VSSA  sg13_hv_nmos w=1u    l=0.45u    $ set_s = NAND(ck, m)
XMN14     set_s_x   m         VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP13     set_s     ck        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMP14     set_s     m         VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN15     run       set_s     run_x     VSSA  sg13_hv_nmos w=1u    l=0.45u    $ run = NAND(set_s, run_b)
XMN16     run_x     run_b     VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP15     run       set_s     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMP16     run       run_b     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN17     run_b     en_hv     run_b_x   VSSA  sg13_hv_nmos w=1u    l=0.45u    $ run_b = NAND(en_hv, run)
XMN18     run_b_x   run       VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP17     run_b     en_hv     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMP18     run_b     run       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u

* ===================================================================================================
* arms A and B, free-running
* ===================================================================================================
* P1 and P2 follow CLK whatever EN is, so N keeps its switched-capacitor path to VREF and VO.

* phase 1 gate, follows CLK high
XMN19     x1b       ck        x1_n1     VSSA  sg13_hv_nmos w=1u    l=0.45u    $ two in series, double width
XMN21     x1_n1     free2d    VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP19     x1b       ck        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u     $ single pull-up, as an inverter
XMP21     x1b       free2d    VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u

* phase 2 gate, follows CLK low
XMN22     x2b       ckb       x2_n1     VSSA  sg13_hv_nmos w=1u    l=0.45u    $ mirror of phase 1
XMN24     x2_n1     free1d    VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP22     x2b       ckb       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMP24     x2b       free1d    VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u

* phase 1 drivers
XMN25     y1        x1b       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u    $ predriver
XMP25     y1        x1b       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN26     y1b       y1        VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u    $ adds the inverter delay of P1B
XMP26     y1b       y1        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN27     P1        y1b       VSSA      VSSA  sg13_hv_nmos w=1.5u  l=0.45u    $ 0.5 ns edges into arms A and B
XMP27     P1        y1b       VDDA      VDDA  sg13_hv_pmos w=3u    l=0.4u
XMN28     P1B       y1        VSSA      VSSA  sg13_hv_nmos w=1.5u  l=0.45u    $ same drive as P1
XMP28     P1B       y1        VDDA      VDDA  sg13_hv_pmos w=3u    l=0.4u

* phase 2 drivers
XMN29     y2        x2b       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMP29     y2        x2b       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN30     y2b       y2        VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMP30     y2b       y2        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN31     P2        y2b       VSSA      VSSA  sg13_hv_nmos w=1.5u  l=0.45u
XMP31     P2        y2b       VDDA      VDDA  sg13_hv_pmos w=3u    l=0.4u
XMN32     P2B       y2        VSSA      VSSA  sg13_hv_nmos w=1.5u  l=0.45u
XMP32     P2B       y2        VDDA      VDDA  sg13_hv_pmos w=3u    l=0.4u

* phase 1 off detect, from both output lines
XMN33     p1i       P1        VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u    $ minimum load on the line
XMP33     p1i       P1        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN34     busy1     P1B       busy1_x   VSSA  sg13_hv_nmos w=1u    l=0.45u    $ busy1 = NAND(P1B, p1i), minimum
XMN35     busy1_x   p1i       VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP34     busy1     P1B       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMP35     busy1     p1i       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u

* phase 2 off detect
XMN36     p2i       P2        VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMP36     p2i       P2        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMN37     busy2     P2B       busy2_x   VSSA  sg13_hv_nmos w=1u    l=0.45u
XMN38     busy2_x   p2i       VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMP37     busy2     P2B       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMP38     busy2     p2i       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u

* gap delay, phase 1 off to phase 2 on
XMN39     d1a       busy1     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u     $ long channel sets the gap
XMP39     d1a       busy1     VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u     $ twice the NMOS width, balanced edges
XMN40     d1b       d1a       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMP40     d1b       d1a       VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMN41     free1d    d1b       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u    $ NOR with the line's own command, which blocks the other at once
XMP41     free1d    d1b       free1d_x  VDDA  sg13_hv_pmos w=2u    l=0.4u     $ series pair, twice the width
XMN45     free1d     y1        VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMP45     free1d_x   y1        VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u

* gap delay, phase 2 off to phase 1 on
XMN42     d2a       busy2     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMP42     d2a       busy2     VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMN43     d2b       d2a       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMP43     d2b       d2a       VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMN44     free2d    d2b       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMP44     free2d    d2b       free2d_x  VDDA  sg13_hv_pmos w=2u    l=0.4u
XMN46     free2d     y2        VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMP46     free2d_x   y2        VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u

* ===================================================================================================
* arm C, parked on VIN in PC1 while not running
* ===================================================================================================

* pc1 gate
XMNpc1r1  req_pc1   ckb       req_pc1_x VSSA  sg13_hv_nmos w=1u    l=0.45u    $ req_pc1 = NAND(ckb, run), held on while not running
XMNpc1r2  req_pc1_x run       VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpc1r1  req_pc1   ckb       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpc1r2  req_pc1   run       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc1g1  xpc1b     req_pc1   xpc1b_n1  VSSA  sg13_hv_nmos w=1u    l=0.45u
XMNpc1g2  xpc1b_n1  freepc2d  VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpc1g1  xpc1b     req_pc1   VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpc1g2  xpc1b     freepc2d  VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc1d1  ypc1      xpc1b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc1d1  ypc1      xpc1b     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc1d2  ypc1b     ypc1      VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc1d2  ypc1b     ypc1      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc1d3  PC1       ypc1b     VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u    $ one arm, two thirds of the A and B drive
XMPpc1d3  PC1       ypc1b     VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpc1d4  PC1B      ypc1      VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpc1d4  PC1B      ypc1      VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpc1o1  pc1i      PC1       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u    $ off detect
XMPpc1o1  pc1i      PC1       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc1o2  busypc1   PC1B      busypc1_x VSSA  sg13_hv_nmos w=1u    l=0.45u
XMNpc1o3  busypc1_x pc1i      VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpc1o2  busypc1   PC1B      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpc1o3  busypc1   pc1i      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc1t1  dpc1a     busypc1   VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u     $ gap delay as for P1 and P2
XMPpc1t1  dpc1a     busypc1   VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMNpc1t2  dpc1b     dpc1a     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMPpc1t2  dpc1b     dpc1a     VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMNpc1t3  freepc1d  dpc1b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc1t3  freepc1d  dpc1b     freepc1d_x VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpc1t4  freepc1d   ypc1      VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc1t4  freepc1d_x ypc1      VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u

* pc2 gate
XMNpc2g1  xpc2b     ckb       xpc2b_n1  VSSA  sg13_hv_nmos w=1.5u  l=0.45u    $ three in series, triple width
XMNpc2g2  xpc2b_n1  run       xpc2b_n2  VSSA  sg13_hv_nmos w=1.5u  l=0.45u
XMNpc2g3  xpc2b_n2  freepc1d  VSSA      VSSA  sg13_hv_nmos w=1.5u  l=0.45u
XMPpc2g1  xpc2b     ckb       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpc2g2  xpc2b     run       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpc2g3  xpc2b     freepc1d  VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc2d1  ypc2      xpc2b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc2d1  ypc2      xpc2b     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc2d2  ypc2b     ypc2      VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc2d2  ypc2b     ypc2      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc2d3  PC2       ypc2b     VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpc2d3  PC2       ypc2b     VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpc2d4  PC2B      ypc2      VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpc2d4  PC2B      ypc2      VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpc2o1  pc2i      PC2       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc2o1  pc2i      PC2       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc2o2  busypc2   PC2B      busypc2_x VSSA  sg13_hv_nmos w=1u    l=0.45u
XMNpc2o3  busypc2_x pc2i      VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpc2o2  busypc2   PC2B      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpc2o3  busypc2   pc2i      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpc2t1  dpc2a     busypc2   VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMPpc2t1  dpc2a     busypc2   VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMNpc2t2  dpc2b     dpc2a     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMPpc2t2  dpc2b     dpc2a     VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMNpc2t3  freepc2d  dpc2b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc2t3  freepc2d  dpc2b     freepc2d_x VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpc2t4  freepc2d   ypc2      VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpc2t4  freepc2d_x ypc2      VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u

* ===================================================================================================
* arm D, parked on VO in PD2 while not running
* ===================================================================================================

* pd1 gate
XMNpd1g1  xpd1b     ck        xpd1b_n1  VSSA  sg13_hv_nmos w=1.5u  l=0.45u
XMNpd1g2  xpd1b_n1  run       xpd1b_n2  VSSA  sg13_hv_nmos w=1.5u  l=0.45u
XMNpd1g3  xpd1b_n2  freepd2d  VSSA      VSSA  sg13_hv_nmos w=1.5u  l=0.45u
XMPpd1g1  xpd1b     ck        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpd1g2  xpd1b     run       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpd1g3  xpd1b     freepd2d  VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd1d1  ypd1      xpd1b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd1d1  ypd1      xpd1b     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd1d2  ypd1b     ypd1      VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd1d2  ypd1b     ypd1      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd1d3  PD1       ypd1b     VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpd1d3  PD1       ypd1b     VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpd1d4  PD1B      ypd1      VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpd1d4  PD1B      ypd1      VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpd1o1  pd1i      PD1       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd1o1  pd1i      PD1       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd1o2  busypd1   PD1B      busypd1_x VSSA  sg13_hv_nmos w=1u    l=0.45u
XMNpd1o3  busypd1_x pd1i      VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpd1o2  busypd1   PD1B      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpd1o3  busypd1   pd1i      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd1t1  dpd1a     busypd1   VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMPpd1t1  dpd1a     busypd1   VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMNpd1t2  dpd1b     dpd1a     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMPpd1t2  dpd1b     dpd1a     VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMNpd1t3  freepd1d  dpd1b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd1t3  freepd1d  dpd1b     freepd1d_x VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpd1t4  freepd1d   ypd1      VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd1t4  freepd1d_x ypd1      VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u

* pd2 gate
XMNpd2r1  req_pd2   ck        req_pd2_x VSSA  sg13_hv_nmos w=1u    l=0.45u    $ req_pd2 = NAND(ck, run), held on while not running
XMNpd2r2  req_pd2_x run       VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpd2r1  req_pd2   ck        VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpd2r2  req_pd2   run       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd2g1  xpd2b     req_pd2   xpd2b_n1  VSSA  sg13_hv_nmos w=1u    l=0.45u
XMNpd2g2  xpd2b_n1  freepd1d  VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpd2g1  xpd2b     req_pd2   VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpd2g2  xpd2b     freepd1d  VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd2d1  ypd2      xpd2b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd2d1  ypd2      xpd2b     VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd2d2  ypd2b     ypd2      VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd2d2  ypd2b     ypd2      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd2d3  PD2       ypd2b     VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpd2d3  PD2       ypd2b     VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpd2d4  PD2B      ypd2      VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpd2d4  PD2B      ypd2      VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpd2o1  pd2i      PD2       VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd2o1  pd2i      PD2       VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd2o2  busypd2   PD2B      busypd2_x VSSA  sg13_hv_nmos w=1u    l=0.45u
XMNpd2o3  busypd2_x pd2i      VSSA      VSSA  sg13_hv_nmos w=1u    l=0.45u
XMPpd2o2  busypd2   PD2B      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMPpd2o3  busypd2   pd2i      VDDA      VDDA  sg13_hv_pmos w=1u    l=0.4u
XMNpd2t1  dpd2a     busypd2   VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMPpd2t1  dpd2a     busypd2   VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMNpd2t2  dpd2b     dpd2a     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=2.8u
XMPpd2t2  dpd2b     dpd2a     VDDA      VDDA  sg13_hv_pmos w=1u    l=2.8u
XMNpd2t3  freepd2d  dpd2b     VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd2t3  freepd2d  dpd2b     freepd2d_x VDDA  sg13_hv_pmos w=2u    l=0.4u
XMNpd2t4  freepd2d   ypd2      VSSA      VSSA  sg13_hv_nmos w=0.5u  l=0.45u
XMPpd2t4  freepd2d_x ypd2      VDDA      VDDA  sg13_hv_pmos w=2u    l=0.4u
.ends gs_nol

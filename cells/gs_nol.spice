* ---------------------------------------------------------------------------------------------
* gs_nol.spice   Non-overlapping two-phase clock generator
* ---------------------------------------------------------------------------------------------
.subckt gs_nol CLK EN P1 P1B P2 P2B VDDA VDDD VSSA

* CLK level shifter
* Each right-hand pull-down takes its source from the 1.2 V input with its gate on VDDD, so no inverter
* on VDDD is needed.
XMN1  clk_b   CLK   VSSA VSSA sg13_hv_nmos w=2u l=0.45u       $ beats the latch PMOS at 1.08 V gate drive
XMN2  clk_hv  VDDD  CLK  VSSA sg13_hv_nmos w=2u l=0.45u
XMP1  clk_b   clk_hv VDDA VDDA sg13_hv_pmos w=0.5u l=2u       $ weak latch, ratio 3 at ss 0 C
XMP2  clk_hv  clk_b  VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XMN3  ck      clk_b  VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    $ restores the slow latch edges
XMP3  ck      clk_b  VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMN4  ckb     ck     VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    $ from ck, so ckb never overlaps ck at the fall
XMP4  ckb     ck     VDDA VDDA sg13_hv_pmos w=1u l=0.4u

* EN level shifter
XMN5  en_b    EN    VSSA VSSA sg13_hv_nmos w=2u l=0.45u       $ as the CLK shifter
XMN6  en_hv   VDDD  EN   VSSA sg13_hv_nmos w=2u l=0.45u
XMP5  en_b    en_hv  VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XMP6  en_hv   en_b   VDDA VDDA sg13_hv_pmos w=0.5u l=2u

* start synchronizer
* Master-slave NAND latches with the data tied high. Phases start at the first CLK rise after a low half
* period with EN high, so the first P1 is a full phase. EN low clears both latches at once. Every gate is
* a NAND, because a series PMOS whose source starts at 0 V against its VDDA well makes the operating
* point fail at ff and 0 C.
XMN7  set_m   ckb    set_m_x VSSA sg13_hv_nmos w=1u l=0.45u    $ set_m = NAND(ckb, en_hv), series pair
XMN8  set_m_x en_hv  VSSA   VSSA sg13_hv_nmos w=1u l=0.45u
XMP7  set_m   ckb    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u     $ static gate, minimum
XMP8  set_m   en_hv  VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN9  m       set_m  m_x    VSSA sg13_hv_nmos w=1u l=0.45u    $ m = NAND(set_m, m_b)
XMN10 m_x     m_b    VSSA   VSSA sg13_hv_nmos w=1u l=0.45u
XMP9  m       set_m  VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP10 m       m_b    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN11 m_b     en_hv  m_b_x  VSSA sg13_hv_nmos w=1u l=0.45u    $ m_b = NAND(en_hv, m)
XMN12 m_b_x   m      VSSA   VSSA sg13_hv_nmos w=1u l=0.45u
XMP11 m_b     en_hv  VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP12 m_b     m      VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN13 set_s   ck     set_s_x VSSA sg13_hv_nmos w=1u l=0.45u   $ set_s = NAND(ck, m)
XMN14 set_s_x m      VSSA   VSSA sg13_hv_nmos w=1u l=0.45u
XMP13 set_s   ck     VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP14 set_s   m      VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN15 run     set_s  run_x  VSSA sg13_hv_nmos w=1u l=0.45u    $ run = NAND(set_s, run_b)
XMN16 run_x   run_b  VSSA   VSSA sg13_hv_nmos w=1u l=0.45u
XMP15 run     set_s  VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP16 run     run_b  VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN17 run_b   en_hv  run_b_x VSSA sg13_hv_nmos w=1u l=0.45u   $ run_b = NAND(en_hv, run)
XMN18 run_b_x run    VSSA   VSSA sg13_hv_nmos w=1u l=0.45u
XMP17 run_b   en_hv  VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP18 run_b   run    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u

* phase 1 gate, follows CLK high
XMN19 x1b     ck     x1_n1  VSSA sg13_hv_nmos w=1.5u l=0.45u  $ three in series, triple width
XMN20 x1_n1   run    x1_n2  VSSA sg13_hv_nmos w=1.5u l=0.45u
XMN21 x1_n2   free2d VSSA   VSSA sg13_hv_nmos w=1.5u l=0.45u
XMP19 x1b     ck     VDDA   VDDA sg13_hv_pmos w=1u l=0.4u      $ single pull-up, as an inverter
XMP20 x1b     run    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP21 x1b     free2d VDDA   VDDA sg13_hv_pmos w=1u l=0.4u

* phase 2 gate, follows CLK low
XMN22 x2b     ckb    x2_n1  VSSA sg13_hv_nmos w=1.5u l=0.45u  $ mirror of phase 1
XMN23 x2_n1   run    x2_n2  VSSA sg13_hv_nmos w=1.5u l=0.45u
XMN24 x2_n2   free1d VSSA   VSSA sg13_hv_nmos w=1.5u l=0.45u
XMP22 x2b     ckb    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP23 x2b     run    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP24 x2b     free1d VDDA   VDDA sg13_hv_pmos w=1u l=0.4u

* phase 1 drivers
XMN25 y1      x1b    VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u  $ predriver
XMP25 y1      x1b    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN26 y1b     y1     VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u  $ adds the inverter delay of P1B
XMP26 y1b     y1     VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN27 P1      y1b    VSSA   VSSA sg13_hv_nmos w=1.5u l=0.45u  $ 0.5 ns edges into 30 fF
XMP27 P1      y1b    VDDA   VDDA sg13_hv_pmos w=3u l=0.4u
XMN28 P1B     y1     VSSA   VSSA sg13_hv_nmos w=1.5u l=0.45u  $ same drive as P1
XMP28 P1B     y1     VDDA   VDDA sg13_hv_pmos w=3u l=0.4u

* phase 2 drivers
XMN29 y2      x2b    VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u  $ mirror of phase 1
XMP29 y2      x2b    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN30 y2b     y2     VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u
XMP30 y2b     y2     VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN31 P2      y2b    VSSA   VSSA sg13_hv_nmos w=1.5u l=0.45u
XMP31 P2      y2b    VDDA   VDDA sg13_hv_pmos w=3u l=0.4u
XMN32 P2B     y2     VSSA   VSSA sg13_hv_nmos w=1.5u l=0.45u
XMP32 P2B     y2     VDDA   VDDA sg13_hv_pmos w=3u l=0.4u

* phase 1 off detect, from both output lines
XMN33 p1i     P1     VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u  $ minimum load on the line
XMP33 p1i     P1     VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN34 busy1   P1B    busy1_x VSSA sg13_hv_nmos w=1u l=0.45u   $ busy1 = NAND(P1B, p1i), minimum
XMN35 busy1_x p1i    VSSA   VSSA sg13_hv_nmos w=1u l=0.45u
XMP34 busy1   P1B    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP35 busy1   p1i    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u

* phase 2 off detect
XMN36 p2i     P2     VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u  $ mirror of phase 1
XMP36 p2i     P2     VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN37 busy2   P2B    busy2_x VSSA sg13_hv_nmos w=1u l=0.45u
XMN38 busy2_x p2i    VSSA   VSSA sg13_hv_nmos w=1u l=0.45u
XMP37 busy2   P2B    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMP38 busy2   p2i    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u

* gap delay, phase 1 off to phase 2 on
XMN39 d1a     busy1  VSSA   VSSA sg13_hv_nmos w=0.5u l=2.8u   $ long channel sets the gap
XMP39 d1a     busy1  VDDA   VDDA sg13_hv_pmos w=1u l=2.8u     $ twice the NMOS width, balanced edges
XMN40 d1b     d1a    VSSA   VSSA sg13_hv_nmos w=0.5u l=2.8u
XMP40 d1b     d1a    VDDA   VDDA sg13_hv_pmos w=1u l=2.8u
XMN41 free1d  d1b    VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u  $ restores the slow edge
XMP41 free1d  d1b    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u

* gap delay, phase 2 off to phase 1 on
XMN42 d2a     busy2  VSSA   VSSA sg13_hv_nmos w=0.5u l=2.8u   $ mirror of phase 1
XMP42 d2a     busy2  VDDA   VDDA sg13_hv_pmos w=1u l=2.8u
XMN43 d2b     d2a    VSSA   VSSA sg13_hv_nmos w=0.5u l=2.8u
XMP43 d2b     d2a    VDDA   VDDA sg13_hv_pmos w=1u l=2.8u
XMN44 free2d  d2b    VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u
XMP44 free2d  d2b    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u

* wire loads
Cw_clk_b   clk_b   VSSA 2f
Cw_clk_hv  clk_hv  VSSA 2f
Cw_ck      ck      VSSA 2f
Cw_ckb     ckb     VSSA 2f
Cw_en_b    en_b    VSSA 2f
Cw_en_hv   en_hv   VSSA 2f
Cw_set_m   set_m   VSSA 2f
Cw_m       m       VSSA 2f
Cw_m_b     m_b     VSSA 2f
Cw_set_s   set_s   VSSA 2f
Cw_run     run     VSSA 2f
Cw_run_b   run_b   VSSA 2f
Cw_x1b     x1b     VSSA 2f
Cw_x2b     x2b     VSSA 2f
Cw_y1      y1      VSSA 2f
Cw_y1b     y1b     VSSA 2f
Cw_y2      y2      VSSA 2f
Cw_y2b     y2b     VSSA 2f
Cw_p1i     p1i     VSSA 2f
Cw_p2i     p2i     VSSA 2f
Cw_busy1   busy1   VSSA 2f
Cw_busy2   busy2   VSSA 2f
Cw_d1a     d1a     VSSA 2f
Cw_d2a     d2a     VSSA 2f
Cw_d1b     d1b     VSSA 2f
Cw_d2b     d2b     VSSA 2f
Cw_free1d  free1d  VSSA 2f
Cw_free2d  free2d  VSSA 2f
.ends gs_nol

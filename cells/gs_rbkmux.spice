* ---------------------------------------------------------------------------------------------
* gs_rbkmux.spice   Readback multiplexer, eight gates onto one line
* ---------------------------------------------------------------------------------------------
.subckt gs_rbkmux RBK0 RBK1 RBK2 RBK3 RBK4 RBK5 RBK6 RBK7 RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RBK VDDA VDDD VSSA

* channel 0
* The second pull-down takes its source from RSEL with its gate on VDDD, so no inverter on VDDD is needed.
* An off PMOS with its gate at VDDA leaks several pA of GIDL into a line near VSSA at 70 C. The PMOS
* path is therefore split at mp, which is clamped to VSSA while the channel is off, and the line-side
* PMOS then has its gate on the line, so it neither conducts nor sees a gate-drain field.
* Without VDDD neither XMS0A nor XMS0B conducts, so XMS0E pulls sel_b up against leakage alone and XMS0F,
* an inverter with XMS0D, then holds sel at VSSA. Every gate therefore rests deselected whatever the supply
* order. While the channel is selected, XMS0A holds sel_b about 1 mV above VSSA against XMS0E.
XMS0A  sel_b0  RSEL0   VSSA    VSSA  sg13_hv_nmos  w=2u     l=0.45u  $ beats the latch PMOS at 1.08 V gate drive
XMS0B  sel0    VDDD    RSEL0   VSSA  sg13_hv_nmos  w=2u     l=0.45u  $ matches XMS0A
XMS0C  sel_b0  sel0    VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u     $ weak latch, flips within a few ns at ss 0 C
XMS0D  sel0    sel_b0  VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u     $ matches XMS0C
XMS0E  sel_b0  VDDD    VDDA    VDDA  sg13_hv_pmos  w=0.35u  l=20u    $ strongest without VDDD, and long, so a selected channel draws 0.55 uA through XMS0A at tt
XMS0F  sel0    sel_b0  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u  $ off while sel_b is low, so it takes no current from XMS0D
XMG0N  RBK0    sel0    RBK     VSSA  sg13_hv_nmos  w=1u     l=0.45u  $ lower half of the swing, no GIDL in the NMOS
XMG0P  RBK0    sel_b0  mp0     VDDA  sg13_hv_pmos  w=1u     l=0.4u   $ upper half, channel side
XMG0Q  mp0     gp0     RBK     VDDA  sg13_hv_pmos  w=0.5u   l=1u     $ upper half, line side, its drain junction is most of the leakage, long against DIBL
XMG0C  mp0     sel_b0  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u  $ clamps mp to VSSA while off, takes the GIDL of XMG0P
XMG0T  gp0     sel_b0  RBK     VSSA  sg13_hv_nmos  w=0.35u  l=0.45u  $ ties gp to the line while off
XMG0U  gp0     sel0    RBK     RBK   sg13_hv_pmos  w=0.35u  l=0.4u   $ well on the line, so its junctions carry no bias while off
XMG0D  gp0     sel0    sel_b0  VSSA  sg13_hv_nmos  w=0.35u  l=0.45u  $ pulls gp to sel_b, 0 V while on, gate below the line while off

* channel 1
XMS1A  sel_b1  RSEL1   VSSA    VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS1B  sel1    VDDD    RSEL1   VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS1C  sel_b1  sel1    VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS1D  sel1    sel_b1  VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS1E  sel_b1  VDDD    VDDA    VDDA  sg13_hv_pmos  w=0.35u  l=20u
XMS1F  sel1    sel_b1  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG1N  RBK1    sel1    RBK     VSSA  sg13_hv_nmos  w=1u     l=0.45u
XMG1P  RBK1    sel_b1  mp1     VDDA  sg13_hv_pmos  w=1u     l=0.4u
XMG1Q  mp1     gp1     RBK     VDDA  sg13_hv_pmos  w=0.5u   l=1u
XMG1C  mp1     sel_b1  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG1T  gp1     sel_b1  RBK     VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG1U  gp1     sel1    RBK     RBK   sg13_hv_pmos  w=0.35u  l=0.4u
XMG1D  gp1     sel1    sel_b1  VSSA  sg13_hv_nmos  w=0.35u  l=0.45u

* channel 2
XMS2A  sel_b2  RSEL2   VSSA    VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS2B  sel2    VDDD    RSEL2   VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS2C  sel_b2  sel2    VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS2D  sel2    sel_b2  VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS2E  sel_b2  VDDD    VDDA    VDDA  sg13_hv_pmos  w=0.35u  l=20u
XMS2F  sel2    sel_b2  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG2N  RBK2    sel2    RBK     VSSA  sg13_hv_nmos  w=1u     l=0.45u
XMG2P  RBK2    sel_b2  mp2     VDDA  sg13_hv_pmos  w=1u     l=0.4u
XMG2Q  mp2     gp2     RBK     VDDA  sg13_hv_pmos  w=0.5u   l=1u
XMG2C  mp2     sel_b2  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG2T  gp2     sel_b2  RBK     VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG2U  gp2     sel2    RBK     RBK   sg13_hv_pmos  w=0.35u  l=0.4u
XMG2D  gp2     sel2    sel_b2  VSSA  sg13_hv_nmos  w=0.35u  l=0.45u

* channel 3
XMS3A  sel_b3  RSEL3   VSSA    VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS3B  sel3    VDDD    RSEL3   VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS3C  sel_b3  sel3    VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS3D  sel3    sel_b3  VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS3E  sel_b3  VDDD    VDDA    VDDA  sg13_hv_pmos  w=0.35u  l=20u
XMS3F  sel3    sel_b3  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG3N  RBK3    sel3    RBK     VSSA  sg13_hv_nmos  w=1u     l=0.45u
XMG3P  RBK3    sel_b3  mp3     VDDA  sg13_hv_pmos  w=1u     l=0.4u
XMG3Q  mp3     gp3     RBK     VDDA  sg13_hv_pmos  w=0.5u   l=1u
XMG3C  mp3     sel_b3  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG3T  gp3     sel_b3  RBK     VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG3U  gp3     sel3    RBK     RBK   sg13_hv_pmos  w=0.35u  l=0.4u
XMG3D  gp3     sel3    sel_b3  VSSA  sg13_hv_nmos  w=0.35u  l=0.45u

* channel 4
XMS4A  sel_b4  RSEL4   VSSA    VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS4B  sel4    VDDD    RSEL4   VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS4C  sel_b4  sel4    VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS4D  sel4    sel_b4  VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS4E  sel_b4  VDDD    VDDA    VDDA  sg13_hv_pmos  w=0.35u  l=20u
XMS4F  sel4    sel_b4  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG4N  RBK4    sel4    RBK     VSSA  sg13_hv_nmos  w=1u     l=0.45u
XMG4P  RBK4    sel_b4  mp4     VDDA  sg13_hv_pmos  w=1u     l=0.4u
XMG4Q  mp4     gp4     RBK     VDDA  sg13_hv_pmos  w=0.5u   l=1u
XMG4C  mp4     sel_b4  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG4T  gp4     sel_b4  RBK     VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG4U  gp4     sel4    RBK     RBK   sg13_hv_pmos  w=0.35u  l=0.4u
XMG4D  gp4     sel4    sel_b4  VSSA  sg13_hv_nmos  w=0.35u  l=0.45u

* channel 5
XMS5A  sel_b5  RSEL5   VSSA    VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS5B  sel5    VDDD    RSEL5   VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS5C  sel_b5  sel5    VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS5D  sel5    sel_b5  VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS5E  sel_b5  VDDD    VDDA    VDDA  sg13_hv_pmos  w=0.35u  l=20u
XMS5F  sel5    sel_b5  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG5N  RBK5    sel5    RBK     VSSA  sg13_hv_nmos  w=1u     l=0.45u
XMG5P  RBK5    sel_b5  mp5     VDDA  sg13_hv_pmos  w=1u     l=0.4u
XMG5Q  mp5     gp5     RBK     VDDA  sg13_hv_pmos  w=0.5u   l=1u
XMG5C  mp5     sel_b5  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG5T  gp5     sel_b5  RBK     VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG5U  gp5     sel5    RBK     RBK   sg13_hv_pmos  w=0.35u  l=0.4u
XMG5D  gp5     sel5    sel_b5  VSSA  sg13_hv_nmos  w=0.35u  l=0.45u

* channel 6
XMS6A  sel_b6  RSEL6   VSSA    VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS6B  sel6    VDDD    RSEL6   VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS6C  sel_b6  sel6    VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS6D  sel6    sel_b6  VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS6E  sel_b6  VDDD    VDDA    VDDA  sg13_hv_pmos  w=0.35u  l=20u
XMS6F  sel6    sel_b6  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG6N  RBK6    sel6    RBK     VSSA  sg13_hv_nmos  w=1u     l=0.45u
XMG6P  RBK6    sel_b6  mp6     VDDA  sg13_hv_pmos  w=1u     l=0.4u
XMG6Q  mp6     gp6     RBK     VDDA  sg13_hv_pmos  w=0.5u   l=1u
XMG6C  mp6     sel_b6  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG6T  gp6     sel_b6  RBK     VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG6U  gp6     sel6    RBK     RBK   sg13_hv_pmos  w=0.35u  l=0.4u
XMG6D  gp6     sel6    sel_b6  VSSA  sg13_hv_nmos  w=0.35u  l=0.45u

* channel 7
XMS7A  sel_b7  RSEL7   VSSA    VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS7B  sel7    VDDD    RSEL7   VSSA  sg13_hv_nmos  w=2u     l=0.45u
XMS7C  sel_b7  sel7    VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS7D  sel7    sel_b7  VDDA    VDDA  sg13_hv_pmos  w=0.5u   l=2u
XMS7E  sel_b7  VDDD    VDDA    VDDA  sg13_hv_pmos  w=0.35u  l=20u
XMS7F  sel7    sel_b7  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG7N  RBK7    sel7    RBK     VSSA  sg13_hv_nmos  w=1u     l=0.45u
XMG7P  RBK7    sel_b7  mp7     VDDA  sg13_hv_pmos  w=1u     l=0.4u
XMG7Q  mp7     gp7     RBK     VDDA  sg13_hv_pmos  w=0.5u   l=1u
XMG7C  mp7     sel_b7  VSSA    VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG7T  gp7     sel_b7  RBK     VSSA  sg13_hv_nmos  w=0.35u  l=0.45u
XMG7U  gp7     sel7    RBK     RBK   sg13_hv_pmos  w=0.35u  l=0.4u
XMG7D  gp7     sel7    sel_b7  VSSA  sg13_hv_nmos  w=0.35u  l=0.45u

* wire loads
Cw_sel0   sel0   VSSA 2f
Cw_sel_b0 sel_b0 VSSA 2f
Cw_mp0    mp0    VSSA 2f
Cw_gp0    gp0    VSSA 2f
Cw_sel1   sel1   VSSA 2f
Cw_sel_b1 sel_b1 VSSA 2f
Cw_mp1    mp1    VSSA 2f
Cw_gp1    gp1    VSSA 2f
Cw_sel2   sel2   VSSA 2f
Cw_sel_b2 sel_b2 VSSA 2f
Cw_mp2    mp2    VSSA 2f
Cw_gp2    gp2    VSSA 2f
Cw_sel3   sel3   VSSA 2f
Cw_sel_b3 sel_b3 VSSA 2f
Cw_mp3    mp3    VSSA 2f
Cw_gp3    gp3    VSSA 2f
Cw_sel4   sel4   VSSA 2f
Cw_sel_b4 sel_b4 VSSA 2f
Cw_mp4    mp4    VSSA 2f
Cw_gp4    gp4    VSSA 2f
Cw_sel5   sel5   VSSA 2f
Cw_sel_b5 sel_b5 VSSA 2f
Cw_mp5    mp5    VSSA 2f
Cw_gp5    gp5    VSSA 2f
Cw_sel6   sel6   VSSA 2f
Cw_sel_b6 sel_b6 VSSA 2f
Cw_mp6    mp6    VSSA 2f
Cw_gp6    gp6    VSSA 2f
Cw_sel7   sel7   VSSA 2f
Cw_sel_b7 sel_b7 VSSA 2f
Cw_mp7    mp7    VSSA 2f
Cw_gp7    gp7    VSSA 2f
Cw_rbk    RBK    VSSA 20f
.ends gs_rbkmux

* -----------------------------------------------------------------------------------------------------
* gs_scquad.spice   Bridged switched-capacitor Howland quad
* -----------------------------------------------------------------------------------------------------
* Each arm is a 200 fF switched capacitor, two 100 fF units with the bottom plate on VSSA, taken to its
* first node in P1 and to its second node in P2. A 200 fF bridge joins the two nodes, so the charge that an
* arm dumps is returned through its bridge and the ideal loop settles in one period. The bridge's bottom
* plate goes to the low-impedance node (VREF, VIN or VO) to keep its substrate parasitic off N and ELEC.
* Arms A and B take the free-running phases P1 and P2. Arms C and D have gate lines of their own, so that
* with EN low C parks on VIN and D on VO while A and B keep N on a switched-capacitor path.
.subckt gs_scquad VIN VREF N ELEC VO P1 P1B P2 P2B PC1 PC1B PC2 PC2B PD1 PD1B PD2 PD2B VDDA VSSA

* arm A, VREF then N
XNA1  VREF P1  top_a VSSA sg13_hv_nmos w=0.6u l=0.45u     $ twice minimum width, 8.5 kOhm at ss 0 C 3.0 V
XPA1  VREF P1B top_a VDDA sg13_hv_pmos w=1.2u l=0.4u      $ twice the NMOS width for equal Ron at mid-rail
XNA2  N    P2  top_a VSSA sg13_hv_nmos w=0.6u l=0.45u
XPA2  N    P2B top_a VDDA sg13_hv_pmos w=1.2u l=0.4u
XCA1  top_a VSSA cap_cmim w=7.93u l=7.93u                 $ 95.6 fF, the top plate's wiring adds 4.4 fF a unit
XCA2  top_a VSSA cap_cmim w=7.93u l=7.93u
XBA1  N VREF cap_cmim w=8.11u l=8.11u                     $ bridge equals the arm with its wiring
XBA2  N VREF cap_cmim w=8.11u l=8.11u

* arm B, N then VO
XNB1  N    P1  top_b VSSA sg13_hv_nmos w=0.6u l=0.45u
XPB1  N    P1B top_b VDDA sg13_hv_pmos w=1.2u l=0.4u
XNB2  VO   P2  top_b VSSA sg13_hv_nmos w=0.6u l=0.45u
XPB2  VO   P2B top_b VDDA sg13_hv_pmos w=1.2u l=0.4u
XCB1  top_b VSSA cap_cmim w=7.93u l=7.93u
XCB2  top_b VSSA cap_cmim w=7.93u l=7.93u
XBB1  N VO cap_cmim w=8.11u l=8.11u
XBB2  N VO cap_cmim w=8.11u l=8.11u

* arm C, VIN then ELEC
XNC1  VIN  PC1  top_c VSSA sg13_hv_nmos w=0.6u l=0.45u
XPC1  VIN  PC1B top_c VDDA sg13_hv_pmos w=1.2u l=0.4u
XNC2  ELEC PC2  top_c VSSA sg13_hv_nmos w=0.6u l=0.45u
XPC2  ELEC PC2B top_c VDDA sg13_hv_pmos w=1.2u l=0.4u
XCC1  top_c VSSA cap_cmim w=7.93u l=7.93u
XCC2  top_c VSSA cap_cmim w=7.93u l=7.93u
XBC1  ELEC VIN cap_cmim w=8.11u l=8.11u
XBC2  ELEC VIN cap_cmim w=8.11u l=8.11u

* arm D, ELEC then VO
XND1  ELEC PD1  top_d VSSA sg13_hv_nmos w=0.6u l=0.45u
XPD1  ELEC PD1B top_d VDDA sg13_hv_pmos w=1.2u l=0.4u
XND2  VO   PD2  top_d VSSA sg13_hv_nmos w=0.6u l=0.45u
XPD2  VO   PD2B top_d VDDA sg13_hv_pmos w=1.2u l=0.4u
XCD1  top_d VSSA cap_cmim w=7.93u l=7.93u
XCD2  top_d VSSA cap_cmim w=7.93u l=7.93u
XBD1  ELEC VO cap_cmim w=8.11u l=8.11u
XBD2  ELEC VO cap_cmim w=8.11u l=8.11u
.ends gs_scquad

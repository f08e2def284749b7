* -----------------------------------------------------------------------------------------------------
* gs_array8.spice   Eight channels on one DAC and readback line
* -----------------------------------------------------------------------------------------------------
.subckt gs_array8 VDDA VSSA VDDD IBIAS VREF DAC CLK RANGE
+ SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+ ELEC0 ELEC1 ELEC2 ELEC3 ELEC4 ELEC5 ELEC6 ELEC7
+ GUARD0 GUARD1 GUARD2 GUARD3 GUARD4 GUARD5 GUARD6 GUARD7
+ RBK

* bias distribution
Xdist IBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 VDDA VSSA gs_ibdist

* clock buffers
* One buffer a channel gives every gs_nol the CLK edge that it has alone. Driven straight from the CLK
* line, eight gs_nol slowed the edge enough to move every channel's current by 0.13 % (design note 31).
Xclkbuf0 clk0 CLK VDDD VSSA sg13g2_buf_4
Xclkbuf1 clk1 CLK VDDD VSSA sg13g2_buf_4
Xclkbuf2 clk2 CLK VDDD VSSA sg13g2_buf_4
Xclkbuf3 clk3 CLK VDDD VSSA sg13g2_buf_4
Xclkbuf4 clk4 CLK VDDD VSSA sg13g2_buf_4
Xclkbuf5 clk5 CLK VDDD VSSA sg13g2_buf_4
Xclkbuf6 clk6 CLK VDDD VSSA sg13g2_buf_4
Xclkbuf7 clk7 CLK VDDD VSSA sg13g2_buf_4

* channels
Xch0 VDDA VSSA VDDD ib0 VREF DAC SAMPLE0 EN0 clk0 RANGE ELEC0 GUARD0 rbk0 gs_channel
Xch1 VDDA VSSA VDDD ib1 VREF DAC SAMPLE1 EN1 clk1 RANGE ELEC1 GUARD1 rbk1 gs_channel
Xch2 VDDA VSSA VDDD ib2 VREF DAC SAMPLE2 EN2 clk2 RANGE ELEC2 GUARD2 rbk2 gs_channel
Xch3 VDDA VSSA VDDD ib3 VREF DAC SAMPLE3 EN3 clk3 RANGE ELEC3 GUARD3 rbk3 gs_channel
Xch4 VDDA VSSA VDDD ib4 VREF DAC SAMPLE4 EN4 clk4 RANGE ELEC4 GUARD4 rbk4 gs_channel
Xch5 VDDA VSSA VDDD ib5 VREF DAC SAMPLE5 EN5 clk5 RANGE ELEC5 GUARD5 rbk5 gs_channel
Xch6 VDDA VSSA VDDD ib6 VREF DAC SAMPLE6 EN6 clk6 RANGE ELEC6 GUARD6 rbk6 gs_channel
Xch7 VDDA VSSA VDDD ib7 VREF DAC SAMPLE7 EN7 clk7 RANGE ELEC7 GUARD7 rbk7 gs_channel

* VDDA decoupling
* One 25 pF MIM plate a channel, laid over the channel. Without it the eight channels' clock edges bounce
* VDDA on the supply wiring and lower every current by about 0.065 % (design note 33).
Xdec0 VDDA VSSA cap_cmim w=129u l=129u
Xdec1 VDDA VSSA cap_cmim w=129u l=129u
Xdec2 VDDA VSSA cap_cmim w=129u l=129u
Xdec3 VDDA VSSA cap_cmim w=129u l=129u
Xdec4 VDDA VSSA cap_cmim w=129u l=129u
Xdec5 VDDA VSSA cap_cmim w=129u l=129u
Xdec6 VDDA VSSA cap_cmim w=129u l=129u
Xdec7 VDDA VSSA cap_cmim w=129u l=129u

* readback multiplexer
Xmux rbk0 rbk1 rbk2 rbk3 rbk4 rbk5 rbk6 rbk7 RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RBK
+ VDDA VDDD VSSA gs_rbkmux

* wire loads
* The shared lines run along eight channel pitches, about 1 mm of metal at 0.1 fF/um each.
Cw_dac   DAC   VSSA 100f
Cw_vref  VREF  VSSA 100f
Cw_clk   CLK   VSSA 100f
Cw_range RANGE VSSA 100f
Cw_rbk   RBK   VSSA 100f
Cw_ib0   ib0   VSSA 20f
Cw_ib1   ib1   VSSA 20f
Cw_ib2   ib2   VSSA 20f
Cw_ib3   ib3   VSSA 20f
Cw_ib4   ib4   VSSA 20f
Cw_ib5   ib5   VSSA 20f
Cw_ib6   ib6   VSSA 20f
Cw_ib7   ib7   VSSA 20f
Cw_rbk0  rbk0  VSSA 10f
Cw_rbk1  rbk1  VSSA 10f
Cw_rbk2  rbk2  VSSA 10f
Cw_rbk3  rbk3  VSSA 10f
Cw_rbk4  rbk4  VSSA 10f
Cw_rbk5  rbk5  VSSA 10f
Cw_rbk6  rbk6  VSSA 10f
Cw_rbk7  rbk7  VSSA 10f
.ends gs_array8

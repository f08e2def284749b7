* -----------------------------------------------------------------------------------------------------
* channel_env.spice   Bench surroundings of the channel
* -----------------------------------------------------------------------------------------------------
* The including deck supplies vdda, vddd, vddd_ctl (the controller's own supply), dac_src, ce_ref, the
* 1.2 V commands sample_cmd, en_cmd, clk_cmd and range_cmd, and the ammeter from elec_dut to elec.

* reference, VDDA/2 through 100 Ohm with 100 pF
Evref   vref_src 0 vdda 0 0.5
Rvref   vref_src vref 100
Cvref   vref     0    100p

* DAC line
Rdac    dac_src  dac  1k
Cdac    dac      0    5p

* bias current from the chip
Ibias   vdda ibias 5u
Ribias  vdda ibias 100meg
Cibias  vdda ibias 1p

* controller output cells
Xbuf_sample sample   sample_cmd vddd_ctl 0 sg13g2_buf_4
Xbuf_en     en       en_cmd     vddd_ctl 0 sg13g2_buf_4
Xbuf_clk    clk      clk_cmd    vddd_ctl 0 sg13g2_buf_4
Xbuf_range  range    range_cmd  vddd_ctl 0 sg13g2_buf_4

* channel
Xch vdda 0 vddd ibias vref dac sample en clk range elec_dut guard rbk gs_channel

* loads
Xel     elec ce_ref guard 0 electrode
Crbk    rbk  0    10p

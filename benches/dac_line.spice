* dac_line: eight hold and input-buffer paths on one DAC line under the controller's slot sequence
* -----------------------------------------------------------------------------------------------------
* dac_line.spice   Slot-to-slot coupling of the holds on the DAC line
* -----------------------------------------------------------------------------------------------------
* The line follows SLOT through the model DAC of ctrl_array.sv, frame by frame: a first frame that
* loads every hold, then two frames that alternate VREF + 0.5 V and VREF - 0.5 V from slot to slot
* (opposite signs), then one frame at +0.5 V and one at -0.5 V. Each channel thus holds each sign once
* after a line step and once after a line that stayed put.
* reltol 3e-4 moves each figure by at most 2 uV against 1e-4 at all three corners, under a tenth of
* either limit, in 17 % less time; 1e-3 moved prev_uv by 5 uV, a full tenth (design note 36)
.options method=gear reltol=3e-4 klu

* supplies ramp from zero, then reset is released; the controller runs from a 5 MHz master clock
Vdda     vdda     0 pwl(0 0 0.5u {vdd})
Vddd     vddd     0 pwl(0 0 0.5u {vddd})
Vmaster  master   0 pulse(0 1 0 1n 1n 99n 200n)
Vrst_n   rst_n    0 pwl(0 0 1.01u 0 1.011u 1)

* reference and DAC line as in the array
Evref    vref_src 0 vdda 0 0.5
Rvref    vref_src vref 100
Cvref    vref     0 100p
Bdac     dac_src  0 v = v(vref_src) + 0.5 * (2 * v(line_high) - 1)
Rdac     dac_src  dac 1k
Cdac     dac      0 5p
Cw_dac   dac      0 100f

* bias: one 5 uA reference through gs_ibdist into eight bias banks
Ibias    vdda     ibias 5u
Rbias    vdda     ibias 100meg
Cbias    vdda     ibias 1p
Vrange   range    0 pwl(0 0 0.5u {vddd})
Xdist    ibias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 gs_ibdist
Vsink    sink     0 pwl(0 0 0.5u 1.0)

* controller in Icarus
Actl_in  [master rst_n] [d_master d_rst_n] ctl_in
.model ctl_in adc_bridge(in_low=0.5 in_high=0.5)
Actl     [d_master d_rst_n] [d_slot2 d_slot1 d_slot0 d_sample7 d_sample6 d_sample5 d_sample4 d_sample3 d_sample2 d_sample1 d_sample0 d_rsel7 d_rsel6 d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_convert d_line] ctl
.model ctl d_cosim(simulation="ivlng" sim_args=["ctrl_array"])
Actl_out [d_sample0 d_sample1 d_sample2 d_sample3 d_sample4 d_sample5 d_sample6 d_sample7]
+ [sample_cmd0 sample_cmd1 sample_cmd2 sample_cmd3 sample_cmd4 sample_cmd5 sample_cmd6 sample_cmd7] ctl_out
.model ctl_out dac_bridge(out_low=0 out_high={vddd} out_undef=0)
Aline    [d_line] [line_high] line_out
.model line_out dac_bridge(out_low=0 out_high=1 out_undef=0)

* eight paths, each with its own bias bank and the quad's input as load on VIN
Xsmp0   sample0 sample_cmd0 vddd 0 sg13g2_buf_4
Xbias0  ib0 range ib_inbuf0 sink sink sink vdda vddd 0 gs_bias
Xhold0  dac hold0 sample0 vin0 vdda vddd 0 gs_hold
Xinbuf0 hold0 vin0 vin0 ib_inbuf0 vdda 0 gs_inbuf
Cw_hold0 hold0 0 10f
Cvin0   vin0 0 400f
Xsmp1   sample1 sample_cmd1 vddd 0 sg13g2_buf_4
Xbias1  ib1 range ib_inbuf1 sink sink sink vdda vddd 0 gs_bias
Xhold1  dac hold1 sample1 vin1 vdda vddd 0 gs_hold
Xinbuf1 hold1 vin1 vin1 ib_inbuf1 vdda 0 gs_inbuf
Cw_hold1 hold1 0 10f
Cvin1   vin1 0 400f
Xsmp2   sample2 sample_cmd2 vddd 0 sg13g2_buf_4
Xbias2  ib2 range ib_inbuf2 sink sink sink vdda vddd 0 gs_bias
Xhold2  dac hold2 sample2 vin2 vdda vddd 0 gs_hold
Xinbuf2 hold2 vin2 vin2 ib_inbuf2 vdda 0 gs_inbuf
Cw_hold2 hold2 0 10f
Cvin2   vin2 0 400f
Xsmp3   sample3 sample_cmd3 vddd 0 sg13g2_buf_4
Xbias3  ib3 range ib_inbuf3 sink sink sink vdda vddd 0 gs_bias
Xhold3  dac hold3 sample3 vin3 vdda vddd 0 gs_hold
Xinbuf3 hold3 vin3 vin3 ib_inbuf3 vdda 0 gs_inbuf
Cw_hold3 hold3 0 10f
Cvin3   vin3 0 400f
Xsmp4   sample4 sample_cmd4 vddd 0 sg13g2_buf_4
Xbias4  ib4 range ib_inbuf4 sink sink sink vdda vddd 0 gs_bias
Xhold4  dac hold4 sample4 vin4 vdda vddd 0 gs_hold
Xinbuf4 hold4 vin4 vin4 ib_inbuf4 vdda 0 gs_inbuf
Cw_hold4 hold4 0 10f
Cvin4   vin4 0 400f
Xsmp5   sample5 sample_cmd5 vddd 0 sg13g2_buf_4
Xbias5  ib5 range ib_inbuf5 sink sink sink vdda vddd 0 gs_bias
Xhold5  dac hold5 sample5 vin5 vdda vddd 0 gs_hold
Xinbuf5 hold5 vin5 vin5 ib_inbuf5 vdda 0 gs_inbuf
Cw_hold5 hold5 0 10f
Cvin5   vin5 0 400f
Xsmp6   sample6 sample_cmd6 vddd 0 sg13g2_buf_4
Xbias6  ib6 range ib_inbuf6 sink sink sink vdda vddd 0 gs_bias
Xhold6  dac hold6 sample6 vin6 vdda vddd 0 gs_hold
Xinbuf6 hold6 vin6 vin6 ib_inbuf6 vdda 0 gs_inbuf
Cw_hold6 hold6 0 10f
Cvin6   vin6 0 400f
Xsmp7   sample7 sample_cmd7 vddd 0 sg13g2_buf_4
Xbias7  ib7 range ib_inbuf7 sink sink sink vdda vddd 0 gs_bias
Xhold7  dac hold7 sample7 vin7 vdda vddd 0 gs_hold
Xinbuf7 hold7 vin7 vin7 ib_inbuf7 vdda 0 gs_inbuf
Cw_hold7 hold7 0 10f
Cvin7   vin7 0 400f

.save v(hold0) v(sample0) v(hold1) v(sample1) v(hold2) v(sample2) v(hold3) v(sample3) v(hold4) v(sample4) v(hold5) v(sample5) v(hold6) v(sample6) v(hold7) v(sample7) v(dac)
.tran 1n 42u 0 10n uic

.control
* d_cosim loads the simulation only when the analysis starts, so it is built here, in the run folder.
shell iverilog -g2012 -o ctrl_array $ROOT/benches/ctrl_array.sv $ROOT/rtl/gs_ctrl.sv
* ngspice drops trtol to 1 for XSPICE devices; 7 is the step control of the other benches
set xtrtol=7
run

* HOLD of every channel 0.3 us after each strobe ends, late in that slot
foreach f 1 2 3 4 5
  foreach j 0 1 2 3 4 5 6 7
    meas tran end_{$f}_{$j} when v(sample{$j})=0.6 fall=$f
    let late = end_{$f}_{$j} + 0.3u
    foreach k 0 1 2 3 4 5 6 7
      meas tran h_{$k}_{$f}_{$j} find v(hold{$k}) at=$&late
    end
  end
end

* dependence on the previous slot: frames 2 and 3 alternate, 4 holds +0.5 V and 5 holds -0.5 V
let prev_uv = 0
foreach k 0 2 4 6
  let dep = max(abs(h_{$k}_2_{$k} - h_{$k}_4_{$k}), abs(h_{$k}_3_{$k} - h_{$k}_5_{$k})) * 1e6
  if dep > prev_uv
    let prev_uv = dep
  end
end
foreach k 1 3 5 7
  let dep = max(abs(h_{$k}_3_{$k} - h_{$k}_4_{$k}), abs(h_{$k}_2_{$k} - h_{$k}_5_{$k})) * 1e6
  if dep > prev_uv
    let prev_uv = dep
  end
end

* disturbance of a held channel over every other slot
let strobe_uv = 0
foreach k 0 1 2 3 4 5 6 7
  let last = h_{$k}_1_7
  foreach f 2 3 4 5
    foreach j 0 1 2 3 4 5 6 7
      let held = h_{$k}_{$f}_{$j}
      if $j ne $k
        let step = abs(held - last) * 1e6
        if step > strobe_uv
          let strobe_uv = step
        end
      end
      let last = held
    end
  end
end
echo "prev_uv = $&prev_uv"
echo "strobe_uv = $&strobe_uv"
rusage time
.endc
.end

* array: eight channels strobed at once from the DAC line at VREF + 0.5 V, beside the same channel alone
* -----------------------------------------------------------------------------------------------------
* array.spice   Untrimmed current, power and array effect of gs_array8
* -----------------------------------------------------------------------------------------------------
.include benches/electrode.spice
.include cells/gs_channel.spice
.include cells/gs_array8.spice

* The array and the lone channel each get their own VDDA, VDDD and VSSA through 1 Ohm of supply wiring,
* their own VREF of VDDA/2 through 100 Ohm, DAC driver, bias source and controller buffers. References,
* controller buffers and electrodes return to the ideal ground. The counter electrodes sit 0.1 V above
* VREF, so that ELEC runs at VREF + 0.3 V with 1 uA, where arm A carries most of the current. Both ramp from zero
* (uic), because with EN low the quads' top plates have no DC path. The lone channel's CLK passes the two
* buffers that an array channel's passes, so that both switch at the same instants and share time steps:
* the current of one channel moves by about 0.1 % with the step control alone (design note 33), and a
* difference of two channels is known better than that only where their edges coincide.

* -----------------------------------------------------------------------------------------------------
* supplies and shared references
* -----------------------------------------------------------------------------------------------------
Vdda      vdda     0 pwl(0 0 0.5u {vdd})
Vddd      vddd     0 pwl(0 0 0.5u {vddd})
Vddd_ctl  vddd_ctl 0 pwl(0 0 0.5u {vddd})
Vdda_arr  vdda     pa_arr 0
Vddd_arr  vddd     pd_arr 0
Vdda_one  vdda     pa_one 0
Vddd_one  vddd     pd_one 0
Rdda_arr  pa_arr   vdda_arr 1
Rddd_arr  pd_arr   vddd_arr 1
Rdda_one  pa_one   vdda_one 1
Rddd_one  pd_one   vddd_one 1
Rssa_arr  vssa_arr 0 1
Rssa_one  vssa_one 0 1
Ece       ce_ref   ce_offset vdda 0 0.5
Vce       ce_offset 0 pwl(0 0 0.5u 0.1)
Evref     vref_src 0 vdda 0 0.5
Edac      dac_src  dac_offset vdda 0 0.5
Vdac      dac_offset 0 0.5

* one strobe from the DAC line, the clock two periods ahead of EN
* gs_ibdist's reference takes about 2 us after the ramp to charge the gates of its outputs, so the strobe
* waits until 2 us. Before CLK starts the channels are quiet and the run is cheap.
Vsample   sample_cmd 0 pwl(0 0 2.0u 0 2.001u {vddd} 3.0u {vddd} 3.001u 0)
Ven       en_cmd     0 pwl(0 0 3.1u 0 3.101u {vddd})
Vclk      clk_cmd    0 pulse(0 {vddd} 2.9u 1n 1n 49n 100n)
Vrange    range_cmd  0 pwl(0 0 0.5u {vddd})
Vrsel     rsel_on    0 pwl(0 0 0.5u {vddd})

* -----------------------------------------------------------------------------------------------------
* array
* -----------------------------------------------------------------------------------------------------
Rvref_arr vref_src vref_arr 100
Cvref_arr vref_arr 0 100p
Rdac_arr  dac_src  dac_arr  1k
Cdac_arr  dac_arr  0 5p
Ibias_arr vdda_arr ibias_arr 5u
Rbias_arr vdda_arr ibias_arr 100meg
Cbias_arr vdda_arr ibias_arr 1p

* one CLK and RANGE buffer for the eight, one SAMPLE and EN buffer a channel
Xclk_arr   clk_arr   clk_cmd    vddd_ctl 0 sg13g2_buf_4
Xrange_arr range_arr range_cmd  vddd_ctl 0 sg13g2_buf_4
Xsmp0 sample0 sample_cmd vddd_ctl 0 sg13g2_buf_4
Xsmp1 sample1 sample_cmd vddd_ctl 0 sg13g2_buf_4
Xsmp2 sample2 sample_cmd vddd_ctl 0 sg13g2_buf_4
Xsmp3 sample3 sample_cmd vddd_ctl 0 sg13g2_buf_4
Xsmp4 sample4 sample_cmd vddd_ctl 0 sg13g2_buf_4
Xsmp5 sample5 sample_cmd vddd_ctl 0 sg13g2_buf_4
Xsmp6 sample6 sample_cmd vddd_ctl 0 sg13g2_buf_4
Xsmp7 sample7 sample_cmd vddd_ctl 0 sg13g2_buf_4
Xen0  en0     en_cmd     vddd_ctl 0 sg13g2_buf_4
Xen1  en1     en_cmd     vddd_ctl 0 sg13g2_buf_4
Xen2  en2     en_cmd     vddd_ctl 0 sg13g2_buf_4
Xen3  en3     en_cmd     vddd_ctl 0 sg13g2_buf_4
Xen4  en4     en_cmd     vddd_ctl 0 sg13g2_buf_4
Xen5  en5     en_cmd     vddd_ctl 0 sg13g2_buf_4
Xen6  en6     en_cmd     vddd_ctl 0 sg13g2_buf_4
Xen7  en7     en_cmd     vddd_ctl 0 sg13g2_buf_4

* channel 0 on the readback line
Xarr vdda_arr vssa_arr vddd_arr ibias_arr vref_arr dac_arr clk_arr range_arr
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ rsel_on 0 0 0 0 0 0 0
+ elec_dut0 elec_dut1 elec_dut2 elec_dut3 elec_dut4 elec_dut5 elec_dut6 elec_dut7
+ guard0 guard1 guard2 guard3 guard4 guard5 guard6 guard7
+ rbk_arr gs_array8
Crbk_arr rbk_arr 0 10p

* electrodes
Vam0 elec_dut0 elec0 0
Vam1 elec_dut1 elec1 0
Vam2 elec_dut2 elec2 0
Vam3 elec_dut3 elec3 0
Vam4 elec_dut4 elec4 0
Vam5 elec_dut5 elec5 0
Vam6 elec_dut6 elec6 0
Vam7 elec_dut7 elec7 0
Xel0 elec0 ce_ref guard0 0 electrode
Xel1 elec1 ce_ref guard1 0 electrode
Xel2 elec2 ce_ref guard2 0 electrode
Xel3 elec3 ce_ref guard3 0 electrode
Xel4 elec4 ce_ref guard4 0 electrode
Xel5 elec5 ce_ref guard5 0 electrode
Xel6 elec6 ce_ref guard6 0 electrode
Xel7 elec7 ce_ref guard7 0 electrode

* -----------------------------------------------------------------------------------------------------
* the same channel alone
* -----------------------------------------------------------------------------------------------------
Rvref_one vref_src vref_one 100
Cvref_one vref_one 0 100p
Rdac_one  dac_src  dac_one  1k
Cdac_one  dac_one  0 5p
Ibias_one vdda_one ibias_one 5u
Rbias_one vdda_one ibias_one 100meg
Cbias_one vdda_one ibias_one 1p
Xclk_one   clk_one    clk_cmd    vddd_ctl 0 sg13g2_buf_4
* the clock path of a channel of gs_array8: its own buffer from the channel's VDDD after the line buffer
Xclkb_one  clkb_one   clk_one    vddd_one vssa_one sg13g2_buf_4
Xrange_one range_one  range_cmd  vddd_ctl 0 sg13g2_buf_4
Xsmp_one   sample_one sample_cmd vddd_ctl 0 sg13g2_buf_4
Xen_one    en_one     en_cmd     vddd_ctl 0 sg13g2_buf_4
Xone vdda_one vssa_one vddd_one ibias_one vref_one dac_one sample_one en_one clkb_one range_one elec_dut_one guard_one
+ rbk_one gs_channel
Crbk_one rbk_one 0 10p
Vam_one elec_dut_one elec_one 0
Xel_one elec_one ce_ref guard_one 0 electrode

* -----------------------------------------------------------------------------------------------------
* charge integrators
* -----------------------------------------------------------------------------------------------------
* V(q_am*) = electrode charge / 1 pF, V(q_dda_*) and V(q_ddd_*) = supply charge / 10 nF (array) or 1 nF
Fq_am0    0 q_am0    vam0     1
Fq_am1    0 q_am1    vam1     1
Fq_am2    0 q_am2    vam2     1
Fq_am3    0 q_am3    vam3     1
Fq_am4    0 q_am4    vam4     1
Fq_am5    0 q_am5    vam5     1
Fq_am6    0 q_am6    vam6     1
Fq_am7    0 q_am7    vam7     1
Fq_am_one 0 q_am_one vam_one  1
Cq_am0    q_am0    0 1p
Cq_am1    q_am1    0 1p
Cq_am2    q_am2    0 1p
Cq_am3    q_am3    0 1p
Cq_am4    q_am4    0 1p
Cq_am5    q_am5    0 1p
Cq_am6    q_am6    0 1p
Cq_am7    q_am7    0 1p
Cq_am_one q_am_one 0 1p
Fq_dda_arr 0 q_dda_arr vdda_arr 1
Fq_ddd_arr 0 q_ddd_arr vddd_arr 1
Fq_dda_one 0 q_dda_one vdda_one 1
Fq_ddd_one 0 q_ddd_one vddd_one 1
Cq_dda_arr q_dda_arr 0 10n
Cq_ddd_arr q_ddd_arr 0 10n
Cq_dda_one q_dda_one 0 1n
Cq_ddd_one q_ddd_one 0 1n

* double layers at their steady 0.2 V, grown by the discharge through Rct until EN at 3.1 us (tau 20 us)
.ic v(xel0.ce)=0 v(xel0.dl)=0.2336
.ic v(xel1.ce)=0 v(xel1.dl)=0.2336
.ic v(xel2.ce)=0 v(xel2.dl)=0.2336
.ic v(xel3.ce)=0 v(xel3.dl)=0.2336
.ic v(xel4.ce)=0 v(xel4.dl)=0.2336
.ic v(xel5.ce)=0 v(xel5.dl)=0.2336
.ic v(xel6.ce)=0 v(xel6.dl)=0.2336
.ic v(xel7.ce)=0 v(xel7.dl)=0.2336
.ic v(xel_one.ce)=0 v(xel_one.dl)=0.2336

.options method=gear reltol=1e-3 vntol=1e-5 klu
.save v(elec_dut0) v(vref_arr) v(q_am0) v(q_am1) v(q_am2) v(q_am3) v(q_am4) v(q_am5) v(q_am6) v(q_am7) v(q_am_one)
+ v(vdda) v(vddd) v(q_dda_arr) v(q_ddd_arr) v(q_dda_one) v(q_ddd_one)
* a 2 ns step cap reads array_effect -0.0312 % against -0.0306 % at 1 ns, and the gain and power within
* 0.005 % and 1 uW, under a tenth of each limit, in 11 % less time (design note 36)
.tran 1n 4.4u 0 2n uic

.control
* The .ic cards make ngspice take trtol 1 as for XSPICE devices; 7 is the channel benches' step control.
set xtrtol=7
run

* ten periods after three settling periods from EN
let begin = 3.4e-6
let end = 4.4e-6
meas tran q_one_from find v(q_am_one) at=$&begin
meas tran q_one_to   find v(q_am_one) at=$&end
let q_one = (q_one_to - q_one_from) * 1p
let current_one = q_one / (end - begin)
let full_scale = 0.5 * 10e6 * 200f
let err_pct = 0
let effect_pct = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran q_from_$k find v(q_am$k) at=$&begin
  meas tran q_to_$k   find v(q_am$k) at=$&end
  let q_$k = (q_to_$k - q_from_$k) * 1p
  let current_$k = q_$k / (end - begin)
  let err_$k = (current_$k / full_scale - 1) * 100
  let effect_$k = (current_$k - current_one) / full_scale * 100
  if abs(err_$k) > abs(err_pct)
    let err_pct = err_$k
  end
  if abs(effect_$k) > abs(effect_pct)
    let effect_pct = effect_$k
  end
  let this = current_$k
  echo "current_$k = $&this"
end
let err_one_pct = (current_one / full_scale - 1) * 100

* supply power of the array and of the lone channel
* the supplies are flat over the window, so power is each supply's charge times its voltage
meas tran vdda_level avg v(vdda) from=$&begin to=$&end
meas tran vddd_level avg v(vddd) from=$&begin to=$&end
foreach supply dda_arr ddd_arr dda_one ddd_one
  meas tran q_from_$supply find v(q_$supply) at=$&begin
  meas tran q_to_$supply   find v(q_$supply) at=$&end
end
let q_dda_arr = (q_to_dda_arr - q_from_dda_arr) * 10n
let q_ddd_arr = (q_to_ddd_arr - q_from_ddd_arr) * 10n
let q_dda_one = (q_to_dda_one - q_from_dda_one) * 1n
let q_ddd_one = (q_to_ddd_one - q_from_ddd_one) * 1n
let power_mw = (vdda_level * q_dda_arr + vddd_level * q_ddd_arr) / (end - begin) * 1e3
let power_one_mw = (vdda_level * q_dda_one + vddd_level * q_ddd_one) / (end - begin) * 1e3

* ELEC above VREF over the window, channel 0 of the array
meas tran elec_level avg v(elec_dut0) from=$&begin to=$&end
meas tran vref_level avg v(vref_arr) from=$&begin to=$&end
let elec_over_vref_v = elec_level - vref_level

echo "current_one = $&current_one"
echo "err_one_pct = $&err_one_pct"
echo "err_pct = $&err_pct"
echo "effect_pct = $&effect_pct"
echo "power_mw = $&power_mw"
echo "power_one_mw = $&power_one_mw"
echo "elec_over_vref_v = $&elec_over_vref_v"
rusage time
.endc
.end

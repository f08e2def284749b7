Howland amplifier open-loop gain and output swing
* -----------------------------------------------------------------------------------------------------
* hamp_dc.spice   Open-loop gain and swing of gs_hamp alone
* -----------------------------------------------------------------------------------------------------

* supplies and bias
Vdda   vdda    0  {vdd}
Vswing vdda_sw 0  {vdd}
Ibias  vdda    ib 5u

* ===================================================================================================
* open-loop gain
* ===================================================================================================
* The loop is closed through 1 GH for the operating point and opened by 1 F above a few mHz, so the
* gain is read at 1 Hz around the follower's own offset.
Vin_ac    inp_ac   0        dc {vdd/2} ac 1
Lfb_ac    out_ac   inn_ac   1g
Cfb_ac    inn_ac   0        1
Xamp_ac   inp_ac   inn_ac   out_ac   ib  vdda  0  gs_hamp

* the same at the input floor, ELEC at VREF - 0.3 V
Vin_fl    inp_fl   0        dc {vdd/2 - 0.3} ac 1
Lfb_fl    out_fl   inn_fl   1g
Cfb_fl    inn_fl   0        1
Xamp_fl   inp_fl   inn_fl   out_fl   ib_fl  vdda  0  gs_hamp
Ibias_fl  vdda     ib_fl    5u

* ===================================================================================================
* output swing
* ===================================================================================================
* Two copies driven 50 mV apart either way, loaded by 20 kOhm to mid-supply.
Vmid      mid      0        {vdd/2}
Vhi_p     inp_hi   0        {vdd/2 + 0.05}
Vhi_n     inn_hi   0        {vdd/2}
Rhi       out_hi   mid      20k
Xamp_hi   inp_hi   inn_hi   out_hi   ib_hi  vdda_sw  0  gs_hamp
Ibias_hi  vdda_sw  ib_hi    5u
Vlo_p     inp_lo   0        {vdd/2 - 0.05}
Vlo_n     inn_lo   0        {vdd/2}
Rlo       out_lo   mid      20k
Xamp_lo   inp_lo   inn_lo   out_lo   ib_lo  vdda_sw  0  gs_hamp
Ibias_lo  vdda_sw  ib_lo    5u

.control
op
let iq_ua = -i(vdda) * 1e6 / 2
print iq_ua
let swing_hi_v = v(out_hi)
let swing_lo_v = v(out_lo)
print swing_hi_v swing_lo_v
ac dec 10 1 1g
let gain = v(out_ac) / (v(inp_ac) - v(inn_ac))
let a0 = db(gain)
let a0_db = a0[0]
print a0_db
let gain_floor = v(out_fl) / (v(inp_fl) - v(inn_fl))
let a0_floor_db = db(gain_floor[0])
print a0_floor_db
meas ac ugf_hz when vdb(out_ac)=0 fall=1
rusage time
.endc
.end

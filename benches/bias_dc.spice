* bias_dc: output currents of gs_bias at both range levels
* -----------------------------------------------------------------------------------------------------
* bias_dc.spice   Bias bank output currents
* -----------------------------------------------------------------------------------------------------
* Each output sinks into a source at 1.0 V, the gate voltage of the NMOS diode that it feeds.

Vdda    vdda    0  {vdd}
Vddd    vddd    0  {vddd}
Vrange  range   0  {vddd}
Ibias   vdda    ibias 5u
Ribias  vdda    ibias 100meg

Xbias   ibias range ib_inbuf ib_hamp ib_guard ib_rbk vdda vddd 0 gs_bias
Vinbuf  ib_inbuf 0 1.0
Vhamp   ib_hamp  0 1.0
Vguard  ib_guard 0 1.0
Vrbk    ib_rbk   0 1.0

.op
.control
run
let dev_full = max(max(abs(i(vinbuf) / 5u - 1), abs(i(vhamp) / 5u - 1)), max(abs(i(vguard) / 5u - 1), abs(i(vrbk) / 5u - 1)))
let i_inbuf_ua = i(vinbuf) * 1e6
let i_hamp_ua = i(vhamp) * 1e6
let i_guard_ua = i(vguard) * 1e6
let i_rbk_ua = i(vrbk) * 1e6
echo "i_inbuf_ua = $&i_inbuf_ua"
echo "i_hamp_ua = $&i_hamp_ua"
echo "i_guard_ua = $&i_guard_ua"
echo "i_rbk_ua = $&i_rbk_ua"

* quarter bias of gs_inbuf and gs_hamp
alter vrange dc = 0
run
let dev_quarter = max(abs(i(vinbuf) / 1.25u - 1), abs(i(vhamp) / 1.25u - 1))
let dev_pct = max(op1.dev_full, dev_quarter) * 100
let i_inbuf_quarter_ua = i(vinbuf) * 1e6
let i_hamp_quarter_ua = i(vhamp) * 1e6
echo "i_inbuf_quarter_ua = $&i_inbuf_quarter_ua"
echo "i_hamp_quarter_ua = $&i_hamp_quarter_ua"
echo "dev_pct = $&dev_pct"
rusage time
.endc
.end

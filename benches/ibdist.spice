* ibdist: output currents, supply current and compliance of gs_ibdist
* -----------------------------------------------------------------------------------------------------
* ibdist.spice   Bias distribution output currents
* -----------------------------------------------------------------------------------------------------
* Each output feeds the input diode of a gs_bias, as in the array. The loads have their own supply so
* that idd_ua holds gs_ibdist and its 5 uA input alone.
* The gs_bias input sits at 0.74 V (ff_hot) to 0.88 V (ss_cold), so the compliance sweep holds one
* output from 0.6 V to 1.2 V, which leaves 0.14 V below and 0.3 V above.

Vdda    vdda    0  {vdd}
Vload   vload   0  {vdd}
Vddd    vddd    0  {vddd}
Ibias   vdda    ibias 5u
Vterm   bterm   0  1.0

* distribution under test, every output into a gs_bias
Xdist   ibias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 gs_ibdist
Vm0     ib0 in0 0
Vm1     ib1 in1 0
Vm2     ib2 in2 0
Vm3     ib3 in3 0
Vm4     ib4 in4 0
Vm5     ib5 in5 0
Vm6     ib6 in6 0
Vm7     ib7 in7 0
Xload0  in0 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xload1  in1 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xload2  in2 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xload3  in3 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xload4  in4 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xload5  in5 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xload6  in6 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xload7  in7 vddd bterm bterm bterm bterm vload vddd 0 gs_bias

* second copy for the compliance sweep, output 0 held by Vhold
Vddc    vddc    0  {vdd}
Ibiasc  vddc    ibiasc 5u
Xcomp   ibiasc hold cb1 cb2 cb3 cb4 cb5 cb6 cb7 vddc 0 gs_ibdist
Vhold   hold 0 0.9
Xcload1 cb1 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xcload2 cb2 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xcload3 cb3 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xcload4 cb4 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xcload5 cb5 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xcload6 cb6 vddd bterm bterm bterm bterm vload vddd 0 gs_bias
Xcload7 cb7 vddd bterm bterm bterm bterm vload vddd 0 gs_bias

.control
op

* output currents
let iout = vector(8)
let iout[0] = i(vm0)
let iout[1] = i(vm1)
let iout[2] = i(vm2)
let iout[3] = i(vm3)
let iout[4] = i(vm4)
let iout[5] = i(vm5)
let iout[6] = i(vm6)
let iout[7] = i(vm7)
let err_pct = vecmax(abs(iout / 5u - 1)) * 100
let iout_min_ua = vecmin(iout) * 1e6
let iout_max_ua = vecmax(iout) * 1e6
let idd_ua = -i(vdda) * 1e6
let vin_v = v(ibias)
let vload_v = v(in0)
echo "iout_min_ua = $&iout_min_ua"
echo "iout_max_ua = $&iout_max_ua"
echo "err_pct = $&err_pct"
echo "idd_ua = $&idd_ua"
echo "vin_v = $&vin_v"
echo "vload_v = $&vload_v"

* compliance
dc vhold 0.6 1.2 0.01
let ihold = i(vhold)
let compliance_pct = (vecmax(ihold) - vecmin(ihold)) / 5u * 100
echo "compliance_pct = $&compliance_pct"
rusage time
.endc
.end

Bias bench
.include ../../build/header/tt.spice
.include ../../build/xschem/bias.spice
.options method=trap

* Steady supply
Vsteady steady 0 {vdd}
Renable_steady steady enable_steady 1k
Xsteady steady 0 enable_steady ibias_steady iref_steady vlow_steady vmid_steady vhigh_steady bias
Viref_steady iref_steady iref_load_steady 0
XMiref_load_steady iref_load_steady iref_load_steady 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibias_steady ibias_steady ibias_load_steady 0
XMibias_load_steady ibias_load_steady ibias_load_steady 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Itap_steady 0 vmid_steady 0

* Outputs into a swept voltage
Vcompliance compliance 0 {vdd}
Xcompliance compliance 0 compliance ibias_compliance iref_compliance vlow_compliance vmid_compliance vhigh_compliance bias
Viref_compliance iref_compliance 0 0.5
Vibias_compliance ibias_compliance 0 0.5

* Ramp of 1 us
Vfast fast 0 pwl(0 0 1u {vdd})
Renable_fast fast enable_fast 1k
Xfast fast 0 enable_fast ibias_fast iref_fast vlow_fast vmid_fast vhigh_fast bias
Viref_fast iref_fast iref_load_fast 0
XMiref_load_fast iref_load_fast iref_load_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibias_fast ibias_fast ibias_load_fast 0
XMibias_load_fast ibias_load_fast ibias_load_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ramp of 10 us
Vslow slow 0 pwl(0 0 10u {vdd})
Renable_slow slow enable_slow 1k
Xslow slow 0 enable_slow ibias_slow iref_slow vlow_slow vmid_slow vhigh_slow bias
Viref_slow iref_slow iref_load_slow 0
XMiref_load_slow iref_load_slow iref_load_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibias_slow ibias_slow ibias_load_slow 0
XMibias_load_slow ibias_load_slow ibias_load_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Enable pulse on a steady supply
Vtoggle toggle 0 {vdd}
Venable_toggle enable_source 0 pwl(0 0 2u 0 2.1u {vdd})
Renable_toggle enable_source enable_toggle 1k
Xtoggle toggle 0 enable_toggle ibias_toggle iref_toggle vlow_toggle vmid_toggle vhigh_toggle bias
Viref_toggle iref_toggle iref_load_toggle 0
XMiref_load_toggle iref_load_toggle iref_load_toggle 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibias_toggle ibias_toggle ibias_load_toggle 0
XMibias_load_toggle ibias_load_toggle ibias_load_toggle 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Copies of Rreference and a ladder unit
Vrref rref 0 1
XRref_0 rref rref_1 0 sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1 m=1
XRref_1 rref_1 rref_2 0 sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1 m=1
XRref_2 rref_2 0 0 sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1 m=1
Vrunit runit 0 1
XRunit runit 0 0 sky130_fd_pr__res_high_po W=5.73 L=3.43 mult=1 m=1

.control
set num_threads=1
set wr_singlescale

* Measure the operating point
echo "bias: operating point"
op
let rref_ohm = -1/i(vrref)
let runit_ohm = -1/i(vrunit)
let iref_ua = i(viref_steady)*1e6
let ibias_ua = i(vibias_steady)*1e6
let vt = v(xsteady.tap)
let iref_error_pct = 100*(i(viref_steady)*rref_ohm/vt - 1)
let ladder_ua = v(xsteady.ladder_30)/(30*runit_ohm)*1e6
let supply_ua = -i(vsteady)*1e6
let power_mw = supply_ua*v(steady)*1e-3
let power_core_mw = (supply_ua - ladder_ua)*v(steady)*1e-3
let vlow = v(vlow_steady)
let vmid = v(vmid_steady)
let vhigh = v(vhigh_steady)
let vlow_ratio = vlow/v(steady)
let vmid_ratio = vmid/v(steady)
let vhigh_ratio = vhigh/v(steady)
let iref_load_v = v(iref_load_steady)
let ibias_load_v = v(ibias_load_steady)
print runit_ohm rref_ohm vt iref_ua ibias_ua iref_error_pct vlow vmid vhigh vlow_ratio vmid_ratio vhigh_ratio
print iref_load_v ibias_load_v ladder_ua power_mw power_core_mw

* Inject 100 uA into the mid tap
alter itap_steady dc = 100u
op
let tap_ohm = (vmid_steady - op1.vmid_steady)/100e-6
print tap_ohm
alter itap_steady dc = 0

* Sweep the output voltage from 0.5 V to 0.9 V, and iref to 1.1 V
let iref_05 = i(viref_compliance)
let ibias_05 = i(vibias_compliance)
alter viref_compliance dc = 0.9
alter vibias_compliance dc = 0.9
op
let iref_compliance_pct = 100*(i(viref_compliance)/op2.iref_05 - 1)
let ibias_compliance_pct = 100*(i(vibias_compliance)/op2.ibias_05 - 1)
print iref_compliance_pct ibias_compliance_pct
alter viref_compliance dc = 1.1
op
let iref_compliance_1v1_pct = 100*(i(viref_compliance)/op2.iref_05 - 1)
print iref_compliance_1v1_pct

* Ramp the supplies and pulse enable
echo "bias: supply ramps of 1 us and 10 us, enable pulse"
* Limit the step to 5 ns, longer trap steps ring in the load currents
tran 2n 14u 0 5n
let supply_final = v(steady)[length(v(steady))-1]
meas tran fast_final avg i(viref_fast) from=13u to=14u
meas tran slow_final avg i(viref_slow) from=13u to=14u
meas tran toggle_final avg i(viref_toggle) from=13u to=14u
meas tran fast_ibias_final avg i(vibias_fast) from=13u to=14u
meas tran slow_ibias_final avg i(vibias_slow) from=13u to=14u
* Time the start from vdd at 95 %, iref then follows vdd for the rest of the ramp
let level = 0.95*supply_final
meas tran fast_supply_t when v(fast)=level rise=1
meas tran slow_supply_t when v(slow)=level rise=1
let level = 0.98*fast_final
meas tran fast_iref_t when i(viref_fast)=level rise=last
let level = 0.98*slow_final
meas tran slow_iref_t when i(viref_slow)=level rise=last
let level = 0.98*fast_ibias_final
meas tran fast_ibias_t when i(vibias_fast)=level rise=last
let level = 0.98*slow_ibias_final
meas tran slow_ibias_t when i(vibias_slow)=level rise=last
let level = 0.98*toggle_final
meas tran toggle_iref_t when i(viref_toggle)=level rise=last
meas tran iref_off avg i(viref_toggle) from=1.5u to=2u
meas tran ibias_off avg i(vibias_toggle) from=1.5u to=2u
meas tran vmid_off avg v(vmid_toggle) from=1.5u to=2u
meas tran iref_peak max i(viref_toggle) from=2.1u to=4u
let overshoot_pct = 100*(iref_peak/toggle_final - 1)
let start_fast_us = (max(fast_iref_t, fast_ibias_t) - fast_supply_t)*1e6
let start_slow_us = (max(slow_iref_t, slow_ibias_t) - slow_supply_t)*1e6
let start_us = max(start_fast_us, start_slow_us)
let start_enable_us = (toggle_iref_t - 2.05u)*1e6
let iref_off_na = iref_off*1e9
let ibias_off_na = ibias_off*1e9
let fast_iref_ua = fast_final*1e6
let slow_iref_ua = slow_final*1e6
print overshoot_pct start_us start_fast_us start_slow_us start_enable_us iref_off_na ibias_off_na vmid_off fast_iref_ua slow_iref_ua
.endc
.end

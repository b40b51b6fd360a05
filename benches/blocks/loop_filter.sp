Loop filter bench
.include ../../build/header/tt.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/loop_filter.spice
.options method=trap

* Supply and controls
Vdd vdd 0 {vdd}
Roff 0 off 1k
Rboost_on vdd boost_on 1k
Vpreset preset_source 0 pwl(0 0 100n 0 100.1n {vdd})
Rpreset preset_source preset 1k

* Impedance from vctrl at three levels, biased through 1 Gohm, boost off and on
Xbias_ac vdd 0 vdd ibias_ac iref_ac vlow_ac vmid_ac vhigh_ac bias
Viref_ac iref_ac 0 0.7
Vibias_ac ibias_ac 0 0.7
Vset_0v6 vset_0v6 0 0.6
Iimpedance_0v6 0 vctrl_0v6 dc 0 ac 1
Rset_0v6 vctrl_0v6 vset_0v6 1G
Xac_0v6 vdd 0 vctrl_0v6 off off off off vlow_ac vmid_ac vhigh_ac loop_filter
Iimpedance_boost_0v6 0 vctrl_boost_0v6 dc 0 ac 1
Rset_boost_0v6 vctrl_boost_0v6 vset_0v6 1G
Xac_boost_0v6 vdd 0 vctrl_boost_0v6 boost_on off off off vlow_ac vmid_ac vhigh_ac loop_filter
Vset_0v85 vset_0v85 0 0.85
Iimpedance_0v85 0 vctrl_0v85 dc 0 ac 1
Rset_0v85 vctrl_0v85 vset_0v85 1G
Xac_0v85 vdd 0 vctrl_0v85 off off off off vlow_ac vmid_ac vhigh_ac loop_filter
Iimpedance_boost_0v85 0 vctrl_boost_0v85 dc 0 ac 1
Rset_boost_0v85 vctrl_boost_0v85 vset_0v85 1G
Xac_boost_0v85 vdd 0 vctrl_boost_0v85 boost_on off off off vlow_ac vmid_ac vhigh_ac loop_filter
Vset_1v1 vset_1v1 0 1.1
Iimpedance_1v1 0 vctrl_1v1 dc 0 ac 1
Rset_1v1 vctrl_1v1 vset_1v1 1G
Xac_1v1 vdd 0 vctrl_1v1 off off off off vlow_ac vmid_ac vhigh_ac loop_filter
Iimpedance_boost_1v1 0 vctrl_boost_1v1 dc 0 ac 1
Rset_boost_1v1 vctrl_boost_1v1 vset_1v1 1G
Xac_boost_1v1 vdd 0 vctrl_boost_1v1 boost_on off off off vlow_ac vmid_ac vhigh_ac loop_filter

* Leakage into a held vctrl with every gate off
Vleak_0v6 vctrl_leak_0v6 0 0.6
Xleak_0v6 vdd 0 vctrl_leak_0v6 off off off off vlow_ac vmid_ac vhigh_ac loop_filter
Vleak_0v85 vctrl_leak_0v85 0 0.85
Xleak_0v85 vdd 0 vctrl_leak_0v85 off off off off vlow_ac vmid_ac vhigh_ac loop_filter
Vleak_1v1 vctrl_leak_1v1 0 1.1
Xleak_1v1 vdd 0 vctrl_leak_1v1 off off off off vlow_ac vmid_ac vhigh_ac loop_filter

* Preset settling, each filter with its own bias cell
Xbias_0h vdd 0 vdd ibias_0h iref_0h vlow_0h vmid_0h vhigh_0h bias
Viref_0h iref_0h 0 0.7
Vibias_0h ibias_0h 0 0.7
Xfilter_0h vdd 0 vctrl_0h off off off preset vlow_0h vmid_0h vhigh_0h loop_filter
Xbias_1l vdd 0 vdd ibias_1l iref_1l vlow_1l vmid_1l vhigh_1l bias
Viref_1l iref_1l 0 0.7
Vibias_1l ibias_1l 0 0.7
Xfilter_1l vdd 0 vctrl_1l off preset off off vlow_1l vmid_1l vhigh_1l loop_filter
Xbias_0m vdd 0 vdd ibias_0m iref_0m vlow_0m vmid_0m vhigh_0m bias
Viref_0m iref_0m 0 0.7
Vibias_0m ibias_0m 0 0.7
Xfilter_0m vdd 0 vctrl_0m off off preset off vlow_0m vmid_0m vhigh_0m loop_filter
Xbias_1m vdd 0 vdd ibias_1m iref_1m vlow_1m vmid_1m vhigh_1m bias
Viref_1m iref_1m 0 0.7
Vibias_1m ibias_1m 0 0.7
Xfilter_1m vdd 0 vctrl_1m off off preset off vlow_1m vmid_1m vhigh_1m loop_filter

* Charge injection of the mid preset and the boost gate on release
Vmid_pulse mid_pulse_source 0 pwl(0 0 50n 0 50.1n {vdd} 650n {vdd} 650.1n 0)
Rmid_pulse mid_pulse_source mid_pulse 1k
Vboost_pulse boost_pulse_source 0 pwl(0 0 50n 0 50.1n {vdd} 950n {vdd} 950.1n 0)
Rboost_pulse boost_pulse_source boost_pulse 1k
Xbias_inject vdd 0 vdd ibias_inject iref_inject vlow_inject vmid_inject vhigh_inject bias
Viref_inject iref_inject 0 0.7
Vibias_inject ibias_inject 0 0.7
Xfilter_inject vdd 0 vctrl_inject boost_pulse off mid_pulse off vlow_inject vmid_inject vhigh_inject loop_filter

.ic v(vctrl_0h)=0 v(xfilter_0h.plate)=0 v(vctrl_0m)=0 v(xfilter_0m.plate)=0
.ic v(vctrl_1l)={vdd} v(xfilter_1l.plate)={vdd} v(vctrl_1m)={vdd} v(xfilter_1m.plate)={vdd}
.ic v(vctrl_inject)=0.85 v(xfilter_inject.plate)=0.85

.control
set num_threads=1

* Extract R1, C1 and C2 from the admittance at 1 MHz and 100 MHz
* Fit at 1 MHz, not lower, because the off gates and Rset shunt vctrl by up to 100 nS at 125 C
echo "loop_filter: impedance from vctrl at 0.6, 0.85 and 1.1 V"
ac dec 1 1meg 100meg
let omega = 2*pi*real(frequency)
let top = length(omega) - 1
let admittance = 1/v(vctrl_0v6)
let c2 = imag(admittance[top])/omega[top]
let branch = 1/(admittance[0] - j(omega[0]*c2))
let r_0v6 = real(branch)
let c1_0v6 = -1/(omega[0]*imag(branch))
let c2_0v6 = c2
let admittance = 1/v(vctrl_boost_0v6)
let c2 = imag(admittance[top])/omega[top]
let branch = 1/(admittance[0] - j(omega[0]*c2))
let r_boost_0v6 = real(branch)
let c1_boost_0v6 = -1/(omega[0]*imag(branch))
let c2_boost_0v6 = c2
let admittance = 1/v(vctrl_0v85)
let c2 = imag(admittance[top])/omega[top]
let branch = 1/(admittance[0] - j(omega[0]*c2))
let r_0v85 = real(branch)
let c1_0v85 = -1/(omega[0]*imag(branch))
let c2_0v85 = c2
let admittance = 1/v(vctrl_boost_0v85)
let c2 = imag(admittance[top])/omega[top]
let branch = 1/(admittance[0] - j(omega[0]*c2))
let r_boost_0v85 = real(branch)
let c1_boost_0v85 = -1/(omega[0]*imag(branch))
let c2_boost_0v85 = c2
let admittance = 1/v(vctrl_1v1)
let c2 = imag(admittance[top])/omega[top]
let branch = 1/(admittance[0] - j(omega[0]*c2))
let r_1v1 = real(branch)
let c1_1v1 = -1/(omega[0]*imag(branch))
let c2_1v1 = c2
let admittance = 1/v(vctrl_boost_1v1)
let c2 = imag(admittance[top])/omega[top]
let branch = 1/(admittance[0] - j(omega[0]*c2))
let r_boost_1v1 = real(branch)
let c1_boost_1v1 = -1/(omega[0]*imag(branch))
let c2_boost_1v1 = c2
let r1_0v6_ohm = r_0v6
let r1b_0v6_ohm = 1/(1/r_boost_0v6 - 1/r_0v6)
let r1_0v85_ohm = r_0v85
let r1b_0v85_ohm = 1/(1/r_boost_0v85 - 1/r_0v85)
let r1_1v1_ohm = r_1v1
let r1b_1v1_ohm = 1/(1/r_boost_1v1 - 1/r_1v1)
let c1_pf = c1_0v85*1e12
let c2_pf = c2_0v85*1e12
let r1_ohm = r_0v85
let zero_mhz = 1/(2*pi*r_0v85*c1_0v85)*1e-6
let pole_mhz = (c1_0v85 + c2_0v85)/(2*pi*r_0v85*c1_0v85*c2_0v85)*1e-6
let zero_boost_mhz = 1/(2*pi*r_boost_0v85*c1_boost_0v85)*1e-6
let pole_boost_mhz = (c1_boost_0v85 + c2_boost_0v85)/(2*pi*r_boost_0v85*c1_boost_0v85*c2_boost_0v85)*1e-6
let r1b_ohm = r1b_0v85_ohm
let r1b_spread_pct = 100*(max(max(r1b_0v6_ohm, r1b_0v85_ohm), r1b_1v1_ohm) - min(min(r1b_0v6_ohm, r1b_0v85_ohm), r1b_1v1_ohm))/r1b_0v85_ohm
print r1_ohm c1_pf c2_pf zero_mhz pole_mhz zero_boost_mhz pole_boost_mhz
print r1_0v6_ohm r1_1v1_ohm r1b_0v6_ohm r1b_0v85_ohm r1b_1v1_ohm r1b_ohm r1b_spread_pct

* Settle the presets with the bias taps
echo "loop_filter: preset settling from 0 V and from vdd"
tran 0.5n 1.3u uic
let final = length(time) - 1
let target_0h = v(vhigh_0h)[final]
let target_1l = v(vlow_1l)[final]
let target_0m = v(vmid_0m)[final]
let target_1m = v(vmid_1m)[final]
let error_0h = max(abs(v(vctrl_0h) - target_0h), abs(v(xfilter_0h.plate) - target_0h))
let error_1l = max(abs(v(vctrl_1l) - target_1l), abs(v(xfilter_1l.plate) - target_1l))
let error_0m = max(abs(v(vctrl_0m) - target_0m), abs(v(xfilter_0m.plate) - target_0m))
let error_1m = max(abs(v(vctrl_1m) - target_1m), abs(v(xfilter_1m.plate) - target_1m))
meas tran done_0h when error_0h=5m cross=last
meas tran done_1l when error_1l=5m cross=last
meas tran done_0m when error_0m=5m cross=last
meas tran done_1m when error_1m=5m cross=last
let settle_high_from_0_ns = (done_0h - 100n)*1e9
let settle_low_from_vdd_ns = (done_1l - 100n)*1e9
let settle_mid_from_0_ns = (done_0m - 100n)*1e9
let settle_mid_from_vdd_ns = (done_1m - 100n)*1e9
let settle_ns = max(max(settle_high_from_0_ns, settle_low_from_vdd_ns), max(settle_mid_from_0_ns, settle_mid_from_vdd_ns))
let residual_mv = max(max(error_0h[final], error_1l[final]), max(error_0m[final], error_1m[final]))*1e3
print settle_high_from_0_ns settle_low_from_vdd_ns settle_mid_from_0_ns settle_mid_from_vdd_ns settle_ns residual_mv

* Step of vctrl when the mid preset and then the boost gate open
meas tran held avg v(vctrl_inject) from=600n to=640n
meas tran after_preset avg v(vctrl_inject) from=900n to=940n
meas tran after_boost avg v(vctrl_inject) from=1200n to=1250n
let preset_release_mv = (after_preset - held)*1e3
let boost_release_mv = (after_boost - after_preset)*1e3
print preset_release_mv boost_release_mv

* Hold vctrl with every gate off at 125 C
echo "loop_filter: leakage at 125 C with every gate off"
option temp = 125
op
let leakage_0v6_na = -i(vleak_0v6)*1e9
let leakage_0v85_na = -i(vleak_0v85)*1e9
let leakage_1v1_na = -i(vleak_1v1)*1e9
let leakage_na = max(max(abs(leakage_0v6_na), abs(leakage_0v85_na)), abs(leakage_1v1_na))
print leakage_0v6_na leakage_0v85_na leakage_1v1_na leakage_na
.endc
.end

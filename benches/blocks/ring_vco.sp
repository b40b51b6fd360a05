ring_vco frequency and power at one band and control voltage
.include ../../build/header/tt.spice
.include ../../build/xschem/ring_vco.spice

* operating point
.param band2=1 band1=0 band0=0
.param vctrl=0.85
.param vbit='vdd'

* supplies
vsupply vdd 0 'vdd'
vlogic logic 0 'vdd'
vss vss 0 0

* bias cell stand-in, 20 uA at 27 C rising as 1/mobility
bibias vdd ibias i='20u*((temper+273.15)/300.15)**1.5'

* control voltage through a source resistance and the filter's C2
vcontrol control_source 0 'vctrl'
rcontrol control_source vctrl 1k
ccontrol vctrl 0 1.52p

* band code and enable with real edges
vband2 band2_source 0 'band2*vbit'
vband1 band1_source 0 'band1*vbit'
vband0 band0_source 0 'band0*vbit'
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
venable enable_source 0 pwl(0 0 1n 0 1.1n 'vdd')
renable enable_source enable 1k

* device under test
xvco vdd vss vctrl ibias band2 band1 band0 enable out ring_vco

* clock buffer input and wire estimate
xload_p load out logic logic sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_n load out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwire out 0 5f

.options method=trap
.control
set num_threads=1

* measure six periods after the start
* ring_supply, the V-to-I stack and the output's coupling node settle within about
* 60 ns of enable at ss, so the count starts there.
let settle = 60e-9
let t_end = settle + 40e-9
tran 10p $&t_end 0 10p
let vhalf = 0.5 * v(vdd)[0]
let t_stop = 0
meas tran t_stop when v(out)=vhalf rise=8 td=$&settle

* rerun slow rings longer with a coarser step
* A miss of the first t_stop is expected for slow rings, so the sweep script only
* checks the measures after the marker line. Vectors of the first run are not seen
* in the second run's plot, so vhalf and settle are set again.
if t_stop = 0
  let t_end = 300e-9
  tran 20p $&t_end 0 20p
  let vhalf = 0.5 * v(vdd)[0]
  let settle = 150e-9
  meas tran t_stop when v(out)=vhalf rise=8 td=$&settle
end
echo final measures
meas tran t_start when v(out)=vhalf rise=2 td=$&settle
meas tran t_fall when v(out)=vhalf fall=1 td=t_start
meas tran supply_avg avg i(vsupply) from=t_start to=t_stop
meas tran out_high max v(out) from=t_start to=t_stop
meas tran out_low min v(out) from=t_start to=t_stop
meas tran ring_supply_avg avg v(xvco.ring_supply) from=t_start to=t_stop

* report
let period = (t_stop - t_start) / 6
let freq_mhz = 1e-6 / period
let power_mw = -1e3 * supply_avg * v(vdd)[0]
let duty_pct = 100 * (t_fall - t_start) / period
let swing_pct = 100 * (out_high - out_low) / v(vdd)[0]
print freq_mhz power_mw duty_pct swing_pct ring_supply_avg
.endc
.end

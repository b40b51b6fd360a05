PFD phase offset into the charge pump's switches

* Pump cell, the detector's real load
.include ../build/xschem/charge_pump.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
Vpfd vdd 0 {vdd}
Vdrive drive 0 {vdd}

* Aligned ref and fb, 50 MHz with 100 ps edges
Vref ref_source 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Vfb fb_source 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)

* Kit buffers as drivers, the same cell on both inputs
Xref_driver ref_source 0 0 drive drive ref sky130_fd_sc_hd__buf_2
Xfb_driver fb_source 0 0 drive drive fb sky130_fd_sc_hd__buf_2

* Hold released through a pull-down
Rhold hold 0 1k

Xpfd vdd 0 ref fb hold up upb dn dnb late pfd

* Pump at trim 16, out held in the middle of the vctrl window
Iref vdd iref 10u
Xpump vdd 0 iref up upb dn dnb trim4 trim3 trim2 trim1 trim0 boost enable pump_out charge_pump
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vboost boost 0 0
Venable enable 0 {vdd}
Vout pump_out 0 0.85

* Switch wires
Cup up 0 3f
Cupb upb 0 3f
Cdn dn 0 3f
Cdnb dnb 0 3f
Clate late 0 5f

.options method=trap
.control
set num_threads=1
tran 5p 125n 0 10p
echo "running the width measures"
let vhalf = v(vdd)[0] / 2

* Preset every width, a failed measure keeps its old value
let sum = 0
let cycle = 2
while cycle < 6
  let edge = 4e-9 + cycle * 20e-9
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran up_rise when v(up)=$&vhalf rise=1 td=$&edge
  meas tran up_fall when v(up)=$&vhalf fall=1 td=$&edge
  meas tran dn_rise when v(dn)=$&vhalf rise=1 td=$&edge
  meas tran dn_fall when v(dn)=$&vhalf fall=1 td=$&edge
  if up_rise < 0 or up_fall < 0 or dn_rise < 0 or dn_fall < 0
    echo "error: no pulse pair in cycle $&cycle"
    quit 1
  end
  let sum = sum + (up_fall - up_rise) - (dn_fall - dn_rise)
  let cycle = cycle + 1
end

* Report the magnitude of the mean difference
let spe_ps = abs(sum / 4) * 1e12
echo "spe_ps = $&spe_ps"
.endc
.end

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference input buffer} -200 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -280 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 280 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -180 0 0 0 {name=p3 lab=ref_in}
C {devices/opin.sym} 1160 -135 0 0 {name=p4 lab=ref_pfd}
C {devices/opin.sym} 1160 135 0 0 {name=p5 lab=ref_clk}
N -200 -280 1040 -280 {lab=vdd}
N -200 280 1040 280 {lab=vss}
T {Schmitt trigger} -100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -180 0 0 {name=Mschmitt_p_outer L=0.15 W=6.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {2x the nmos to balance the thresholds} 45 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=Mschmitt_p_inner L=0.15 W=6.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {same as the outer pmos} 45 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=Mschmitt_n_inner L=0.15 W=3.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {drives both branch inverters} 45 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 180 0 0 {name=Mschmitt_n_outer L=0.15 W=3.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {same as the inner nmos} 45 165 0 0 0.2 0.2 {}
N 20 -280 20 -210 {lab=vdd}
N 20 -150 20 -90 {lab=schmitt_p_mid}
N 20 -30 20 30 {lab=schmitt}
N 20 90 20 150 {lab=schmitt_n_mid}
N 20 210 20 280 {lab=vss}
N -180 0 -100 0 {lab=ref_in}
N -100 -180 -100 180 {lab=ref_in}
N -100 -180 -20 -180 {lab=ref_in}
N -100 -60 -20 -60 {lab=ref_in}
N -100 60 -20 60 {lab=ref_in}
N -100 180 -20 180 {lab=ref_in}
T {Hysteresis feedback} 280 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -75 0 0 {name=Mschmitt_p_feedback L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {ratio to the stack sets the falling threshold} 405 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 540 75 0 0 {name=Mschmitt_n_feedback L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {ratio to the stack sets the rising threshold} 585 60 0 0 0.2 0.2 {}
N 20 -130 380 -130 {lab=schmitt_p_mid}
N 380 -130 380 -105 {lab=schmitt_p_mid}
N 380 -45 380 -25 {lab=vss}
C {devices/lab_pin.sym} 380 -25 0 1 {name=l1 lab=vss}
N 20 130 560 130 {lab=schmitt_n_mid}
N 560 130 560 105 {lab=schmitt_n_mid}
N 560 45 560 25 {lab=vdd}
C {devices/lab_pin.sym} 560 25 0 1 {name=l2 lab=vdd}
N 20 0 940 0 {lab=schmitt}
N 340 -75 340 0 {lab=schmitt}
N 420 0 420 75 {lab=schmitt}
N 420 75 520 75 {lab=schmitt}
T {pfd_branch} 1120 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -190 0 0 {name=Mpfd_branch_p L=0.15 W=3.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {2x the nmos for equal edges} 1065 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 -80 0 0 {name=Mpfd_branch_n L=0.15 W=1.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {drives the detector input and wire} 1065 -95 0 0 0.2 0.2 {}
N 1040 -280 1040 -220 {lab=vdd}
N 1040 -160 1040 -110 {lab=ref_pfd}
N 1040 -135 1160 -135 {lab=ref_pfd}
N 1040 -50 1040 -30 {lab=vss}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l3 lab=vss}
T {clock_branch} 1120 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 80 0 0 {name=Mclock_branch_p L=0.15 W=2.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {2x the nmos for equal edges} 1065 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 190 0 0 {name=Mclock_branch_n L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {drives a clock buffer and 20 fF} 1065 175 0 0 0.2 0.2 {}
N 1040 30 1040 50 {lab=vdd}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l4 lab=vdd}
N 1040 110 1040 160 {lab=ref_clk}
N 1040 135 1160 135 {lab=ref_clk}
N 1040 220 1040 280 {lab=vss}
N 940 -190 940 190 {lab=schmitt}
N 940 -190 1000 -190 {lab=schmitt}
N 940 -80 1000 -80 {lab=schmitt}
N 940 80 1000 80 {lab=schmitt}
N 940 190 1000 190 {lab=schmitt}
T {Wire estimates} 550 165 0 0 0.3 0.3 {}
C {devices/capa.sym} 820 60 0 0 {name=Cwire_schmitt value=2f}
T {wire estimate, trigger output to both branches, about 20 um} 550 200 0 0 0.2 0.2 {}
N 820 0 820 30 {lab=schmitt}
N 820 90 820 280 {lab=vss}

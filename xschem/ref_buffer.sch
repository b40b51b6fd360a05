v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference input buffer} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=ref_in}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=ref_pfd}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=ref_clk}
T {Schmitt trigger} -20 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=Mschmitt_p_outer L=0.15 W=6.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sel=true lab=schmitt_p_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sel=true lab=ref_in}
T {2x the nmos to balance the thresholds} 45 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 110 0 0 {name=Mschmitt_p_inner L=0.15 W=6.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 80 0 0 {name=l4 sel=true lab=schmitt_p_mid}
C {devices/lab_pin.sym} 20 140 0 0 {name=l5 sel=true lab=schmitt}
C {devices/lab_pin.sym} -20 110 0 0 {name=l6 sel=true lab=ref_in}
T {same as the outer pmos} 45 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 220 0 0 {name=Mschmitt_n_inner L=0.15 W=3.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 sel=true lab=schmitt}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 sel=true lab=schmitt_n_mid}
C {devices/lab_pin.sym} -20 220 0 0 {name=l9 sel=true lab=ref_in}
T {drives both branch inverters} 45 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 330 0 0 {name=Mschmitt_n_outer L=0.15 W=3.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 0 {name=l10 sel=true lab=schmitt_n_mid}
C {devices/lab_pin.sym} 20 360 0 0 {name=l11 sel=true lab=vss}
C {devices/lab_pin.sym} -20 330 0 0 {name=l12 sel=true lab=ref_in}
T {same as the inner nmos} 45 315 0 0 0.2 0.2 {}
T {Hysteresis feedback} 400 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 420 0 0 0 {name=Mschmitt_p_feedback L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l13 sel=true lab=schmitt_p_mid}
C {devices/lab_pin.sym} 440 30 0 0 {name=l14 sel=true lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l15 sel=true lab=schmitt}
T {ratio to the stack sets the falling threshold} 465 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 420 220 0 0 {name=Mschmitt_n_feedback L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l16 sel=true lab=vdd}
C {devices/lab_pin.sym} 440 250 0 0 {name=l17 sel=true lab=schmitt_n_mid}
C {devices/lab_pin.sym} 400 220 0 0 {name=l18 sel=true lab=schmitt}
T {ratio to the stack sets the rising threshold} 465 205 0 0 0.2 0.2 {}
T {pfd_branch} 820 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 840 0 0 0 {name=Mpfd_branch_p L=0.15 W=3.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l19 sel=true lab=vdd}
C {devices/lab_pin.sym} 860 30 0 0 {name=l20 sel=true lab=ref_pfd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l21 sel=true lab=schmitt}
T {2x the nmos for equal edges} 885 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 840 110 0 0 {name=Mpfd_branch_n L=0.15 W=1.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 80 0 0 {name=l22 sel=true lab=ref_pfd}
C {devices/lab_pin.sym} 860 140 0 0 {name=l23 sel=true lab=vss}
C {devices/lab_pin.sym} 820 110 0 0 {name=l24 sel=true lab=schmitt}
T {drives the detector input and wire} 885 95 0 0 0.2 0.2 {}
T {clock_branch} 1240 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 0 0 0 {name=Mclock_branch_p L=0.15 W=2.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l25 sel=true lab=vdd}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l26 sel=true lab=ref_clk}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l27 sel=true lab=schmitt}
T {2x the nmos for equal edges} 1305 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 110 0 0 {name=Mclock_branch_n L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l28 sel=true lab=ref_clk}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l29 sel=true lab=vss}
C {devices/lab_pin.sym} 1240 110 0 0 {name=l30 sel=true lab=schmitt}
T {drives a clock buffer and 20 fF} 1305 95 0 0 0.2 0.2 {}
T {Wire estimates} 1580 -280 0 0 0.3 0.3 {}
C {devices/capa.sym} 1580 -200 0 0 {name=Cwire_schmitt value=2f}
C {devices/lab_pin.sym} 1580 -230 0 0 {name=lwire_schmitt_a lab=schmitt}
C {devices/lab_pin.sym} 1580 -170 0 0 {name=lwire_schmitt_b lab=vss}
T {wire estimate, trigger output to both branches, about 20 um} 1610 -210 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-fed three-stage ring with band banks} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=band0}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=enable}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=enable_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=enable}
T {minimum, drives static gates} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=enable_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=enable}
T {minimum, drives static gates} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l8 lab=band0_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=band0}
T {minimum, drives static switch gates} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l10 lab=band0_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=band0}
T {minimum, drives static switch gates} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=band1_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=band1}
T {minimum, drives static switch gates} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l16 lab=band1_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=band1}
T {minimum, drives static switch gates} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l20 lab=band2_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l21 lab=band2}
T {minimum, drives static switch gates} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 0 0 0 {name=M8 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l22 lab=band2_n}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l24 lab=band2}
T {minimum, drives static switch gates} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 200 0 0 {name=M9 L=0.5 W=8 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l26 lab=stack_mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=ibias}
T {about one lvt Vgs at 20 uA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 200 0 0 {name=M10 L=0.5 W=8 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l28 lab=stack_mid}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=stack_mid}
T {about one lvt Vgs at 20 uA} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 200 0 0 {name=M11 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 620 230 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l33 lab=enable_n}
T {minimum, sinks ibias while off} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 200 0 0 {name=M12 L=0.5 W=8 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l34 lab=vi_drain}
C {devices/lab_pin.sym} 920 230 0 0 {name=l35 lab=fixed_source}
C {devices/lab_pin.sym} 880 200 0 0 {name=l36 lab=ibias}
T {same size as M13 so its Vgs drift offsets M13's} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l37 lab=fixed_source}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=vss}
T {48 kohm, one Vgs gives the fixed 9 uA and sets the drift balance} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1500 200 0 0 {name=M13 L=0.5 W=8 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l40 lab=vi_drain}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l41 lab=vi_source}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l42 lab=vctrl}
T {lvt so it conducts at 0.6 V} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 200 0 0 {name=R2 W=0.69 L=6.6 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l43 lab=vi_source}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l45 lab=vss}
T {21 kohm, sets the ring gain, xhigh_po has a flat tempco} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 200 0 0 {name=M14 L=0.15 W=8 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l47 lab=vi_drain}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l48 lab=enable}
T {wide so M13 stays saturated} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 400 0 0 {name=M15 L=1 W=16 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l50 lab=pbias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=pbias}
T {diode, 18 to 35 uA, L 1 for flicker} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 400 0 0 {name=M16 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 320 430 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 280 400 0 0 {name=l54 lab=enable}
T {minimum, static pull-up} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 400 0 0 {name=M17 L=1 W=160 body=vdd nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 0 {name=l56 lab=ring_supply}
C {devices/lab_pin.sym} 580 400 0 0 {name=l57 lab=pbias}
T {10 diode copies, saturated up to 1.4 V} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l58 lab=ring_supply}
C {devices/lab_pin.sym} 900 430 0 0 {name=l59 lab=vss}
T {0.81 pF, holds ring_supply between edges} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l60 lab=ring_supply}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l61 lab=vss}
T {0.81 pF, holds ring_supply between edges} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 400 0 0 {name=M18 L=0.35 W=6 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l62 lab=ring_supply}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l63 lab=ring1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l64 lab=ring3}
T {lvt minimum length, runs from ring_supply} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 400 0 0 {name=M19 L=0.3 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l65 lab=ring1}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l67 lab=ring3}
T {twice Lmin for flicker, wider than the pmos for the tempco} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 400 0 0 {name=M20 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l68 lab=ring1}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l70 lab=enable_n}
T {minimum, holds the rest level} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 600 0 0 {name=M21 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l71 lab=switch1_0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l73 lab=band0_n}
T {2 um per unit capacitor, low series R} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C3 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l74 lab=ring1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l75 lab=switch1_0}
T {12.5 fF unit, sets the band step} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 600 0 0 {name=M22 L=0.15 W=4 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l76 lab=switch1_1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l78 lab=band1_n}
T {2 um per unit capacitor, low series R} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C4 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l79 lab=ring1}
C {devices/lab_pin.sym} 900 630 0 0 {name=l80 lab=switch1_1}
T {12.5 fF unit, sets the band step} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C5 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l81 lab=ring1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l82 lab=switch1_1}
T {12.5 fF unit, sets the band step} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 600 0 0 {name=M23 L=0.15 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l83 lab=switch1_2}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l85 lab=band2_n}
T {2 um per unit capacitor, low series R} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C6 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l86 lab=ring1}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l87 lab=switch1_2}
T {12.5 fF unit, sets the band step} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=C7 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l88 lab=ring1}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l89 lab=switch1_2}
T {12.5 fF unit, sets the band step} 2140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C8 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l90 lab=ring1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l91 lab=switch1_2}
T {12.5 fF unit, sets the band step} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C9 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l92 lab=ring1}
C {devices/lab_pin.sym} 300 830 0 0 {name=l93 lab=switch1_2}
T {12.5 fF unit, sets the band step} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 800 0 0 {name=M24 L=0.35 W=6 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l94 lab=ring_supply}
C {devices/lab_pin.sym} 620 830 0 0 {name=l95 lab=ring2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l96 lab=ring1}
T {lvt minimum length, runs from ring_supply} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 800 0 0 {name=M25 L=0.3 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l97 lab=ring2}
C {devices/lab_pin.sym} 920 830 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l99 lab=ring1}
T {twice Lmin for flicker, wider than the pmos for the tempco} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 800 0 0 {name=M26 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l100 lab=switch2_0}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l102 lab=band0_n}
T {2 um per unit capacitor, low series R} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=C10 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l103 lab=ring2}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l104 lab=switch2_0}
T {12.5 fF unit, sets the band step} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 800 0 0 {name=M27 L=0.15 W=4 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l105 lab=switch2_1}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l107 lab=band1_n}
T {2 um per unit capacitor, low series R} 1840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=C11 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l108 lab=ring2}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l109 lab=switch2_1}
T {12.5 fF unit, sets the band step} 2140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C12 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l110 lab=ring2}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l111 lab=switch2_1}
T {12.5 fF unit, sets the band step} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1000 0 0 {name=M28 L=0.15 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l112 lab=switch2_2}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l114 lab=band2_n}
T {2 um per unit capacitor, low series R} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C13 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l115 lab=ring2}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l116 lab=switch2_2}
T {12.5 fF unit, sets the band step} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=C14 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=l117 lab=ring2}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l118 lab=switch2_2}
T {12.5 fF unit, sets the band step} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C15 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l119 lab=ring2}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l120 lab=switch2_2}
T {12.5 fF unit, sets the band step} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C16 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l121 lab=ring2}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l122 lab=switch2_2}
T {12.5 fF unit, sets the band step} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 1000 0 0 {name=M29 L=0.35 W=6 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l123 lab=ring_supply}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l124 lab=ring3}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l125 lab=ring2}
T {lvt minimum length, runs from ring_supply} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2100 1000 0 0 {name=M30 L=0.3 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l126 lab=ring3}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l128 lab=ring2}
T {twice Lmin for flicker, wider than the pmos for the tempco} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1200 0 0 {name=M31 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 lab=ring3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l131 lab=enable_n}
T {minimum, holds the rest level} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1200 0 0 {name=M32 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l132 lab=switch3_0}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l134 lab=band0_n}
T {2 um per unit capacitor, low series R} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C17 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l135 lab=ring3}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l136 lab=switch3_0}
T {12.5 fF unit, sets the band step} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1200 0 0 {name=M33 L=0.15 W=4 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l137 lab=switch3_1}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l139 lab=band1_n}
T {2 um per unit capacitor, low series R} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C18 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l140 lab=ring3}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l141 lab=switch3_1}
T {12.5 fF unit, sets the band step} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=C19 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l142 lab=ring3}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l143 lab=switch3_1}
T {12.5 fF unit, sets the band step} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1200 0 0 {name=M34 L=0.15 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l144 lab=switch3_2}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l146 lab=band2_n}
T {2 um per unit capacitor, low series R} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=C20 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l147 lab=ring3}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l148 lab=switch3_2}
T {12.5 fF unit, sets the band step} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C21 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l149 lab=ring3}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l150 lab=switch3_2}
T {12.5 fF unit, sets the band step} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=C22 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l151 lab=ring3}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l152 lab=switch3_2}
T {12.5 fF unit, sets the band step} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C23 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l153 lab=ring3}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l154 lab=switch3_2}
T {12.5 fF unit, sets the band step} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 1400 0 0 {name=M35 L=0.35 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l155 lab=ring_supply}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l156 lab=buffer}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l157 lab=ring3}
T {small, light load on ring3} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1200 1400 0 0 {name=M36 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l158 lab=buffer}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l160 lab=ring3}
T {small, light load on ring3} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=C24 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l161 lab=buffer}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l162 lab=coupled}
T {34 fF, passes the edges into the vdd domain} 1540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 1400 0 0 {name=M37 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l164 lab=restored}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l165 lab=coupled}
T {self-biased at its own threshold} 1840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1400 0 0 {name=M38 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l166 lab=restored}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l167 lab=sense_foot}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l168 lab=coupled}
T {self-biased at its own threshold} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1600 0 0 {name=M39 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l169 lab=sense_foot}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l171 lab=enable}
T {cuts the bias current while off} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1600 0 0 {name=M40 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l173 lab=restored}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l174 lab=enable}
T {minimum, holds restored high while off} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1600 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l175 lab=restored}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l176 lab=coupled}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l177 lab=vss}
T {100 kohm, 3 ns with the coupling capacitor} 640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 900 1600 0 0 {name=M41 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l179 lab=gated}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l180 lab=restored}
T {nand with enable} 940 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 1600 0 0 {name=M42 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l182 lab=gated}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l183 lab=enable}
T {nand with enable} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 1600 0 0 {name=M43 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l184 lab=gated}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l185 lab=nand_mid}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l186 lab=restored}
T {nand with enable} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1600 0 0 {name=M44 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l187 lab=nand_mid}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l189 lab=enable}
T {nand with enable} 1840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 1600 0 0 {name=M45 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l191 lab=out}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l192 lab=gated}
T {drives 3 um of gate and 5 fF} 2140 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1800 0 0 {name=M46 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l193 lab=out}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l195 lab=gated}
T {drives 3 um of gate and 5 fF} 40 1840 0 0 0.2 0.2 {}
T {Wire estimates} 2420 -380 0 0 0.3 0.3 {}
C {devices/capa.sym} 2420 -300 0 0 {name=Cwire_pbias value=5f}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=lwire_pbias_a lab=pbias}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=lwire_pbias_b lab=vss}
T {wire estimate, source bias to the ring supply source, about 50 um} 2450 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2420 -180 0 0 {name=Cwire_ring_supply value=5f}
C {devices/lab_pin.sym} 2420 -210 0 0 {name=lwire_ring_supply_a lab=ring_supply}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=lwire_ring_supply_b lab=vss}
T {wire estimate, ring supply to three stages, about 50 um} 2450 -190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2420 -60 0 0 {name=Cwire_ring1 value=3f}
C {devices/lab_pin.sym} 2420 -90 0 0 {name=lwire_ring1_a lab=ring1}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=lwire_ring1_b lab=vss}
T {wire estimate, stage wire, about 30 um} 2450 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 2420 60 0 0 {name=Cwire_ring2 value=3f}
C {devices/lab_pin.sym} 2420 30 0 0 {name=lwire_ring2_a lab=ring2}
C {devices/lab_pin.sym} 2420 90 0 0 {name=lwire_ring2_b lab=vss}
T {wire estimate, stage wire, about 30 um} 2450 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2420 180 0 0 {name=Cwire_ring3 value=3f}
C {devices/lab_pin.sym} 2420 150 0 0 {name=lwire_ring3_a lab=ring3}
C {devices/lab_pin.sym} 2420 210 0 0 {name=lwire_ring3_b lab=vss}
T {wire estimate, stage wire, about 30 um} 2450 170 0 0 0.2 0.2 {}

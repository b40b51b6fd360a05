v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-fed three-stage ring with band banks} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 0 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 560 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 2860 320 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} 1740 140 2 0 {name=p4 lab=ibias}
C {devices/ipin.sym} 1280 140 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} 880 140 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} 480 140 0 0 {name=p7 lab=band0}
C {devices/ipin.sym} 80 140 0 0 {name=p8 lab=enable}
C {devices/opin.sym} 7580 1140 0 0 {name=p9 lab=out}
T {Enable and band inverters} 80 -100 0 0 0.3 0.3 {}
T {Current bias and ring supply} 1740 -100 0 0 0.3 0.3 {}
T {Ring stages and band banks} 160 880 0 0 0.3 0.3 {}
T {Output buffer and enable gate} 5820 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 80 0 0 {name=M1 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, drives static gates} 230 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 200 0 0 {name=M2 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, drives static gates} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 80 0 0 {name=M3 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, drives static switch gates} 630 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 200 0 0 {name=M4 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, drives static switch gates} 630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 80 0 0 {name=M5 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, drives static switch gates} 1030 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 200 0 0 {name=M6 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, drives static switch gates} 1030 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 80 0 0 {name=M7 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, drives static switch gates} 1430 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 200 0 0 {name=M8 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, drives static switch gates} 1430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 140 2 0 {name=l1 lab=enable_n}
C {devices/lab_pin.sym} 700 140 2 0 {name=l2 lab=band0_n}
C {devices/lab_pin.sym} 1100 140 2 0 {name=l3 lab=band1_n}
C {devices/lab_pin.sym} 1500 140 2 0 {name=l4 lab=band2_n}
N 40 0 3580 0 {lab=vdd}
N 40 560 4280 560 {lab=vss}
N 220 50 220 0 {lab=vdd}
N 220 110 220 170 {lab=enable_n}
N 180 80 140 80 {lab=enable}
N 140 80 140 200 {lab=enable}
N 140 200 180 200 {lab=enable}
N 80 140 140 140 {lab=enable}
N 220 140 300 140 {lab=enable_n}
N 220 230 220 560 {lab=vss}
N 620 50 620 0 {lab=vdd}
N 620 110 620 170 {lab=band0_n}
N 580 80 540 80 {lab=band0}
N 540 80 540 200 {lab=band0}
N 540 200 580 200 {lab=band0}
N 480 140 540 140 {lab=band0}
N 620 140 700 140 {lab=band0_n}
N 620 230 620 560 {lab=vss}
N 1020 50 1020 0 {lab=vdd}
N 1020 110 1020 170 {lab=band1_n}
N 980 80 940 80 {lab=band1}
N 940 80 940 200 {lab=band1}
N 940 200 980 200 {lab=band1}
N 880 140 940 140 {lab=band1}
N 1020 140 1100 140 {lab=band1_n}
N 1020 230 1020 560 {lab=vss}
N 1420 50 1420 0 {lab=vdd}
N 1420 110 1420 170 {lab=band2_n}
N 1380 80 1340 80 {lab=band2}
N 1340 80 1340 200 {lab=band2}
N 1340 200 1380 200 {lab=band2}
N 1280 140 1340 140 {lab=band2}
N 1420 140 1500 140 {lab=band2_n}
N 1420 230 1420 560 {lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2000 200 0 0 {name=M9 L=0.5 W=8 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {about one lvt Vgs at 20 uA} 2030 236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2000 320 0 0 {name=M10 L=0.5 W=8 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {about one lvt Vgs at 20 uA} 2030 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 200 0 0 {name=M11 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, sinks ibias while off} 2290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2560 320 0 0 {name=M12 L=0.5 W=8 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same size as M13 so its Vgs drift offsets M13's} 2600 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2580 440 0 0 {name=R1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
T {48 kohm, one Vgs gives the fixed 9 uA and sets the drift balance} 2600 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2960 320 0 0 {name=M13 L=0.5 W=8 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt so it conducts at 0.6 V} 3000 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2980 440 0 0 {name=R2 W=0.69 L=6.6 model=res_xhigh_po spiceprefix=X mult=1}
T {21 kohm, sets the ring gain, xhigh_po has a flat tempco} 3000 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 200 0 0 {name=M14 L=0.15 W=8 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide so M13 stays saturated} 3000 236 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2960 80 0 0 {name=M15 L=1 W=16 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 18 to 35 uA, L 1 for flicker} 2990 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3260 80 0 0 {name=M16 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, static pull-up} 3290 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3560 80 0 0 {name=M17 L=1 W=160 body=vdd nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {10 diode copies, saturated up to 1.4 V} 3590 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.81 pF, holds ring_supply between edges} 3810 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.81 pF, holds ring_supply between edges} 4050 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l5 lab=enable_n}
C {devices/lab_pin.sym} 2940 200 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 3240 80 0 0 {name=l7 lab=enable}
N 1740 140 2020 140 {lab=ibias}
N 2020 140 2020 170 {lab=ibias}
N 1980 200 1960 200 {lab=ibias}
N 1960 200 1960 140 {lab=ibias}
N 2020 140 2280 140 {lab=ibias}
N 2280 140 2280 170 {lab=ibias}
N 2280 140 2500 140 {lab=ibias}
N 2500 140 2500 320 {lab=ibias}
N 2500 320 2540 320 {lab=ibias}
N 2020 230 2020 290 {lab=stack_mid}
N 1980 320 1960 320 {lab=stack_mid}
N 1960 320 1960 260 {lab=stack_mid}
N 1960 260 2020 260 {lab=stack_mid}
N 2020 350 2020 560 {lab=vss}
N 2280 230 2280 560 {lab=vss}
N 2580 290 2580 260 {lab=vi_drain}
N 2580 260 2980 260 {lab=vi_drain}
N 2980 230 2980 290 {lab=vi_drain}
N 2580 350 2580 410 {lab=fixed_source}
N 2580 470 2580 560 {lab=vss}
N 2560 440 2560 560 {lab=vss}
N 2860 320 2940 320 {lab=vctrl}
N 2980 350 2980 410 {lab=vi_source}
N 2980 470 2980 560 {lab=vss}
N 2960 440 2960 560 {lab=vss}
N 2980 110 2980 170 {lab=pbias}
N 2940 80 2920 80 {lab=pbias}
N 2920 80 2920 140 {lab=pbias}
N 2920 140 2980 140 {lab=pbias}
N 2980 140 3280 140 {lab=pbias}
N 3280 110 3280 140 {lab=pbias}
N 3280 140 3400 140 {lab=pbias}
N 3400 140 3500 140 {lab=pbias}
N 3500 140 3500 80 {lab=pbias}
N 3500 80 3540 80 {lab=pbias}
N 3400 140 3400 170 {lab=pbias}
N 3400 230 3400 560 {lab=vss}
N 2980 50 2980 0 {lab=vdd}
N 3280 50 3280 0 {lab=vdd}
N 3580 50 3580 0 {lab=vdd}
N 3580 110 3580 140 {lab=ring_supply}
N 3580 140 3800 140 {lab=ring_supply}
N 3800 140 3800 170 {lab=ring_supply}
N 3800 230 3800 560 {lab=vss}
N 3800 140 4040 140 {lab=ring_supply}
N 4040 140 4040 170 {lab=ring_supply}
N 4040 230 4040 560 {lab=vss}
N 4040 140 4280 140 {lab=ring_supply}
N 4280 140 4280 170 {lab=ring_supply}
N 4280 230 4280 560 {lab=vss}
N 4280 140 4640 140 {lab=ring_supply}
N 4640 140 4640 1000 {lab=ring_supply}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 1080 0 0 {name=M18 L=0.35 W=6 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt minimum length, runs from ring_supply} 330 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 1200 0 0 {name=M19 L=0.3 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twice Lmin for flicker, wider than the pmos for the tempco} 330 1262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 620 1200 0 0 {name=M20 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, holds the rest level} 650 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 1490 0 0 {name=M21 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 1750 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1430 0 0 {name=C3 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 940 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 1690 0 0 {name=M22 L=0.15 W=4 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 1750 1728 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1630 0 0 {name=C4 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 940 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 1630 0 0 {name=C5 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 1120 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 1890 0 0 {name=M23 L=0.15 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 1750 1928 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1830 0 0 {name=C6 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 940 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 1830 0 0 {name=C7 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 1120 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1830 0 0 {name=C8 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 1300 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1830 0 0 {name=C9 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 1480 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2040 1080 0 0 {name=M24 L=0.35 W=6 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt minimum length, runs from ring_supply} 2070 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2040 1200 0 0 {name=M25 L=0.3 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twice Lmin for flicker, wider than the pmos for the tempco} 2070 1262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3460 1490 0 0 {name=M26 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 3490 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 1430 0 0 {name=C10 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 2680 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3460 1690 0 0 {name=M27 L=0.15 W=4 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 3490 1728 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 1630 0 0 {name=C11 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 2680 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 1630 0 0 {name=C12 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 2860 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3460 1890 0 0 {name=M28 L=0.15 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 3490 1928 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 1830 0 0 {name=C13 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 2680 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 1830 0 0 {name=C14 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 2860 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 1830 0 0 {name=C15 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 3040 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 1830 0 0 {name=C16 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 3220 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3780 1080 0 0 {name=M29 L=0.35 W=6 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt minimum length, runs from ring_supply} 3810 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3780 1200 0 0 {name=M30 L=0.3 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twice Lmin for flicker, wider than the pmos for the tempco} 3810 1262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4100 1200 0 0 {name=M31 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, holds the rest level} 4130 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5200 1490 0 0 {name=M32 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 5230 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 1430 0 0 {name=C17 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 4420 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5200 1690 0 0 {name=M33 L=0.15 W=4 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 5230 1728 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 1630 0 0 {name=C18 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 4420 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4660 1630 0 0 {name=C19 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 4600 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5200 1890 0 0 {name=M34 L=0.15 W=8 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um per unit capacitor, low series R} 5230 1928 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 1830 0 0 {name=C20 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 4420 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4660 1830 0 0 {name=C21 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 4600 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4840 1830 0 0 {name=C22 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 4780 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5020 1830 0 0 {name=C23 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {12.5 fF unit, sets the band step} 4960 1870 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1200 1000 0 0 {name=l38 lab=ring_supply}
C {devices/lab_wire.sym} 1800 1140 0 0 {name=l39 lab=ring1}
C {devices/lab_wire.sym} 3540 1140 0 0 {name=l40 lab=ring2}
C {devices/lab_wire.sym} 2700 2200 0 0 {name=l41 lab=ring3}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l9 lab=enable_n}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l10 lab=band0_n}
C {devices/lab_pin.sym} 1740 1550 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1700 1690 0 0 {name=l12 lab=band1_n}
C {devices/lab_pin.sym} 1740 1750 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1700 1890 0 0 {name=l14 lab=band2_n}
C {devices/lab_pin.sym} 1740 1950 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 3440 1490 0 0 {name=l17 lab=band0_n}
C {devices/lab_pin.sym} 3480 1550 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 3440 1690 0 0 {name=l19 lab=band1_n}
C {devices/lab_pin.sym} 3480 1750 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 3440 1890 0 0 {name=l21 lab=band2_n}
C {devices/lab_pin.sym} 3480 1950 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 3720 1300 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 4080 1200 0 0 {name=l24 lab=enable_n}
C {devices/lab_pin.sym} 5180 1490 0 0 {name=l25 lab=band0_n}
C {devices/lab_pin.sym} 5220 1550 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 5180 1690 0 0 {name=l27 lab=band1_n}
C {devices/lab_pin.sym} 5220 1750 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 5180 1890 0 0 {name=l29 lab=band2_n}
C {devices/lab_pin.sym} 5220 1950 0 0 {name=l30 lab=vss}
N 320 1000 1200 1000 {lab=ring_supply}
N 1200 1000 5900 1000 {lab=ring_supply}
N 320 1050 320 1000 {lab=ring_supply}
N 320 1110 320 1170 {lab=ring1}
N 280 1080 240 1080 {lab=ring3}
N 240 1080 240 1200 {lab=ring3}
N 240 1200 280 1200 {lab=ring3}
N 320 1230 320 1300 {lab=vss}
N 240 1300 800 1300 {lab=vss}
N 320 1140 640 1140 {lab=ring1}
N 640 1140 640 1170 {lab=ring1}
N 640 1230 640 1300 {lab=vss}
N 640 1140 800 1140 {lab=ring1}
N 800 1140 800 1170 {lab=ring1}
N 800 1230 800 1300 {lab=vss}
N 800 1140 900 1140 {lab=ring1}
N 900 1140 1800 1140 {lab=ring1}
N 1800 1140 1980 1140 {lab=ring1}
N 900 1140 900 1400 {lab=ring1}
N 900 1400 900 1600 {lab=ring1}
N 900 1600 900 1800 {lab=ring1}
N 900 1400 1000 1400 {lab=ring1}
N 1000 1460 1740 1460 {lab=switch1_0}
N 1740 1520 1740 1550 {lab=vss}
N 900 1600 1000 1600 {lab=ring1}
N 1000 1600 1180 1600 {lab=ring1}
N 1000 1660 1180 1660 {lab=switch1_1}
N 1180 1660 1740 1660 {lab=switch1_1}
N 1740 1720 1740 1750 {lab=vss}
N 900 1800 1000 1800 {lab=ring1}
N 1000 1800 1180 1800 {lab=ring1}
N 1180 1800 1360 1800 {lab=ring1}
N 1360 1800 1540 1800 {lab=ring1}
N 1000 1860 1180 1860 {lab=switch1_2}
N 1180 1860 1360 1860 {lab=switch1_2}
N 1360 1860 1540 1860 {lab=switch1_2}
N 1540 1860 1740 1860 {lab=switch1_2}
N 1740 1920 1740 1950 {lab=vss}
N 2060 1050 2060 1000 {lab=ring_supply}
N 2060 1110 2060 1170 {lab=ring2}
N 2020 1080 1980 1080 {lab=ring1}
N 1980 1080 1980 1200 {lab=ring1}
N 1980 1200 2020 1200 {lab=ring1}
N 2060 1230 2060 1300 {lab=vss}
N 1980 1300 2540 1300 {lab=vss}
N 2060 1140 2540 1140 {lab=ring2}
N 2540 1140 2540 1170 {lab=ring2}
N 2540 1230 2540 1300 {lab=vss}
N 2540 1140 2640 1140 {lab=ring2}
N 2640 1140 3540 1140 {lab=ring2}
N 3540 1140 3720 1140 {lab=ring2}
N 2640 1140 2640 1400 {lab=ring2}
N 2640 1400 2640 1600 {lab=ring2}
N 2640 1600 2640 1800 {lab=ring2}
N 2640 1400 2740 1400 {lab=ring2}
N 2740 1460 3480 1460 {lab=switch2_0}
N 3480 1520 3480 1550 {lab=vss}
N 2640 1600 2740 1600 {lab=ring2}
N 2740 1600 2920 1600 {lab=ring2}
N 2740 1660 2920 1660 {lab=switch2_1}
N 2920 1660 3480 1660 {lab=switch2_1}
N 3480 1720 3480 1750 {lab=vss}
N 2640 1800 2740 1800 {lab=ring2}
N 2740 1800 2920 1800 {lab=ring2}
N 2920 1800 3100 1800 {lab=ring2}
N 3100 1800 3280 1800 {lab=ring2}
N 2740 1860 2920 1860 {lab=switch2_2}
N 2920 1860 3100 1860 {lab=switch2_2}
N 3100 1860 3280 1860 {lab=switch2_2}
N 3280 1860 3480 1860 {lab=switch2_2}
N 3480 1920 3480 1950 {lab=vss}
N 3800 1050 3800 1000 {lab=ring_supply}
N 3800 1110 3800 1170 {lab=ring3}
N 3760 1080 3720 1080 {lab=ring2}
N 3720 1080 3720 1200 {lab=ring2}
N 3720 1200 3760 1200 {lab=ring2}
N 3800 1230 3800 1300 {lab=vss}
N 3720 1300 4280 1300 {lab=vss}
N 3800 1140 4120 1140 {lab=ring3}
N 4120 1140 4120 1170 {lab=ring3}
N 4120 1230 4120 1300 {lab=vss}
N 4120 1140 4280 1140 {lab=ring3}
N 4280 1140 4280 1170 {lab=ring3}
N 4280 1230 4280 1300 {lab=vss}
N 4280 1140 4380 1140 {lab=ring3}
N 4380 1140 5440 1140 {lab=ring3}
N 4380 1140 4380 1400 {lab=ring3}
N 4380 1400 4380 1600 {lab=ring3}
N 4380 1600 4380 1800 {lab=ring3}
N 4380 1400 4480 1400 {lab=ring3}
N 4480 1460 5220 1460 {lab=switch3_0}
N 5220 1520 5220 1550 {lab=vss}
N 4380 1600 4480 1600 {lab=ring3}
N 4480 1600 4660 1600 {lab=ring3}
N 4480 1660 4660 1660 {lab=switch3_1}
N 4660 1660 5220 1660 {lab=switch3_1}
N 5220 1720 5220 1750 {lab=vss}
N 4380 1800 4480 1800 {lab=ring3}
N 4480 1800 4660 1800 {lab=ring3}
N 4660 1800 4840 1800 {lab=ring3}
N 4840 1800 5020 1800 {lab=ring3}
N 4480 1860 4660 1860 {lab=switch3_2}
N 4660 1860 4840 1860 {lab=switch3_2}
N 4840 1860 5020 1860 {lab=switch3_2}
N 5020 1860 5220 1860 {lab=switch3_2}
N 5220 1920 5220 1950 {lab=vss}
N 5440 1140 5820 1140 {lab=ring3}
N 5820 1200 5820 2200 {lab=ring3}
N 5820 2200 2700 2200 {lab=ring3}
N 2700 2200 160 2200 {lab=ring3}
N 160 2200 160 1140 {lab=ring3}
N 160 1140 240 1140 {lab=ring3}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5880 1080 0 0 {name=M35 L=0.35 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {small, light load on ring3} 5910 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 5880 1200 0 0 {name=M36 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small, light load on ring3} 5910 1262 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6080 1140 3 0 {name=C24 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {34 fF, passes the edges into the vdd domain} 6030 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 6420 1080 0 0 {name=M37 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {self-biased at its own threshold} 6450 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6420 1200 0 0 {name=M38 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {self-biased at its own threshold} 6450 1242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6420 1320 0 0 {name=M39 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cuts the bias current while off} 6450 1362 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 6700 1080 0 0 {name=M40 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, holds restored high while off} 6730 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6480 1540 1 1 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {100 kohm, 3 ns with the coupling capacitor} 6495 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 6940 1080 0 0 {name=M41 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand with enable} 6970 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 7180 1080 0 0 {name=M42 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand with enable} 7210 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6940 1200 0 0 {name=M43 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nand with enable} 6970 1242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6940 1320 0 0 {name=M44 L=0.15 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nand with enable} 6970 1362 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 7440 1080 0 0 {name=M45 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 3 um of gate and 5 fF} 7470 1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7440 1200 0 0 {name=M46 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 3 um of gate and 5 fF} 7470 1262 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6360 1000 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 5860 1620 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 6400 1320 0 0 {name=l33 lab=enable}
C {devices/lab_pin.sym} 6440 1380 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 6680 1080 0 0 {name=l35 lab=enable}
C {devices/lab_pin.sym} 7160 1080 0 0 {name=l36 lab=enable}
C {devices/lab_pin.sym} 6920 1320 0 0 {name=l37 lab=enable}
N 5900 1050 5900 1000 {lab=ring_supply}
N 5900 1110 5900 1170 {lab=buffer}
N 5860 1080 5820 1080 {lab=ring3}
N 5820 1080 5820 1200 {lab=ring3}
N 5820 1200 5860 1200 {lab=ring3}
N 5900 1230 5900 1620 {lab=vss}
N 5900 1140 6050 1140 {lab=buffer}
N 6110 1140 6280 1140 {lab=coupled}
N 6400 1080 6280 1080 {lab=coupled}
N 6280 1080 6280 1200 {lab=coupled}
N 6280 1200 6400 1200 {lab=coupled}
N 6280 1200 6280 1540 {lab=coupled}
N 6280 1540 6450 1540 {lab=coupled}
N 6360 1000 7460 1000 {lab=vdd}
N 5860 1620 7460 1620 {lab=vss}
N 6440 1050 6440 1000 {lab=vdd}
N 6440 1110 6440 1170 {lab=restored}
N 6440 1230 6440 1290 {lab=sense_foot}
N 6440 1350 6440 1380 {lab=vss}
N 6510 1540 6600 1540 {lab=restored}
N 6600 1540 6600 1140 {lab=restored}
N 6480 1560 6480 1620 {lab=vss}
N 6440 1140 6600 1140 {lab=restored}
N 6600 1140 6720 1140 {lab=restored}
N 6720 1050 6720 1000 {lab=vdd}
N 6720 1110 6720 1140 {lab=restored}
N 6720 1140 6840 1140 {lab=restored}
N 6920 1080 6840 1080 {lab=restored}
N 6840 1080 6840 1200 {lab=restored}
N 6840 1200 6920 1200 {lab=restored}
N 6960 1050 6960 1000 {lab=vdd}
N 7200 1050 7200 1000 {lab=vdd}
N 6960 1110 6960 1170 {lab=gated}
N 6960 1140 7200 1140 {lab=gated}
N 7200 1110 7200 1140 {lab=gated}
N 7200 1140 7380 1140 {lab=gated}
N 6960 1230 6960 1290 {lab=nand_mid}
N 6960 1350 6960 1620 {lab=vss}
N 7420 1080 7380 1080 {lab=gated}
N 7380 1080 7380 1200 {lab=gated}
N 7380 1200 7420 1200 {lab=gated}
N 7460 1050 7460 1000 {lab=vdd}
N 7460 1110 7460 1170 {lab=out}
N 7460 1230 7460 1620 {lab=vss}
N 7460 1140 7580 1140 {lab=out}
C {devices/capa.sym} 3400 200 0 0 {name=Cwire_pbias value=5f}
T {wire estimate, source bias to the ring supply source, about 50 um} 3410 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 200 0 0 {name=Cwire_ring_supply value=5f}
T {wire estimate, ring supply to three stages, about 50 um} 4290 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=Cwire_ring1 value=3f}
T {wire estimate, stage wire, about 30 um} 650 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2540 1200 0 0 {name=Cwire_ring2 value=3f}
T {wire estimate, stage wire, about 30 um} 2390 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 1200 0 0 {name=Cwire_ring3 value=3f}
T {wire estimate, stage wire, about 30 um} 4130 1310 0 0 0.2 0.2 {}
T {Plate bias of the off band capacitors} 1780 1320 0 0 0.3 0.3 {}
N 1740 1460 1760 1460 {lab=switch1_0}
C {sky130_fd_pr/res_xhigh_po.sym} 1790 1460 1 0 {name=R4 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1790 1440 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1850 1460 1 0 {name=R5 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1850 1440 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1910 1460 1 0 {name=R6 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1910 1440 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1970 1460 1 0 {name=R7 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1970 1440 0 0 {name=l45 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 1765 1360 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 1765 1374 0 0 0.2 0.2 {}
N 2000 1460 2030 1460 {lab=plate_bias1_0}
C {sky130_fd_pr/pfet3_01v8.sym} 2060 1440 1 0 {name=M47 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 1420 0 0 {name=l46 lab=band0_n}
T {minimum, on while} 2040 1374 0 0 0.2 0.2 {}
T {the switch is off} 2040 1388 0 0 0.2 0.2 {}
N 2090 1460 2120 1460 {lab=mid_supply}
N 1740 1660 1760 1660 {lab=switch1_1}
C {sky130_fd_pr/res_xhigh_po.sym} 1790 1660 1 0 {name=R8 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1790 1640 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1850 1660 1 0 {name=R9 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1850 1640 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1910 1660 1 0 {name=R10 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1910 1640 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1970 1660 1 0 {name=R11 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1970 1640 0 0 {name=l50 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 1765 1560 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 1765 1574 0 0 0.2 0.2 {}
N 2000 1660 2030 1660 {lab=plate_bias1_1}
C {sky130_fd_pr/pfet3_01v8.sym} 2060 1640 1 0 {name=M48 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 1620 0 0 {name=l51 lab=band1_n}
T {minimum, on while} 2040 1574 0 0 0.2 0.2 {}
T {the switch is off} 2040 1588 0 0 0.2 0.2 {}
N 2090 1660 2120 1660 {lab=mid_supply}
N 1740 1860 1760 1860 {lab=switch1_2}
C {sky130_fd_pr/res_xhigh_po.sym} 1790 1860 1 0 {name=R12 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1790 1840 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1850 1860 1 0 {name=R13 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1850 1840 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1910 1860 1 0 {name=R14 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1910 1840 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1970 1860 1 0 {name=R15 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1970 1840 0 0 {name=l55 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 1765 1760 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 1765 1774 0 0 0.2 0.2 {}
N 2000 1860 2030 1860 {lab=plate_bias1_2}
C {sky130_fd_pr/pfet3_01v8.sym} 2060 1840 1 0 {name=M49 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 1820 0 0 {name=l56 lab=band2_n}
T {minimum, on while} 2040 1774 0 0 0.2 0.2 {}
T {the switch is off} 2040 1788 0 0 0.2 0.2 {}
N 2090 1860 2120 1860 {lab=mid_supply}
N 2120 1460 2120 1660 {lab=mid_supply}
N 2120 1660 2120 1860 {lab=mid_supply}
N 2120 1860 2120 2040 {lab=mid_supply}
N 3480 1460 3500 1460 {lab=switch2_0}
C {sky130_fd_pr/res_xhigh_po.sym} 3530 1460 1 0 {name=R16 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3530 1440 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3590 1460 1 0 {name=R17 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3590 1440 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3650 1460 1 0 {name=R18 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3650 1440 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3710 1460 1 0 {name=R19 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3710 1440 0 0 {name=l60 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 3505 1360 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 3505 1374 0 0 0.2 0.2 {}
N 3740 1460 3770 1460 {lab=plate_bias2_0}
C {sky130_fd_pr/pfet3_01v8.sym} 3800 1440 1 0 {name=M50 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1420 0 0 {name=l61 lab=band0_n}
T {minimum, on while} 3780 1374 0 0 0.2 0.2 {}
T {the switch is off} 3780 1388 0 0 0.2 0.2 {}
N 3830 1460 3860 1460 {lab=mid_supply}
N 3480 1660 3500 1660 {lab=switch2_1}
C {sky130_fd_pr/res_xhigh_po.sym} 3530 1660 1 0 {name=R20 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3530 1640 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3590 1660 1 0 {name=R21 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3590 1640 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3650 1660 1 0 {name=R22 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3650 1640 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3710 1660 1 0 {name=R23 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3710 1640 0 0 {name=l65 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 3505 1560 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 3505 1574 0 0 0.2 0.2 {}
N 3740 1660 3770 1660 {lab=plate_bias2_1}
C {sky130_fd_pr/pfet3_01v8.sym} 3800 1640 1 0 {name=M51 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1620 0 0 {name=l66 lab=band1_n}
T {minimum, on while} 3780 1574 0 0 0.2 0.2 {}
T {the switch is off} 3780 1588 0 0 0.2 0.2 {}
N 3830 1660 3860 1660 {lab=mid_supply}
N 3480 1860 3500 1860 {lab=switch2_2}
C {sky130_fd_pr/res_xhigh_po.sym} 3530 1860 1 0 {name=R24 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3530 1840 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3590 1860 1 0 {name=R25 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3590 1840 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3650 1860 1 0 {name=R26 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3650 1840 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3710 1860 1 0 {name=R27 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3710 1840 0 0 {name=l70 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 3505 1760 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 3505 1774 0 0 0.2 0.2 {}
N 3740 1860 3770 1860 {lab=plate_bias2_2}
C {sky130_fd_pr/pfet3_01v8.sym} 3800 1840 1 0 {name=M52 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1820 0 0 {name=l71 lab=band2_n}
T {minimum, on while} 3780 1774 0 0 0.2 0.2 {}
T {the switch is off} 3780 1788 0 0 0.2 0.2 {}
N 3830 1860 3860 1860 {lab=mid_supply}
N 3860 1460 3860 1660 {lab=mid_supply}
N 3860 1660 3860 1860 {lab=mid_supply}
N 3860 1860 3860 2040 {lab=mid_supply}
N 5220 1460 5240 1460 {lab=switch3_0}
C {sky130_fd_pr/res_xhigh_po.sym} 5270 1460 1 0 {name=R28 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5270 1440 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5330 1460 1 0 {name=R29 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5330 1440 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5390 1460 1 0 {name=R30 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5390 1440 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5450 1460 1 0 {name=R31 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5450 1440 0 0 {name=l75 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 5245 1360 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 5245 1374 0 0 0.2 0.2 {}
N 5480 1460 5510 1460 {lab=plate_bias3_0}
C {sky130_fd_pr/pfet3_01v8.sym} 5540 1440 1 0 {name=M53 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5540 1420 0 0 {name=l76 lab=band0_n}
T {minimum, on while} 5520 1374 0 0 0.2 0.2 {}
T {the switch is off} 5520 1388 0 0 0.2 0.2 {}
N 5570 1460 5600 1460 {lab=mid_supply}
N 5220 1660 5240 1660 {lab=switch3_1}
C {sky130_fd_pr/res_xhigh_po.sym} 5270 1660 1 0 {name=R32 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5270 1640 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5330 1660 1 0 {name=R33 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5330 1640 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5390 1660 1 0 {name=R34 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5390 1640 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5450 1660 1 0 {name=R35 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5450 1640 0 0 {name=l80 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 5245 1560 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 5245 1574 0 0 0.2 0.2 {}
N 5480 1660 5510 1660 {lab=plate_bias3_1}
C {sky130_fd_pr/pfet3_01v8.sym} 5540 1640 1 0 {name=M54 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5540 1620 0 0 {name=l81 lab=band1_n}
T {minimum, on while} 5520 1574 0 0 0.2 0.2 {}
T {the switch is off} 5520 1588 0 0 0.2 0.2 {}
N 5570 1660 5600 1660 {lab=mid_supply}
N 5220 1860 5240 1860 {lab=switch3_2}
C {sky130_fd_pr/res_xhigh_po.sym} 5270 1860 1 0 {name=R36 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5270 1840 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5330 1860 1 0 {name=R37 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5330 1840 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5390 1860 1 0 {name=R38 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5390 1840 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 5450 1860 1 0 {name=R39 W=0.35 L=55 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5450 1840 0 0 {name=l85 lab=vss}
T {4 x 55 um, 1.4 to 1.9 Mohm, four devices} 5245 1760 0 0 0.2 0.2 {}
T {so the poly capacitance is spread} 5245 1774 0 0 0.2 0.2 {}
N 5480 1860 5510 1860 {lab=plate_bias3_2}
C {sky130_fd_pr/pfet3_01v8.sym} 5540 1840 1 0 {name=M55 L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5540 1820 0 0 {name=l86 lab=band2_n}
T {minimum, on while} 5520 1774 0 0 0.2 0.2 {}
T {the switch is off} 5520 1788 0 0 0.2 0.2 {}
N 5570 1860 5600 1860 {lab=mid_supply}
N 5600 1460 5600 1660 {lab=mid_supply}
N 5600 1660 5600 1860 {lab=mid_supply}
N 5600 1860 5600 2040 {lab=mid_supply}
N 2120 2040 2400 2040 {lab=mid_supply}
N 2400 2040 3860 2040 {lab=mid_supply}
N 3860 2040 5600 2040 {lab=mid_supply}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 1970 0 0 {name=R40 W=0.35 L=90 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1940 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2380 1970 0 0 {name=l88 lab=vss}
T {0.56 to 0.76 Mohm, 1.1 to 1.7 uA} 2430 1950 0 0 0.2 0.2 {}
N 2400 2000 2400 2040 {lab=mid_supply}
N 2400 2040 2400 2070 {lab=mid_supply}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 2100 0 0 {name=R41 W=0.35 L=90 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2400 2130 0 0 {name=l90 lab=vss}
T {recharges the plates well within 1 us} 2430 2080 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=up}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=upb}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=dnb}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=trim4}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=trim3}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=trim2}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=trim1}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=trim0}
C {devices/ipin.sym} -400 -60 0 0 {name=p13 lab=boost}
C {devices/ipin.sym} -400 -40 0 0 {name=p14 lab=enable}
C {devices/opin.sym} -400 -20 0 0 {name=p15 lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 0 100 0 0 {name=MPenable L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=enable_b}
C {sky130_fd_pr/nfet3_01v8.sym} 500 100 0 0 {name=MNenable L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 540 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 70 0 0 {name=l4 lab=enable_b}
C {devices/lab_pin.sym} 480 100 0 0 {name=l5 lab=enable}
C {devices/lab_pin.sym} 520 130 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 100 0 0 {name=MPboost L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1040 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l8 lab=boost}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l9 lab=boost_b}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 100 0 0 {name=MNboost L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1540 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l10 lab=boost_b}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l11 lab=boost}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 100 0 0 {name=MPnandup1 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up of the boost up gate} 2040 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l14 lab=up}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l15 lab=up_boost_b}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 100 0 0 {name=MPnandup2 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up of the boost up gate} 2540 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 70 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l17 lab=boost}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l18 lab=up_boost_b}
C {sky130_fd_pr/nfet3_01v8.sym} 0 350 0 0 {name=MNnandup1 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak stacked pull-down, sets the boost up delay} 40 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 320 0 0 {name=l19 lab=up_boost_b}
C {devices/lab_pin.sym} -20 350 0 0 {name=l20 lab=up}
C {devices/lab_pin.sym} 20 380 0 0 {name=l21 lab=nand_mid}
C {sky130_fd_pr/nfet3_01v8.sym} 500 350 0 0 {name=MNnandup2 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak stacked pull-down, sets the boost up delay} 540 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 320 0 0 {name=l22 lab=nand_mid}
C {devices/lab_pin.sym} 480 350 0 0 {name=l23 lab=boost}
C {devices/lab_pin.sym} 520 380 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 350 0 0 {name=MPinvup L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives dump gate only} 1040 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 980 350 0 0 {name=l26 lab=up_boost_b}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l27 lab=up_boost}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 350 0 0 {name=MNinvup L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives dump gate only} 1540 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l28 lab=up_boost}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l29 lab=up_boost_b}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 350 0 0 {name=MPnordn1 L=0.15 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong stacked pull-up, sets the boost down delay} 2040 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l32 lab=boost_b}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l33 lab=nor_mid}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 350 0 0 {name=MPnordn2 L=0.15 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong stacked pull-up, sets the boost down delay} 2540 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l34 lab=nor_mid}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l35 lab=dnb}
C {devices/lab_pin.sym} 2520 380 0 0 {name=l36 lab=dn_boost}
C {sky130_fd_pr/nfet3_01v8.sym} 0 600 0 0 {name=MNnordn1 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down of the boost down gate} 40 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l37 lab=dn_boost}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 lab=dnb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 500 600 0 0 {name=MNnordn2 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down of the boost down gate} 540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 0 {name=l40 lab=dn_boost}
C {devices/lab_pin.sym} 480 600 0 0 {name=l41 lab=boost_b}
C {devices/lab_pin.sym} 520 630 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 600 0 0 {name=MPinvdn L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives dump gate only} 1040 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l44 lab=dn_boost}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l45 lab=dn_boost_b}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 600 0 0 {name=MNinvdn L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives dump gate only} 1540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l46 lab=dn_boost_b}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l47 lab=dn_boost}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 600 0 0 {name=MNcascref L=2 W=5 body=vss nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 units of 2 uA, matches the legs} 2040 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l49 lab=bias_gate}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l50 lab=iref}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l51 lab=bias_mid}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 600 0 0 {name=MNmirrorref L=2 W=5 body=vss nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 units of 2 uA, 2 um long for matching} 2540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l52 lab=bias_mid}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l53 lab=bias_gate}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 0 850 0 0 {name=MNtoppull L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the mirror off} 40 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 820 0 0 {name=l55 lab=iref}
C {devices/lab_pin.sym} -20 850 0 0 {name=l56 lab=enable_b}
C {devices/lab_pin.sym} 20 880 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 500 850 0 0 {name=MNgatepull L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the mirror off} 540 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 820 0 0 {name=l58 lab=bias_gate}
C {devices/lab_pin.sym} 480 850 0 0 {name=l59 lab=enable_b}
C {devices/lab_pin.sym} 520 880 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 850 0 0 {name=MNmirror0 L=2 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 units of 2 uA} 1040 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l61 lab=leg_mid0}
C {devices/lab_pin.sym} 980 850 0 0 {name=l62 lab=bias_gate}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 850 0 0 {name=MNcasc0 L=2 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 units, same as the mirror} 1540 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 820 0 0 {name=l64 lab=leg_top0}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l65 lab=iref}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l66 lab=leg_mid0}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 850 0 0 {name=MNtrim0 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 2040 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 820 0 0 {name=l67 lab=pbias}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l68 lab=trim0}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l69 lab=leg_top0}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 850 0 0 {name=MNmirror1 L=2 W=2 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units of 2 uA} 2540 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 820 0 0 {name=l70 lab=leg_mid1}
C {devices/lab_pin.sym} 2480 850 0 0 {name=l71 lab=bias_gate}
C {devices/lab_pin.sym} 2520 880 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1100 0 0 {name=MNcasc1 L=2 W=2 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units, same as the mirror} 40 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l73 lab=leg_top1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l74 lab=iref}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l75 lab=leg_mid1}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1100 0 0 {name=MNtrim1 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 540 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l76 lab=pbias}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l77 lab=trim1}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l78 lab=leg_top1}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1100 0 0 {name=MNmirror2 L=2 W=4 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 units of 2 uA} 1040 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l79 lab=leg_mid2}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l80 lab=bias_gate}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 1100 0 0 {name=MNcasc2 L=2 W=4 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 units, same as the mirror} 1540 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l82 lab=leg_top2}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l83 lab=iref}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l84 lab=leg_mid2}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1100 0 0 {name=MNtrim2 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 2040 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l85 lab=pbias}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l86 lab=trim2}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l87 lab=leg_top2}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 1100 0 0 {name=MNmirror3 L=2 W=8 body=vss nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 units of 2 uA} 2540 1080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 1070 0 0 {name=l88 lab=leg_mid3}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l89 lab=bias_gate}
C {devices/lab_pin.sym} 2520 1130 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1350 0 0 {name=MNcasc3 L=2 W=8 body=vss nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 units, same as the mirror} 40 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l91 lab=leg_top3}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l92 lab=iref}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l93 lab=leg_mid3}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1350 0 0 {name=MNtrim3 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 540 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l94 lab=pbias}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l95 lab=trim3}
C {devices/lab_pin.sym} 520 1380 0 0 {name=l96 lab=leg_top3}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1350 0 0 {name=MNmirror4 L=2 W=16 body=vss nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 units of 2 uA} 1040 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l97 lab=leg_mid4}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l98 lab=bias_gate}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 1350 0 0 {name=MNcasc4 L=2 W=16 body=vss nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 units, same as the mirror} 1540 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l100 lab=leg_top4}
C {devices/lab_pin.sym} 1480 1350 0 0 {name=l101 lab=iref}
C {devices/lab_pin.sym} 1520 1380 0 0 {name=l102 lab=leg_mid4}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1350 0 0 {name=MNtrim4 L=0.15 W=1.68 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 2040 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1320 0 0 {name=l103 lab=pbias}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l104 lab=trim4}
C {devices/lab_pin.sym} 2020 1380 0 0 {name=l105 lab=leg_top4}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 1350 0 0 {name=MPreplica L=0.15 W=3.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the up switch} 2540 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 1320 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 2480 1350 0 0 {name=l107 lab=enable_b}
C {devices/lab_pin.sym} 2520 1380 0 0 {name=l108 lab=replica_p}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 1600 0 0 {name=MPdiode L=3 W=36 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as the up source} 40 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l109 lab=replica_p}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l110 lab=pbias}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l111 lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1600 0 0 {name=MPbiaspull L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the sources off} 540 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l113 lab=enable}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l114 lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 1600 0 0 {name=MPcopyswitch L=0.15 W=3.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the up switch} 1040 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l116 lab=enable_b}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l117 lab=copy_p}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 1600 0 0 {name=MPcopy L=3 W=36 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as the up source} 1540 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l118 lab=copy_p}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l119 lab=pbias}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l120 lab=nbias}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1600 0 0 {name=MNdiode L=3 W=12 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as the down source} 2040 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l121 lab=nbias}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l122 lab=nbias}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l123 lab=replica_n}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 1600 0 0 {name=MNreplica L=0.15 W=5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as the down switch} 2540 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 1570 0 0 {name=l124 lab=replica_n}
C {devices/lab_pin.sym} 2480 1600 0 0 {name=l125 lab=enable}
C {devices/lab_pin.sym} 2520 1630 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1850 0 0 {name=MNbiaspull L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the sources off} 40 1830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l127 lab=nbias}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l128 lab=enable_b}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1850 0 0 {name=MPupswitch L=0.15 W=3.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sized with the down switch for equal charge} 540 1830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 480 1850 0 0 {name=l131 lab=upb}
C {devices/lab_pin.sym} 520 1880 0 0 {name=l132 lab=up_source}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 1850 0 0 {name=MPupsource L=3 W=36 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3 um long for output resistance} 1040 1830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l133 lab=up_source}
C {devices/lab_pin.sym} 980 1850 0 0 {name=l134 lab=pbias}
C {devices/lab_pin.sym} 1020 1880 0 0 {name=l135 lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 1850 0 0 {name=MPupdump L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, so the turn-on fight is short} 1540 1830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l136 lab=up_source}
C {devices/lab_pin.sym} 1480 1850 0 0 {name=l137 lab=up}
C {devices/lab_pin.sym} 1520 1880 0 0 {name=l138 lab=pbias}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1850 0 0 {name=MNdownswitch L=0.15 W=5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sized with the up switch for equal charge} 2040 1830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1820 0 0 {name=l139 lab=down_source}
C {devices/lab_pin.sym} 1980 1850 0 0 {name=l140 lab=dn}
C {devices/lab_pin.sym} 2020 1880 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 1850 0 0 {name=MNdownsource L=3 W=12 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 um long for output resistance} 2540 1830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 1820 0 0 {name=l142 lab=out}
C {devices/lab_pin.sym} 2480 1850 0 0 {name=l143 lab=nbias}
C {devices/lab_pin.sym} 2520 1880 0 0 {name=l144 lab=down_source}
C {sky130_fd_pr/nfet3_01v8.sym} 0 2100 0 0 {name=MNdowndump L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, so the turn-on fight is short} 40 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l145 lab=nbias}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l146 lab=dnb}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l147 lab=down_source}
C {sky130_fd_pr/pfet3_01v8.sym} 500 2100 0 0 {name=MPboostpass L=0.15 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static pass, settles the boost gate} 540 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l148 lab=pbias}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l149 lab=boost_b}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l150 lab=pbias_boost}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 2100 0 0 {name=MPboostpull L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the boost sources off} 1040 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l152 lab=boost}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l153 lab=pbias_boost}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 2100 0 0 {name=MNboostpass L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static pass, settles the boost gate} 1540 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l154 lab=nbias_boost}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l155 lab=boost}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l156 lab=nbias}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 2100 0 0 {name=MNboostpull L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the boost sources off} 2040 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l157 lab=nbias_boost}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l158 lab=boost_b}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 2100 0 0 {name=MPboostswitch L=0.15 W=10.5 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 times the normal switch, same drop} 2540 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 2070 0 0 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 2480 2100 0 0 {name=l161 lab=up_boost_b}
C {devices/lab_pin.sym} 2520 2130 0 0 {name=l162 lab=boost_up_source}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 2350 0 0 {name=MPboostsource L=3 W=108 body=vdd nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3 times the normal source} 40 2330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2320 0 0 {name=l163 lab=boost_up_source}
C {devices/lab_pin.sym} -20 2350 0 0 {name=l164 lab=pbias_boost}
C {devices/lab_pin.sym} 20 2380 0 0 {name=l165 lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 500 2350 0 0 {name=MPboostdump L=0.15 W=1.26 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 times the normal dump} 540 2330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 2320 0 0 {name=l166 lab=boost_up_source}
C {devices/lab_pin.sym} 480 2350 0 0 {name=l167 lab=up_boost}
C {devices/lab_pin.sym} 520 2380 0 0 {name=l168 lab=pbias}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 2350 0 0 {name=MNboostswitch L=0.15 W=15 body=vss nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 times the normal switch, same drop} 1040 2330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2320 0 0 {name=l169 lab=boost_down_source}
C {devices/lab_pin.sym} 980 2350 0 0 {name=l170 lab=dn_boost}
C {devices/lab_pin.sym} 1020 2380 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 2350 0 0 {name=MNboostsource L=3 W=36 body=vss nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 times the normal source} 1540 2330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 2320 0 0 {name=l172 lab=out}
C {devices/lab_pin.sym} 1480 2350 0 0 {name=l173 lab=nbias_boost}
C {devices/lab_pin.sym} 1520 2380 0 0 {name=l174 lab=boost_down_source}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 2350 0 0 {name=MNboostdump L=0.15 W=1.26 body=vss nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 times the normal dump} 2040 2330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2320 0 0 {name=l175 lab=nbias}
C {devices/lab_pin.sym} 1980 2350 0 0 {name=l176 lab=dn_boost_b}
C {devices/lab_pin.sym} 2020 2380 0 0 {name=l177 lab=boost_down_source}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=Rcascode W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
T {sets 0.3 V across the mirror at 10 uA} 40 2580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l178 lab=iref}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l179 lab=bias_gate}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2600 0 0 {name=Cpbias model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds pbias while the dumps return charge} 540 2580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 500 2630 0 0 {name=l182 lab=pbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2600 0 0 {name=Cnbias model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds nbias while the dumps return charge} 1040 2580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2570 0 0 {name=l183 lab=nbias}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2600 0 0 {name=Cpboost model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds the boost gate while its sources switch} 1540 2580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l186 lab=pbias_boost}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2600 0 0 {name=Cnboost model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds the boost gate while its sources switch} 2040 2580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 2570 0 0 {name=l187 lab=nbias_boost}
C {devices/lab_pin.sym} 2000 2630 0 0 {name=l188 lab=vss}
T {Wire estimates} 2820 -380 0 0 0.3 0.3 {}
C {devices/capa.sym} 2820 -300 0 0 {name=Cwire_pbias value=10f}
C {devices/lab_pin.sym} 2820 -330 0 0 {name=lwire_pbias_a lab=pbias}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=lwire_pbias_b lab=vss}
T {wire estimate, bias line along the up legs, about 100 um} 2850 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2820 -180 0 0 {name=Cwire_nbias value=10f}
C {devices/lab_pin.sym} 2820 -210 0 0 {name=lwire_nbias_a lab=nbias}
C {devices/lab_pin.sym} 2820 -150 0 0 {name=lwire_nbias_b lab=vss}
T {wire estimate, bias line along the down legs, about 100 um} 2850 -190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2820 -60 0 0 {name=Cwire_bias_gate value=5f}
C {devices/lab_pin.sym} 2820 -90 0 0 {name=lwire_bias_gate_a lab=bias_gate}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=lwire_bias_gate_b lab=vss}
T {wire estimate, about 50 um} 2850 -70 0 0 0.2 0.2 {}

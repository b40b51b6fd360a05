v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} 100 -460 0 0 0.6 0.6 {}
C {devices/iopin.sym} 2960 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 480 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 120 130 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} 700 2130 0 0 {name=p4 lab=up}
C {devices/ipin.sym} 200 1130 0 0 {name=p5 lab=upb}
C {devices/ipin.sym} 200 1530 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} 700 2630 0 0 {name=p7 lab=dnb}
C {devices/ipin.sym} 2720 200 0 0 {name=p8 lab=trim4}
C {devices/ipin.sym} 2380 200 0 0 {name=p9 lab=trim3}
C {devices/ipin.sym} 2040 200 0 0 {name=p10 lab=trim2}
C {devices/ipin.sym} 1700 200 0 0 {name=p11 lab=trim1}
C {devices/ipin.sym} 1360 200 0 0 {name=p12 lab=trim0}
C {devices/ipin.sym} 100 2130 0 0 {name=p13 lab=boost}
C {devices/ipin.sym} 100 2530 0 0 {name=p14 lab=enable}
C {devices/opin.sym} 3100 1370 0 0 {name=p15 lab=out}
T {Reference mirror and trim legs} 100 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} 180 400 0 0 {name=MNtoppull L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the mirror off} 270 394 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 400 0 0 {name=l1 lab=enable_b}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=Rcascode W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
T {sets 0.3 V across the mirror at 10 uA} 600 194 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 200 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 480 300 0 0 {name=MNcascref L=2 W=5 body=vss nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 units of 2 uA, matches the legs} 570 294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 520 400 0 1 {name=MNmirrorref L=2 W=5 body=vss nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 units of 2 uA, 2 um long for matching} 490 440 0 1 0.2 0.2 {}
C {devices/capa.sym} 860 400 0 0 {name=Cwire_bias_gate value=5f}
T {wire estimate, about 50 um} 870 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 400 0 1 {name=MNgatepull L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the mirror off} 1160 394 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 400 0 1 {name=l3 lab=enable_b}
N 120 130 500 130 {lab=iref}
N 500 130 500 170 {lab=iref}
N 200 130 200 370 {lab=iref}
N 200 300 460 300 {lab=iref}
N 200 430 200 480 {lab=vss}
N 500 230 500 270 {lab=bias_gate}
N 500 330 500 370 {lab=bias_mid}
N 500 430 500 480 {lab=vss}
N 500 250 1040 250 {lab=bias_gate}
N 760 250 760 400 {lab=bias_gate}
N 760 400 540 400 {lab=bias_gate}
N 860 250 860 370 {lab=bias_gate}
N 860 430 860 480 {lab=vss}
N 1040 250 1040 370 {lab=bias_gate}
N 1040 430 1040 480 {lab=vss}
N 100 480 4750 480 {lab=vss}
N 1400 120 3600 120 {lab=pbias}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 200 0 0 {name=MNtrim0 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 1470 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 300 0 0 {name=MNcasc0 L=2 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 units, same as the mirror} 1470 294 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l4 lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 400 0 0 {name=MNmirror0 L=2 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 units of 2 uA} 1470 394 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l5 lab=bias_gate}
N 1400 120 1400 170 {lab=pbias}
N 1400 230 1400 270 {lab=leg_top0}
N 1400 330 1400 370 {lab=leg_mid0}
N 1400 430 1400 480 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 200 0 0 {name=MNtrim1 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 1810 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 300 0 0 {name=MNcasc1 L=2 W=2 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units, same as the mirror} 1810 294 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l6 lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 400 0 0 {name=MNmirror1 L=2 W=2 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units of 2 uA} 1810 394 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l7 lab=bias_gate}
N 1740 120 1740 170 {lab=pbias}
N 1740 230 1740 270 {lab=leg_top1}
N 1740 330 1740 370 {lab=leg_mid1}
N 1740 430 1740 480 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 200 0 0 {name=MNtrim2 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 2150 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 300 0 0 {name=MNcasc2 L=2 W=4 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 units, same as the mirror} 2150 294 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l8 lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 400 0 0 {name=MNmirror2 L=2 W=4 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 units of 2 uA} 2150 394 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l9 lab=bias_gate}
N 2080 120 2080 170 {lab=pbias}
N 2080 230 2080 270 {lab=leg_top2}
N 2080 330 2080 370 {lab=leg_mid2}
N 2080 430 2080 480 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 200 0 0 {name=MNtrim3 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 2490 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 300 0 0 {name=MNcasc3 L=2 W=8 body=vss nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 units, same as the mirror} 2490 294 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l10 lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 400 0 0 {name=MNmirror3 L=2 W=8 body=vss nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 units of 2 uA} 2490 394 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l11 lab=bias_gate}
N 2420 120 2420 170 {lab=pbias}
N 2420 230 2420 270 {lab=leg_top3}
N 2420 330 2420 370 {lab=leg_mid3}
N 2420 430 2420 480 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 200 0 0 {name=MNtrim4 L=0.15 W=1.68 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static switch above the cascode} 2830 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 300 0 0 {name=MNcasc4 L=2 W=16 body=vss nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 units, same as the mirror} 2830 294 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l12 lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 400 0 0 {name=MNmirror4 L=2 W=16 body=vss nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 units of 2 uA} 2830 394 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l13 lab=bias_gate}
N 2760 120 2760 170 {lab=pbias}
N 2760 230 2760 270 {lab=leg_top4}
N 2760 330 2760 370 {lab=leg_mid4}
N 2760 430 2760 480 {lab=vss}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l14 lab=bias_gate}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l15 lab=pbias}
T {Bias lines} 3000 -320 0 0 0.4 0.4 {}
N 2960 -200 3900 -200 {lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -30 0 0 {name=Cpbias model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds pbias while the dumps return charge} 3010 50 0 0 0.2 0.2 {}
N 3000 -200 3000 -60 {lab=vdd}
N 3000 0 3000 120 {lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 3180 -30 0 0 {name=MPbiaspull L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the sources off} 3270 -36 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3160 -30 0 0 {name=l20 lab=enable}
N 3200 -200 3200 -60 {lab=vdd}
N 3200 0 3200 120 {lab=pbias}
C {devices/capa.sym} 3400 300 0 0 {name=Cwire_pbias value=10f}
T {wire estimate, bias line along the up legs, about 100 um} 3410 216 0 0 0.2 0.2 {}
N 3400 120 3400 270 {lab=pbias}
N 3400 330 3400 480 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3580 -130 0 0 {name=MPreplica L=0.15 W=7.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the up switch} 3670 -136 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3560 -130 0 0 {name=l21 lab=enable_b}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3620 -30 0 1 {name=MPdiode L=3 W=36 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as the up source} 3590 -80 0 1 0.2 0.2 {}
N 3600 -200 3600 -160 {lab=vdd}
N 3600 -100 3600 -60 {lab=replica_p}
N 3600 0 3600 120 {lab=pbias}
N 3600 20 3700 20 {lab=pbias}
N 3700 20 3700 -30 {lab=pbias}
N 3640 -30 3860 -30 {lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 3880 -130 0 0 {name=MPcopyswitch L=0.15 W=7.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the up switch} 3970 -136 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3860 -130 0 0 {name=l22 lab=enable_b}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3880 -30 0 0 {name=MPcopy L=3 W=36 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as the up source} 3970 -36 0 0 0.2 0.2 {}
N 3900 -200 3900 -160 {lab=vdd}
N 3900 -100 3900 -60 {lab=copy_p}
N 3900 0 3900 170 {lab=nbias}
C {sky130_fd_pr/nfet3_01v8.sym} 3920 200 0 1 {name=MNdiode L=3 W=12 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as the down source} 3825 194 0 1 0.2 0.2 {}
N 3900 140 3980 140 {lab=nbias}
N 3980 140 3980 200 {lab=nbias}
N 3980 200 3940 200 {lab=nbias}
N 3900 100 4750 100 {lab=nbias}
C {sky130_fd_pr/nfet3_01v8.sym} 3880 300 0 0 {name=MNreplica L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as the down switch} 3970 294 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3860 300 0 0 {name=l23 lab=enable}
N 3900 230 3900 270 {lab=replica_n}
N 3900 330 3900 480 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 4230 300 0 0 {name=MNbiaspull L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the sources off} 4320 294 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4210 300 0 0 {name=l24 lab=enable_b}
N 4250 100 4250 270 {lab=nbias}
N 4250 330 4250 480 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 300 0 0 {name=Cnbias model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds nbias while the dumps return charge} 4515 350 0 0 0.2 0.2 {}
N 4500 100 4500 270 {lab=nbias}
N 4500 330 4500 480 {lab=vss}
C {devices/capa.sym} 4750 300 0 0 {name=Cwire_nbias value=10f}
T {wire estimate, bias line along the down legs, about 100 um} 4765 236 0 0 0.2 0.2 {}
N 4750 100 4750 270 {lab=nbias}
N 4750 330 4750 480 {lab=vss}
C {devices/lab_pin.sym} 4750 100 0 1 {name=l25 lab=nbias}
T {Boost bias lines} 3350 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 1500 0 0 {name=MNboostpull L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the boost sources off} 3470 1494 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3360 1500 0 0 {name=l40 lab=boost_b}
N 3400 1340 4600 1340 {lab=nbias_boost}
N 3400 1340 3400 1470 {lab=nbias_boost}
N 3400 1530 3400 1680 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3730 1500 0 0 {name=MNboostoff L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the boost sources off while disabled} 3820 1494 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3710 1500 0 0 {name=l41 lab=enable_b}
N 3750 1340 3750 1470 {lab=nbias_boost}
N 3750 1530 3750 1680 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 1500 0 0 {name=Cnboost model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds the boost gate while its sources switch} 4115 1550 0 0 0.2 0.2 {}
N 4100 1340 4100 1470 {lab=nbias_boost}
N 4100 1530 4100 1680 {lab=vss}
C {devices/capa.sym} 4300 1500 0 0 {name=Cwire_nbias_boost value=10f}
T {wire estimate, boost line along the down legs, about 100 um} 4310 1436 0 0 0.2 0.2 {}
N 4300 1340 4300 1470 {lab=nbias_boost}
N 4300 1530 4300 1680 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4580 1070 0 0 {name=MPcopyboostswitch L=0.15 W=10.5 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the boost switch} 4670 1064 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4560 1070 0 0 {name=l42 lab=boost_b}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4580 1170 0 0 {name=MPcopyboost L=3 W=108 body=vdd nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3 Icp from pbias} 4670 1164 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4560 1170 0 0 {name=l43 lab=pbias}
C {sky130_fd_pr/nfet3_01v8.sym} 4620 1400 0 1 {name=MNdiodeboost L=1 W=12 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as the boost down source} 4525 1394 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4580 1500 0 0 {name=MNreplicaboost L=0.15 W=15 body=vss nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as the boost switch} 4670 1494 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4560 1500 0 0 {name=l44 lab=boost}
N 4600 1000 4600 1040 {lab=vdd}
N 4600 1100 4600 1140 {lab=copy_boost_p}
N 4600 1200 4600 1370 {lab=nbias_boost}
N 4600 1310 4700 1310 {lab=nbias_boost}
N 4700 1310 4700 1400 {lab=nbias_boost}
N 4640 1400 4860 1400 {lab=nbias_boost}
N 4600 1430 4600 1470 {lab=replica_boost_n}
N 4600 1530 4600 1680 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4880 1070 0 0 {name=MPreplicaboost L=0.15 W=10.5 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the boost switch} 4970 1064 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4860 1070 0 0 {name=l45 lab=boost_b}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4920 1170 0 1 {name=MPdiodeboost L=1 W=36 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as the boost up source} 5020 1164 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4880 1400 0 0 {name=MNcopyboost L=1 W=12 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 Icp from nbias_boost} 4970 1394 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4880 1500 0 0 {name=MNcopyboostswitch L=0.15 W=15 body=vss nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as the boost switch} 4970 1494 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4860 1500 0 0 {name=l46 lab=boost}
N 4900 1000 4900 1040 {lab=vdd}
N 4900 1100 4900 1140 {lab=replica_boost_p}
N 4900 1200 4900 1370 {lab=pbias_boost}
N 4900 1220 5000 1220 {lab=pbias_boost}
N 5000 1220 5000 1170 {lab=pbias_boost}
N 5000 1170 4940 1170 {lab=pbias_boost}
N 4900 1430 4900 1470 {lab=copy_boost_n}
N 4900 1530 4900 1680 {lab=vss}
N 4900 1300 6150 1300 {lab=pbias_boost}
C {sky130_fd_pr/pfet3_01v8.sym} 5280 1170 0 0 {name=MPboostpull L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the boost sources off} 5370 1164 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5260 1170 0 0 {name=l47 lab=boost}
N 5300 1000 5300 1140 {lab=vdd}
N 5300 1200 5300 1300 {lab=pbias_boost}
C {sky130_fd_pr/pfet3_01v8.sym} 5580 1170 0 0 {name=MPboostoff L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the boost sources off while disabled} 5670 1164 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5560 1170 0 0 {name=l48 lab=enable}
N 5600 1000 5600 1140 {lab=vdd}
N 5600 1200 5600 1300 {lab=pbias_boost}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 1170 0 0 {name=Cpboost model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {holds the boost gate while its sources switch} 5915 1240 0 0 0.2 0.2 {}
N 5900 1000 5900 1140 {lab=vdd}
N 5900 1200 5900 1300 {lab=pbias_boost}
C {devices/capa.sym} 6150 1500 0 0 {name=Cwire_pbias_boost value=10f}
T {wire estimate, boost line along the up legs, about 100 um} 6165 1436 0 0 0.2 0.2 {}
N 6150 1300 6150 1470 {lab=pbias_boost}
N 6150 1530 6150 1680 {lab=vss}
C {devices/lab_pin.sym} 3400 1340 0 0 {name=l49 lab=nbias_boost}
C {devices/lab_pin.sym} 6150 1300 0 1 {name=l50 lab=pbias_boost}
N 4500 1000 5900 1000 {lab=vdd}
N 3400 1680 6150 1680 {lab=vss}
C {devices/lab_pin.sym} 4500 1000 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 3400 1680 0 0 {name=l52 lab=vss}
T {Up and down switches} 100 860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 380 1070 0 0 {name=MPbufup1 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {delays the up switch past the dump} 490 1064 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 380 1190 0 0 {name=MNbufup1 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {delays the up switch past the dump} 490 1184 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 260 1260 0 0 {name=l61 lab=vss}
N 260 1000 400 1000 {lab=vdd}
N 400 1000 400 1040 {lab=vdd}
N 260 1260 400 1260 {lab=vss}
N 400 1220 400 1260 {lab=vss}
N 200 1130 300 1130 {lab=upb}
N 360 1070 300 1070 {lab=upb}
N 300 1070 300 1190 {lab=upb}
N 300 1190 360 1190 {lab=upb}
N 400 1100 400 1160 {lab=up_delay_b}
N 400 1130 660 1130 {lab=up_delay_b}
C {sky130_fd_pr/pfet3_01v8.sym} 740 1070 0 0 {name=MPbufup2 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the up switch} 850 1064 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 740 1190 0 0 {name=MNbufup2 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the up switch} 850 1184 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 620 1260 0 0 {name=l63 lab=vss}
N 620 1000 760 1000 {lab=vdd}
N 760 1000 760 1040 {lab=vdd}
N 620 1260 760 1260 {lab=vss}
N 760 1220 760 1260 {lab=vss}
N 720 1070 660 1070 {lab=up_delay_b}
N 660 1070 660 1190 {lab=up_delay_b}
N 660 1190 720 1190 {lab=up_delay_b}
N 760 1100 760 1160 {lab=up_switch_gate}
N 760 1130 1000 1130 {lab=up_switch_gate}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 1070 0 0 {name=MPnandupdump1 L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dump on only while upb and the switch gate are high} 1210 1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1190 0 0 {name=MNnandupdump1 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dump on only while upb and the switch gate are high} 1290 1184 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1290 0 0 {name=MNnandupdump2 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dump on only while upb and the switch gate are high} 1290 1284 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 1070 0 0 {name=MPnandupdump2 L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dump on only while upb and the switch gate are high} 1690 1064 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 1070 0 0 {name=l64 lab=upb}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1660 1000 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1140 1360 0 0 {name=l67 lab=vss}
N 1080 1070 1160 1070 {lab=upb}
N 1100 1070 1100 1190 {lab=upb}
N 1100 1190 1160 1190 {lab=upb}
N 1000 1130 1000 1290 {lab=up_switch_gate}
N 1000 1290 1160 1290 {lab=up_switch_gate}
N 1000 1130 1000 960 {lab=up_switch_gate}
N 1000 960 2520 960 {lab=up_switch_gate}
N 1500 960 1500 1070 {lab=up_switch_gate}
N 1500 1070 1560 1070 {lab=up_switch_gate}
N 1140 1000 1200 1000 {lab=vdd}
N 1200 1000 1200 1040 {lab=vdd}
N 1600 1000 1660 1000 {lab=vdd}
N 1600 1000 1600 1040 {lab=vdd}
N 1200 1100 1200 1160 {lab=up_dump_gate}
N 1200 1220 1200 1260 {lab=nand_updump_mid}
N 1200 1320 1200 1360 {lab=vss}
N 1140 1360 1200 1360 {lab=vss}
N 1200 1130 1900 1130 {lab=up_dump_gate}
N 1600 1100 1600 1130 {lab=up_dump_gate}
N 1900 1130 1900 1170 {lab=up_dump_gate}
N 1900 1170 2240 1170 {lab=up_dump_gate}
C {sky130_fd_pr/pfet3_01v8.sym} 2580 1070 0 0 {name=MPupswitch L=0.15 W=7.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sized with the down switch for equal charge} 2690 1064 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2580 1170 0 0 {name=MPupsource L=3 W=36 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3 um long for output resistance} 2690 1164 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2260 1170 0 0 {name=MPupdump L=0.15 W=2.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, ends the tail} 2365 1164 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2680 1000 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2280 1230 0 0 {name=l69 lab=pbias}
N 2600 1000 2680 1000 {lab=vdd}
N 2600 1000 2600 1040 {lab=vdd}
N 2520 960 2520 1070 {lab=up_switch_gate}
N 2520 1070 2560 1070 {lab=up_switch_gate}
N 2600 1100 2600 1140 {lab=up_source}
N 2280 1120 2600 1120 {lab=up_source}
N 2280 1120 2280 1140 {lab=up_source}
N 2280 1200 2280 1230 {lab=pbias}
N 2280 1230 2500 1230 {lab=pbias}
N 2500 1230 2500 1170 {lab=pbias}
N 2500 1170 2560 1170 {lab=pbias}
N 2600 1200 2600 1540 {lab=out}
N 2600 1370 3100 1370 {lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 380 1470 0 0 {name=MPbufdn1 L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {delays the down switch past the dump} 490 1464 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 380 1590 0 0 {name=MNbufdn1 L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {delays the down switch past the dump} 490 1584 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 1400 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 260 1660 0 0 {name=l71 lab=vss}
N 260 1400 400 1400 {lab=vdd}
N 400 1400 400 1440 {lab=vdd}
N 260 1660 400 1660 {lab=vss}
N 400 1620 400 1660 {lab=vss}
N 200 1530 300 1530 {lab=dn}
N 360 1470 300 1470 {lab=dn}
N 300 1470 300 1590 {lab=dn}
N 300 1590 360 1590 {lab=dn}
N 400 1500 400 1560 {lab=dn_delay_b}
N 400 1530 660 1530 {lab=dn_delay_b}
C {sky130_fd_pr/pfet3_01v8.sym} 740 1470 0 0 {name=MPbufdn2 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the down switch} 850 1464 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 740 1590 0 0 {name=MNbufdn2 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the down switch} 850 1584 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 620 1660 0 0 {name=l73 lab=vss}
N 620 1400 760 1400 {lab=vdd}
N 760 1400 760 1440 {lab=vdd}
N 620 1660 760 1660 {lab=vss}
N 760 1620 760 1660 {lab=vss}
N 720 1470 660 1470 {lab=dn_delay_b}
N 660 1470 660 1590 {lab=dn_delay_b}
N 660 1590 720 1590 {lab=dn_delay_b}
N 760 1500 760 1560 {lab=dn_switch_gate}
N 760 1530 1060 1530 {lab=dn_switch_gate}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 1470 0 0 {name=MPnordndump1 L=0.15 W=1.68 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dump on only while dn and the switch gate are low} 1290 1464 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 1570 0 0 {name=MPnordndump2 L=0.15 W=1.68 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dump on only while dn and the switch gate are low} 1290 1564 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1690 0 0 {name=MNnordndump1 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dump on only while dn and the switch gate are low} 1210 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 1690 0 0 {name=MNnordndump2 L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dump on only while dn and the switch gate are low} 1690 1684 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l74 lab=dn}
C {devices/lab_pin.sym} 1120 1690 0 0 {name=l75 lab=dn}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1140 1760 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1660 1760 0 1 {name=l78 lab=vss}
N 1140 1400 1200 1400 {lab=vdd}
N 1200 1400 1200 1440 {lab=vdd}
N 1200 1500 1200 1540 {lab=nor_dndump_mid}
N 1200 1600 1200 1660 {lab=dn_dump_gate}
N 1200 1630 1900 1630 {lab=dn_dump_gate}
N 1600 1630 1600 1660 {lab=dn_dump_gate}
N 1900 1630 1900 1570 {lab=dn_dump_gate}
N 1900 1570 2240 1570 {lab=dn_dump_gate}
N 1200 1720 1200 1760 {lab=vss}
N 1140 1760 1200 1760 {lab=vss}
N 1600 1720 1600 1760 {lab=vss}
N 1600 1760 1660 1760 {lab=vss}
N 1120 1470 1160 1470 {lab=dn}
N 1120 1690 1160 1690 {lab=dn}
N 1060 1530 1060 1800 {lab=dn_switch_gate}
N 1060 1570 1160 1570 {lab=dn_switch_gate}
N 1060 1800 2520 1800 {lab=dn_switch_gate}
N 1500 1800 1500 1690 {lab=dn_switch_gate}
N 1500 1690 1560 1690 {lab=dn_switch_gate}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 1570 0 0 {name=MNdownsource L=3 W=12 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 um long for output resistance} 2690 1564 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 1690 0 0 {name=MNdownswitch L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sized with the up switch for equal charge} 2690 1684 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 1570 0 0 {name=MNdowndump L=0.15 W=2.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, ends the tail} 2365 1564 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 1510 0 0 {name=l79 lab=nbias}
C {devices/lab_pin.sym} 2680 1760 0 1 {name=l80 lab=vss}
N 2600 1600 2600 1660 {lab=down_source}
N 2280 1600 2280 1640 {lab=down_source}
N 2280 1640 2600 1640 {lab=down_source}
N 2280 1540 2280 1510 {lab=nbias}
N 2280 1510 2500 1510 {lab=nbias}
N 2500 1510 2500 1570 {lab=nbias}
N 2500 1570 2560 1570 {lab=nbias}
N 2520 1800 2520 1690 {lab=dn_switch_gate}
N 2520 1690 2560 1690 {lab=dn_switch_gate}
N 2600 1720 2600 1760 {lab=vss}
N 2600 1760 2680 1760 {lab=vss}
T {Boost switches and control inverters} 100 1860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 280 2070 0 0 {name=MPboost L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 390 2064 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 280 2190 0 0 {name=MNboost L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 390 2184 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 2000 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 160 2260 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 400 2130 0 1 {name=l102 lab=boost_b}
N 160 2000 300 2000 {lab=vdd}
N 300 2000 300 2040 {lab=vdd}
N 160 2260 300 2260 {lab=vss}
N 300 2220 300 2260 {lab=vss}
N 100 2130 200 2130 {lab=boost}
N 260 2070 200 2070 {lab=boost}
N 200 2070 200 2190 {lab=boost}
N 200 2190 260 2190 {lab=boost}
N 300 2100 300 2160 {lab=boost_b}
N 300 2130 400 2130 {lab=boost_b}
C {sky130_fd_pr/pfet3_01v8.sym} 280 2470 0 0 {name=MPenable L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 390 2464 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 280 2590 0 0 {name=MNenable L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 390 2584 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 2400 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 160 2660 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 400 2530 0 1 {name=l105 lab=enable_b}
N 160 2400 300 2400 {lab=vdd}
N 300 2400 300 2440 {lab=vdd}
N 160 2660 300 2660 {lab=vss}
N 300 2620 300 2660 {lab=vss}
N 100 2530 200 2530 {lab=enable}
N 260 2470 200 2470 {lab=enable}
N 200 2470 200 2590 {lab=enable}
N 200 2590 260 2590 {lab=enable}
N 300 2500 300 2560 {lab=enable_b}
N 300 2530 400 2530 {lab=enable_b}
C {sky130_fd_pr/pfet3_01v8.sym} 880 2070 0 0 {name=MPnandup1 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up of the boost up gate} 990 2064 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 2190 0 0 {name=MNnandup1 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak stacked pull-down, sets the boost up delay} 990 2184 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 2290 0 0 {name=MNnandup2 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak stacked pull-down, sets the boost up delay} 990 2284 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 2070 0 0 {name=MPnandup2 L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up of the boost up gate} 1330 2064 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 2290 0 0 {name=l106 lab=boost}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l107 lab=boost}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 780 2360 0 0 {name=l109 lab=vss}
N 700 2130 800 2130 {lab=up}
N 800 2070 800 2190 {lab=up}
N 800 2070 860 2070 {lab=up}
N 800 2190 860 2190 {lab=up}
N 780 2000 1240 2000 {lab=vdd}
N 900 2000 900 2040 {lab=vdd}
N 1240 2000 1240 2040 {lab=vdd}
N 900 2100 900 2160 {lab=up_boost_b}
N 900 2220 900 2260 {lab=nand_mid}
N 900 2320 900 2360 {lab=vss}
N 780 2360 900 2360 {lab=vss}
N 900 2130 1600 2130 {lab=up_boost_b}
N 1240 2100 1240 2130 {lab=up_boost_b}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 2070 0 0 {name=MPinvup L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives dump gate only} 1790 2064 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 2190 0 0 {name=MNinvup L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives dump gate only} 1790 2184 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 2000 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1560 2260 0 0 {name=l111 lab=vss}
N 1560 2000 1700 2000 {lab=vdd}
N 1700 2000 1700 2040 {lab=vdd}
N 1560 2260 1700 2260 {lab=vss}
N 1700 2220 1700 2260 {lab=vss}
N 1660 2070 1600 2070 {lab=up_boost_b}
N 1600 2070 1600 2190 {lab=up_boost_b}
N 1600 2190 1660 2190 {lab=up_boost_b}
N 1480 2130 1480 1960 {lab=up_boost_b}
N 1480 1960 2460 1960 {lab=up_boost_b}
N 2460 1960 2460 2070 {lab=up_boost_b}
N 2460 2070 2560 2070 {lab=up_boost_b}
N 1700 2100 1700 2160 {lab=up_boost}
N 1700 2130 1900 2130 {lab=up_boost}
N 1900 2130 1900 2170 {lab=up_boost}
N 1900 2170 2060 2170 {lab=up_boost}
C {sky130_fd_pr/pfet3_01v8.sym} 2580 2070 0 0 {name=MPboostswitch L=0.15 W=10.5 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as its replica in the boost diode} 2690 2064 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2580 2170 0 0 {name=MPboostsource L=1 W=36 body=vdd nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1 um long, little channel charge to move} 2690 2164 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 2170 0 0 {name=MPboostdump L=0.15 W=1.26 body=vdd nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {returns to the normal line, holds the idle leg off} 2185 2164 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2680 2000 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 2100 2240 0 0 {name=l113 lab=pbias}
C {devices/lab_pin.sym} 2500 2170 0 0 {name=l114 lab=pbias_boost}
N 2600 2000 2680 2000 {lab=vdd}
N 2600 2000 2600 2040 {lab=vdd}
N 2600 2100 2600 2140 {lab=boost_up_source}
N 2100 2120 2600 2120 {lab=boost_up_source}
N 2100 2120 2100 2140 {lab=boost_up_source}
N 2100 2200 2100 2240 {lab=pbias}
N 2500 2170 2560 2170 {lab=pbias_boost}
N 2600 2200 2600 2540 {lab=out}
N 2600 2370 3000 2370 {lab=out}
N 3000 1370 3000 2370 {lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 880 2470 0 0 {name=MPnordn1 L=0.15 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong stacked pull-up, sets the boost down delay} 990 2464 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 2570 0 0 {name=MPnordn2 L=0.15 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong stacked pull-up, sets the boost down delay} 990 2564 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 2690 0 0 {name=MNnordn1 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down of the boost down gate} 910 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 2690 0 0 {name=MNnordn2 L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down of the boost down gate} 1330 2684 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 2470 0 0 {name=l115 lab=boost_b}
C {devices/lab_pin.sym} 1200 2690 0 0 {name=l116 lab=boost_b}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 780 2760 0 0 {name=l118 lab=vss}
N 780 2400 900 2400 {lab=vdd}
N 900 2400 900 2440 {lab=vdd}
N 900 2500 900 2540 {lab=nor_mid}
N 900 2600 900 2660 {lab=dn_boost}
N 900 2630 1600 2630 {lab=dn_boost}
N 1240 2630 1240 2660 {lab=dn_boost}
N 900 2720 900 2760 {lab=vss}
N 1240 2720 1240 2760 {lab=vss}
N 780 2760 1240 2760 {lab=vss}
N 700 2630 800 2630 {lab=dnb}
N 800 2570 800 2690 {lab=dnb}
N 800 2570 860 2570 {lab=dnb}
N 800 2690 860 2690 {lab=dnb}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 2570 0 0 {name=MPinvdn L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives dump gate only} 1790 2564 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 2690 0 0 {name=MNinvdn L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives dump gate only} 1790 2684 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 2500 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1560 2760 0 0 {name=l120 lab=vss}
N 1560 2500 1700 2500 {lab=vdd}
N 1700 2500 1700 2540 {lab=vdd}
N 1560 2760 1700 2760 {lab=vss}
N 1700 2720 1700 2760 {lab=vss}
N 1660 2570 1600 2570 {lab=dn_boost}
N 1600 2570 1600 2690 {lab=dn_boost}
N 1600 2690 1660 2690 {lab=dn_boost}
N 1480 2630 1480 2800 {lab=dn_boost}
N 1480 2800 2460 2800 {lab=dn_boost}
N 2460 2800 2460 2690 {lab=dn_boost}
N 2460 2690 2560 2690 {lab=dn_boost}
N 1700 2600 1700 2660 {lab=dn_boost_b}
N 1700 2630 1900 2630 {lab=dn_boost_b}
N 1900 2630 1900 2570 {lab=dn_boost_b}
N 1900 2570 2060 2570 {lab=dn_boost_b}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 2570 0 0 {name=MNboostsource L=1 W=12 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um long, little channel charge to move} 2690 2564 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 2690 0 0 {name=MNboostswitch L=0.15 W=15 body=vss nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as its replica in the boost diode} 2690 2684 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 2570 0 0 {name=MNboostdump L=0.15 W=1.26 body=vss nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {returns to the normal line, holds the idle leg off} 2185 2564 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 2500 0 0 {name=l121 lab=nbias}
C {devices/lab_pin.sym} 2500 2570 0 0 {name=l122 lab=nbias_boost}
C {devices/lab_pin.sym} 2680 2760 0 1 {name=l123 lab=vss}
N 2600 2600 2600 2660 {lab=boost_down_source}
N 2100 2600 2100 2640 {lab=boost_down_source}
N 2100 2640 2600 2640 {lab=boost_down_source}
N 2100 2540 2100 2500 {lab=nbias}
N 2500 2570 2560 2570 {lab=nbias_boost}
N 2600 2720 2600 2760 {lab=vss}
N 2600 2760 2680 2760 {lab=vss}

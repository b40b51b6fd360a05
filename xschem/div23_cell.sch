v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell} -160 -240 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -230 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -170 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -500 -140 0 0 {name=p4 lab=p}
C {devices/ipin.sym} -500 -110 0 0 {name=p5 lab=mod_in}
C {devices/ipin.sym} -500 -80 0 0 {name=p6 lab=ext}
C {devices/opin.sym} 1840 280 0 0 {name=p7 lab=out}
C {devices/opin.sym} 1840 1180 0 0 {name=p8 lab=mod_out}
T {Divide-by-two flop with swallow} -160 -80 0 0 0.3 0.3 {}
N -160 0 1520 0 {lab=vdd}
C {devices/lab_pin.sym} -160 0 0 0 {name=l1 lab=vdd}
N -160 600 1520 600 {lab=vss}
C {devices/lab_pin.sym} -160 600 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 290 0 0 {name=Mq1 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 30 312 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 290 0 0 {name=l3 lab=in}
C {sky130_fd_pr/pfet3_01v8.sym} 0 190 0 0 {name=Mq2 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 30 212 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 190 0 0 {name=l4 lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} 0 80 0 0 {name=Mq3 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 30 102 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 80 0 0 {name=l5 lab=mod_out}
C {sky130_fd_pr/pfet3_01v8.sym} 300 80 0 0 {name=Mq4 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 330 102 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 80 0 0 {name=l6 lab=p}
C {sky130_fd_pr/nfet3_01v8.sym} 0 420 0 0 {name=Mq15 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as strong as the swallow stack} 30 442 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 420 0 0 {name=l7 lab=qb}
C {sky130_fd_pr/nfet3_01v8.sym} 300 420 0 0 {name=Mq16 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, doubled for an even fall} 330 442 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 420 0 0 {name=l8 lab=mod_out}
C {sky130_fd_pr/nfet3_01v8.sym} 300 520 0 0 {name=Mq17 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, doubled for an even fall} 330 542 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 520 0 0 {name=l9 lab=p}
N 20 0 20 50 {lab=vdd}
N 320 0 320 50 {lab=vdd}
N 20 110 20 160 {lab=q_swallow}
N 20 130 320 130 {lab=q_swallow}
N 320 110 320 130 {lab=q_swallow}
N 20 220 20 260 {lab=q_top}
N 20 320 20 390 {lab=q_first}
N 20 350 320 350 {lab=q_first}
N 320 350 320 390 {lab=q_first}
N 320 450 320 490 {lab=q_pull}
N 20 450 20 600 {lab=vss}
N 320 550 320 600 {lab=vss}
N 320 350 580 350 {lab=q_first}
C {sky130_fd_pr/pfet3_01v8.sym} 600 210 0 0 {name=Mq5 L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within half a period} 630 232 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 210 0 0 {name=l10 lab=in}
C {sky130_fd_pr/nfet3_01v8.sym} 600 350 0 0 {name=Mq6 L=0.15 W=1.26 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate ahead of the output stage} 630 372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 440 0 0 {name=Mq7 L=0.15 W=1.26 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate ahead of the output stage} 630 462 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 440 0 0 {name=l11 lab=in}
N 620 0 620 180 {lab=vdd}
N 620 240 620 320 {lab=q_second}
N 620 380 620 410 {lab=q_tail}
N 620 470 620 600 {lab=vss}
N 620 280 830 280 {lab=q_second}
N 830 210 830 440 {lab=q_second}
N 830 210 880 210 {lab=q_second}
N 830 440 880 440 {lab=q_second}
C {sky130_fd_pr/pfet3_01v8.sym} 900 210 0 0 {name=Mq8 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output rise within a quarter period} 930 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 350 0 0 {name=Mq9 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weaker stack limits the evaluate glitch} 930 372 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 350 0 0 {name=l12 lab=in}
C {sky130_fd_pr/nfet3_01v8.sym} 900 440 0 0 {name=Mq10 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weaker stack limits the evaluate glitch} 930 462 0 0 0.2 0.2 {}
N 920 0 920 180 {lab=vdd}
N 920 240 920 320 {lab=qb}
N 920 380 920 410 {lab=q_foot}
N 920 470 920 600 {lab=vss}
N 920 280 1100 280 {lab=qb}
C {devices/lab_wire.sym} 1100 280 0 0 {name=l13 lab=qb}
N 1100 280 1260 280 {lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 210 0 0 {name=Mq11 L=0.15 W=2.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the next cell's eight clock gates} 1530 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 350 0 0 {name=Mq12 L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the next cell's eight clock gates} 1530 372 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 210 0 0 {name=Mq13 L=1.0 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long and weak, holds a stopped clock} 1270 232 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l14 lab=out}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 350 0 0 {name=Mq14 L=1.0 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long and weak, holds a stopped clock} 1270 372 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l15 lab=out}
N 1260 0 1260 180 {lab=vdd}
N 1260 240 1260 320 {lab=qb}
N 1260 380 1260 600 {lab=vss}
N 1260 280 1460 280 {lab=qb}
N 1460 210 1460 350 {lab=qb}
N 1460 210 1480 210 {lab=qb}
N 1460 350 1480 350 {lab=qb}
N 1520 0 1520 180 {lab=vdd}
N 1520 240 1520 320 {lab=out}
N 1520 380 1520 600 {lab=vss}
N 1520 280 1840 280 {lab=out}
T {End-of-cycle flop} -160 820 0 0 0.3 0.3 {}
N -160 900 1520 900 {lab=vdd}
C {devices/lab_pin.sym} -160 900 0 0 {name=l16 lab=vdd}
N -160 1500 1520 1500 {lab=vss}
C {devices/lab_pin.sym} -160 1500 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1190 0 0 {name=Mm1 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 30 1212 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1190 0 0 {name=l18 lab=in}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1030 0 0 {name=Mm2 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 30 1052 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l19 lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} 300 980 0 0 {name=Mm3 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 330 1002 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 980 0 0 {name=l20 lab=mod_in}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1080 0 0 {name=Mm4 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 330 1102 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l21 lab=ext}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1310 0 0 {name=Mm15 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two-stack pull-down} 30 1332 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1310 0 0 {name=l22 lab=qb}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1430 0 0 {name=Mm16 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two-stack pull-down} 30 1452 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1430 0 0 {name=l23 lab=mod_in}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1430 0 0 {name=Mm17 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two-stack pull-down} 330 1452 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l24 lab=ext}
N 20 900 20 1000 {lab=vdd}
N 320 900 320 950 {lab=vdd}
N 320 1010 320 1050 {lab=m_extend}
N 20 1060 20 1160 {lab=m_top}
N 20 1130 320 1130 {lab=m_top}
N 320 1110 320 1130 {lab=m_top}
N 20 1220 20 1280 {lab=m_first}
N 20 1250 580 1250 {lab=m_first}
N 20 1340 20 1400 {lab=m_pull}
N 20 1370 320 1370 {lab=m_pull}
N 320 1370 320 1400 {lab=m_pull}
N 20 1460 20 1500 {lab=vss}
N 320 1460 320 1500 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 600 1110 0 0 {name=Mm5 L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within half a period} 630 1132 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 1110 0 0 {name=l25 lab=in}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1250 0 0 {name=Mm6 L=0.15 W=1.26 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate ahead of the output stage} 630 1272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1340 0 0 {name=Mm7 L=0.15 W=1.26 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate ahead of the output stage} 630 1362 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 1340 0 0 {name=l26 lab=in}
N 620 900 620 1080 {lab=vdd}
N 620 1140 620 1220 {lab=m_second}
N 620 1280 620 1310 {lab=m_tail}
N 620 1370 620 1500 {lab=vss}
N 620 1180 830 1180 {lab=m_second}
N 830 1110 830 1340 {lab=m_second}
N 830 1110 880 1110 {lab=m_second}
N 830 1340 880 1340 {lab=m_second}
C {sky130_fd_pr/pfet3_01v8.sym} 900 1110 0 0 {name=Mm8 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output rise within a quarter period} 930 1132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1250 0 0 {name=Mm9 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weaker stack limits the evaluate glitch} 930 1272 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l27 lab=in}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1340 0 0 {name=Mm10 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weaker stack limits the evaluate glitch} 930 1362 0 0 0.2 0.2 {}
N 920 900 920 1080 {lab=vdd}
N 920 1140 920 1220 {lab=mb}
N 920 1280 920 1310 {lab=m_foot}
N 920 1370 920 1500 {lab=vss}
N 920 1180 1260 1180 {lab=mb}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 1110 0 0 {name=Mm11 L=0.15 W=2.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {swallow gate, previous cell and the control within a quarter period} 1530 1132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 1250 0 0 {name=Mm12 L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {swallow gate, previous cell and the control within a quarter period} 1530 1272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 1110 0 0 {name=Mm13 L=1.0 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long and weak, holds a stopped clock} 1270 1132 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1110 0 0 {name=l28 lab=mod_out}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1250 0 0 {name=Mm14 L=1.0 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long and weak, holds a stopped clock} 1270 1272 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l29 lab=mod_out}
N 1260 900 1260 1080 {lab=vdd}
N 1260 1140 1260 1220 {lab=mb}
N 1260 1280 1260 1500 {lab=vss}
N 1260 1180 1460 1180 {lab=mb}
N 1460 1110 1460 1250 {lab=mb}
N 1460 1110 1480 1110 {lab=mb}
N 1460 1250 1480 1250 {lab=mb}
N 1520 900 1520 1080 {lab=vdd}
N 1520 1140 1520 1220 {lab=mod_out}
N 1520 1280 1520 1500 {lab=vss}
N 1520 1180 1840 1180 {lab=mod_out}
T {Wire estimates} 380 -240 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 -150 0 0 {name=Cwire_in value=2f}
C {devices/lab_pin.sym} 400 -180 0 0 {name=lwire_in_a lab=in}
C {devices/lab_pin.sym} 400 -120 0 0 {name=lwire_in_b lab=vss}
T {wire estimate, clock line inside the cell, about 20 um} 420 -126 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -150 0 0 {name=Cwire_qb value=2f}
C {devices/lab_pin.sym} 800 -180 0 0 {name=lwire_qb_a lab=qb}
C {devices/lab_pin.sym} 800 -120 0 0 {name=lwire_qb_b lab=vss}
T {wire estimate, about 20 um} 820 -126 0 0 0.2 0.2 {}

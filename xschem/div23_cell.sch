v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -160 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -600 -140 0 0 {name=p4 lab=p}
C {devices/ipin.sym} -600 -120 0 0 {name=p5 lab=mod_in}
C {devices/ipin.sym} -600 -100 0 0 {name=p6 lab=ext}
C {devices/opin.sym} -600 -80 0 0 {name=p7 lab=out}
C {devices/opin.sym} -600 -60 0 0 {name=p8 lab=mod_out}
T {Divide-by-two flop with swallow} 0 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=Mq1 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 50 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=q_top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=q_first}
C {sky130_fd_pr/pfet3_01v8.sym} 520 0 0 0 {name=Mq2 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 570 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l4 lab=q_swallow}
C {devices/lab_pin.sym} 500 0 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} 540 30 0 0 {name=l6 lab=q_top}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 0 0 0 {name=Mq3 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 1090 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l8 lab=mod_out}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l9 lab=q_swallow}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 0 0 0 {name=Mq4 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 1610 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l12 lab=q_swallow}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 0 0 0 {name=Mq15 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as strong as the swallow stack} 2130 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l13 lab=q_first}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 0 0 0 {name=Mq16 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, doubled for an even fall} 2650 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l16 lab=q_first}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l17 lab=mod_out}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l18 lab=q_pull}
C {sky130_fd_pr/nfet3_01v8.sym} 0 320 0 0 {name=Mq17 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, doubled for an even fall} 50 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=q_pull}
C {devices/lab_pin.sym} -20 320 0 0 {name=l20 lab=p}
C {devices/lab_pin.sym} 20 350 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 520 320 0 0 {name=Mq5 L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within half a period} 570 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 290 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 500 320 0 0 {name=l23 lab=in}
C {devices/lab_pin.sym} 540 350 0 0 {name=l24 lab=q_second}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 320 0 0 {name=Mq6 L=0.15 W=1.26 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate ahead of the output stage} 1090 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l25 lab=q_second}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l26 lab=q_first}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l27 lab=q_tail}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 320 0 0 {name=Mq7 L=0.15 W=1.26 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate ahead of the output stage} 1610 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l28 lab=q_tail}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l29 lab=in}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 320 0 0 {name=Mq8 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output rise within a quarter period} 2130 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l32 lab=q_second}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l33 lab=qb}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 320 0 0 {name=Mq9 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weaker stack limits the evaluate glitch} 2650 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 290 0 0 {name=l34 lab=qb}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l35 lab=in}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l36 lab=q_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 0 640 0 0 {name=Mq10 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weaker stack limits the evaluate glitch} 50 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 610 0 0 {name=l37 lab=q_foot}
C {devices/lab_pin.sym} -20 640 0 0 {name=l38 lab=q_second}
C {devices/lab_pin.sym} 20 670 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 520 640 0 0 {name=Mq11 L=0.15 W=2.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the next cell's eight clock gates} 570 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 610 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 500 640 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 540 670 0 0 {name=l42 lab=out}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 640 0 0 {name=Mq12 L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the next cell's eight clock gates} 1090 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l44 lab=qb}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 640 0 0 {name=Mq13 L=1.0 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long and weak, holds a stopped clock} 1610 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 1580 670 0 0 {name=l48 lab=qb}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 640 0 0 {name=Mq14 L=1.0 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long and weak, holds a stopped clock} 2130 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 610 0 0 {name=l49 lab=qb}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l51 lab=vss}
T {End-of-cycle flop} 0 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 960 0 0 {name=Mm1 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 50 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 930 0 0 {name=l52 lab=m_top}
C {devices/lab_pin.sym} -20 960 0 0 {name=l53 lab=in}
C {devices/lab_pin.sym} 20 990 0 0 {name=l54 lab=m_first}
C {sky130_fd_pr/pfet3_01v8.sym} 520 960 0 0 {name=Mm2 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 570 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 930 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 500 960 0 0 {name=l56 lab=qb}
C {devices/lab_pin.sym} 540 990 0 0 {name=l57 lab=m_top}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 960 0 0 {name=Mm3 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 1090 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l59 lab=mod_in}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l60 lab=m_extend}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 960 0 0 {name=Mm4 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three-stack pull-up in half a period} 1610 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l61 lab=m_extend}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l62 lab=ext}
C {devices/lab_pin.sym} 1580 990 0 0 {name=l63 lab=m_top}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 960 0 0 {name=Mm15 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two-stack pull-down} 2130 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l64 lab=m_first}
C {devices/lab_pin.sym} 2060 960 0 0 {name=l65 lab=qb}
C {devices/lab_pin.sym} 2100 990 0 0 {name=l66 lab=m_pull}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 960 0 0 {name=Mm16 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two-stack pull-down} 2650 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l67 lab=m_pull}
C {devices/lab_pin.sym} 2580 960 0 0 {name=l68 lab=mod_in}
C {devices/lab_pin.sym} 2620 990 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1280 0 0 {name=Mm17 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two-stack pull-down} 50 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l70 lab=m_pull}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l71 lab=ext}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 520 1280 0 0 {name=Mm5 L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within half a period} 570 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l74 lab=in}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l75 lab=m_second}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 1280 0 0 {name=Mm6 L=0.15 W=1.26 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate ahead of the output stage} 1090 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l76 lab=m_second}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l77 lab=m_first}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l78 lab=m_tail}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 1280 0 0 {name=Mm7 L=0.15 W=1.26 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast evaluate ahead of the output stage} 1610 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l79 lab=m_tail}
C {devices/lab_pin.sym} 1540 1280 0 0 {name=l80 lab=in}
C {devices/lab_pin.sym} 1580 1310 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 1280 0 0 {name=Mm8 L=0.15 W=1.26 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output rise within a quarter period} 2130 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2060 1280 0 0 {name=l83 lab=m_second}
C {devices/lab_pin.sym} 2100 1310 0 0 {name=l84 lab=mb}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 1280 0 0 {name=Mm9 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weaker stack limits the evaluate glitch} 2650 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1250 0 0 {name=l85 lab=mb}
C {devices/lab_pin.sym} 2580 1280 0 0 {name=l86 lab=in}
C {devices/lab_pin.sym} 2620 1310 0 0 {name=l87 lab=m_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1600 0 0 {name=Mm10 L=0.15 W=0.84 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weaker stack limits the evaluate glitch} 50 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l88 lab=m_foot}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l89 lab=m_second}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 520 1600 0 0 {name=Mm11 L=0.15 W=2.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {swallow gate, previous cell and the control within a quarter period} 570 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l92 lab=mb}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l93 lab=mod_out}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 1600 0 0 {name=Mm12 L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {swallow gate, previous cell and the control within a quarter period} 1090 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l94 lab=mod_out}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l95 lab=mb}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 1600 0 0 {name=Mm13 L=1.0 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long and weak, holds a stopped clock} 1610 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l98 lab=mod_out}
C {devices/lab_pin.sym} 1580 1630 0 0 {name=l99 lab=mb}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 1600 0 0 {name=Mm14 L=1.0 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long and weak, holds a stopped clock} 2130 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l100 lab=mb}
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l101 lab=mod_out}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l102 lab=vss}
T {Wire estimates} 2920 -280 0 0 0.3 0.3 {}
C {devices/capa.sym} 2920 -200 0 0 {name=Cwire_in value=2f}
C {devices/lab_pin.sym} 2920 -230 0 0 {name=lwire_in_a lab=in}
C {devices/lab_pin.sym} 2920 -170 0 0 {name=lwire_in_b lab=vss}
T {wire estimate, clock line inside the cell, about 20 um} 2950 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2920 -80 0 0 {name=Cwire_qb value=2f}
C {devices/lab_pin.sym} 2920 -110 0 0 {name=lwire_qb_a lab=qb}
C {devices/lab_pin.sym} 2920 -50 0 0 {name=lwire_qb_b lab=vss}
T {wire estimate, about 20 um} 2950 -90 0 0 0.2 0.2 {}

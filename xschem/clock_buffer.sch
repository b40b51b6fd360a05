v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer with gated core branch} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=out_enable}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=enable}
C {devices/opin.sym} -400 -100 0 0 {name=p5 lab=clk_out}
C {devices/opin.sym} -400 -80 0 0 {name=p6 lab=div_in}
T {Level restoring input and divider branch} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=MPRestore L=0.15 W=1.7 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.8x nmos, trip at mid-rail} 40 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=in_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 320 0 0 0 {name=MNRestore L=0.15 W=0.6 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, 2.8 fF on the ring} 360 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l4 lab=in_bar}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 640 0 0 0 {name=MPClock L=0.15 W=2.8 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.3x nmos, even edges} 680 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=in_bar}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=clock}
C {sky130_fd_pr/nfet3_01v8.sym} 960 0 0 0 {name=MNClock L=0.15 W=1.2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives nand, latch and flops} 1000 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l10 lab=clock}
C {devices/lab_pin.sym} 940 0 0 0 {name=l11 lab=in_bar}
C {devices/lab_pin.sym} 980 30 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 0 0 0 {name=MPDivider L=0.15 W=2.4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.4x nmos, even edges} 1320 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 lab=in_bar}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l15 lab=div_in}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 0 0 0 {name=MNDivider L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 fF divider load} 1640 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l16 lab=div_in}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=in_bar}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 0 0 0 {name=MPClockBar L=0.15 W=1.4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.3x nmos, even edges} 1960 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 lab=clock}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l21 lab=clock_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 0 0 0 {name=MNClockBar L=0.15 W=0.6 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten pass gates of load} 2280 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l22 lab=clock_bar}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l23 lab=clock}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l24 lab=vss}
T {First retiming flop, rising edge} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 240 0 0 {name=MPFirstMasterPass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 40 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=out_enable}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 lab=clock}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=first_master}
C {sky130_fd_pr/nfet3_01v8.sym} 320 240 0 0 {name=MNFirstMasterPass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 360 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 210 0 0 {name=l28 lab=first_master}
C {devices/lab_pin.sym} 300 240 0 0 {name=l29 lab=clock_bar}
C {devices/lab_pin.sym} 340 270 0 0 {name=l30 lab=out_enable}
C {sky130_fd_pr/pfet3_01v8.sym} 640 240 0 0 {name=MPFirstMaster L=0.15 W=1.1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.2x nmos, even edges} 680 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 210 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 240 0 0 {name=l32 lab=first_master}
C {devices/lab_pin.sym} 660 270 0 0 {name=l33 lab=first_master_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 960 240 0 0 {name=MNFirstMaster L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2x for the reset stack} 1000 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 210 0 0 {name=l34 lab=first_master_bar}
C {devices/lab_pin.sym} 940 240 0 0 {name=l35 lab=first_master}
C {devices/lab_pin.sym} 980 270 0 0 {name=l36 lab=first_master_reset}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 240 0 0 {name=MPFirstMasterKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1320 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l38 lab=first_master_bar}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l39 lab=first_master_keep}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 240 0 0 {name=MNFirstMasterKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1640 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l40 lab=first_master_keep}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l41 lab=first_master_bar}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 240 0 0 {name=MPFirstMasterHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1960 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l43 lab=first_master_keep}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l44 lab=clock_bar}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l45 lab=first_master}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 240 0 0 {name=MNFirstMasterHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 2280 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 210 0 0 {name=l46 lab=first_master}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l47 lab=clock}
C {devices/lab_pin.sym} 2260 270 0 0 {name=l48 lab=first_master_keep}
C {sky130_fd_pr/pfet3_01v8.sym} 0 480 0 0 {name=MPFirstSlavePass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 40 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=first_master_bar}
C {devices/lab_pin.sym} -20 480 0 0 {name=l50 lab=clock_bar}
C {devices/lab_pin.sym} 20 510 0 0 {name=l51 lab=first_slave}
C {sky130_fd_pr/nfet3_01v8.sym} 320 480 0 0 {name=MNFirstSlavePass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 360 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 450 0 0 {name=l52 lab=first_slave}
C {devices/lab_pin.sym} 300 480 0 0 {name=l53 lab=clock}
C {devices/lab_pin.sym} 340 510 0 0 {name=l54 lab=first_master_bar}
C {sky130_fd_pr/pfet3_01v8.sym} 640 480 0 0 {name=MPFirstSlave L=0.15 W=2.2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x for the reset stack} 680 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 450 0 0 {name=l55 lab=first_slave_reset}
C {devices/lab_pin.sym} 620 480 0 0 {name=l56 lab=first_slave}
C {devices/lab_pin.sym} 660 510 0 0 {name=l57 lab=first_q}
C {sky130_fd_pr/nfet3_01v8.sym} 960 480 0 0 {name=MNFirstSlave L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives one pass gate} 1000 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 450 0 0 {name=l58 lab=first_q}
C {devices/lab_pin.sym} 940 480 0 0 {name=l59 lab=first_slave}
C {devices/lab_pin.sym} 980 510 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 480 0 0 {name=MPFirstSlaveKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1320 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l62 lab=first_q}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l63 lab=first_slave_keep}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 480 0 0 {name=MNFirstSlaveKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1640 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l64 lab=first_slave_keep}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l65 lab=first_q}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 480 0 0 {name=MPFirstSlaveHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1960 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l67 lab=first_slave_keep}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l68 lab=clock}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l69 lab=first_slave}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 480 0 0 {name=MNFirstSlaveHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 2280 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 450 0 0 {name=l70 lab=first_slave}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l71 lab=clock_bar}
C {devices/lab_pin.sym} 2260 510 0 0 {name=l72 lab=first_slave_keep}
T {Second retiming flop, rising edge} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 720 0 0 {name=MPSecondMasterPass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 40 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 690 0 0 {name=l73 lab=first_q}
C {devices/lab_pin.sym} -20 720 0 0 {name=l74 lab=clock}
C {devices/lab_pin.sym} 20 750 0 0 {name=l75 lab=second_master}
C {sky130_fd_pr/nfet3_01v8.sym} 320 720 0 0 {name=MNSecondMasterPass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 360 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 690 0 0 {name=l76 lab=second_master}
C {devices/lab_pin.sym} 300 720 0 0 {name=l77 lab=clock_bar}
C {devices/lab_pin.sym} 340 750 0 0 {name=l78 lab=first_q}
C {sky130_fd_pr/pfet3_01v8.sym} 640 720 0 0 {name=MPSecondMaster L=0.15 W=1.1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.2x nmos, even edges} 680 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 690 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 620 720 0 0 {name=l80 lab=second_master}
C {devices/lab_pin.sym} 660 750 0 0 {name=l81 lab=second_master_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 960 720 0 0 {name=MNSecondMaster L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2x for the reset stack} 1000 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 690 0 0 {name=l82 lab=second_master_bar}
C {devices/lab_pin.sym} 940 720 0 0 {name=l83 lab=second_master}
C {devices/lab_pin.sym} 980 750 0 0 {name=l84 lab=second_master_reset}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 720 0 0 {name=MPSecondMasterKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1320 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l86 lab=second_master_bar}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l87 lab=second_master_keep}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 720 0 0 {name=MNSecondMasterKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1640 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l88 lab=second_master_keep}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l89 lab=second_master_bar}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 720 0 0 {name=MPSecondMasterHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1960 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 690 0 0 {name=l91 lab=second_master_keep}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l92 lab=clock_bar}
C {devices/lab_pin.sym} 1940 750 0 0 {name=l93 lab=second_master}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 720 0 0 {name=MNSecondMasterHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 2280 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 690 0 0 {name=l94 lab=second_master}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l95 lab=clock}
C {devices/lab_pin.sym} 2260 750 0 0 {name=l96 lab=second_master_keep}
C {sky130_fd_pr/pfet3_01v8.sym} 0 960 0 0 {name=MPSecondSlavePass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 40 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=second_master_bar}
C {devices/lab_pin.sym} -20 960 0 0 {name=l98 lab=clock_bar}
C {devices/lab_pin.sym} 20 990 0 0 {name=l99 lab=second_slave}
C {sky130_fd_pr/nfet3_01v8.sym} 320 960 0 0 {name=MNSecondSlavePass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 360 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 930 0 0 {name=l100 lab=second_slave}
C {devices/lab_pin.sym} 300 960 0 0 {name=l101 lab=clock}
C {devices/lab_pin.sym} 340 990 0 0 {name=l102 lab=second_master_bar}
C {sky130_fd_pr/pfet3_01v8.sym} 640 960 0 0 {name=MPSecondSlave L=0.15 W=2.2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x for the reset stack} 680 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 930 0 0 {name=l103 lab=second_slave_reset}
C {devices/lab_pin.sym} 620 960 0 0 {name=l104 lab=second_slave}
C {devices/lab_pin.sym} 660 990 0 0 {name=l105 lab=second_q}
C {sky130_fd_pr/nfet3_01v8.sym} 960 960 0 0 {name=MNSecondSlave L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives one pass gate} 1000 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 930 0 0 {name=l106 lab=second_q}
C {devices/lab_pin.sym} 940 960 0 0 {name=l107 lab=second_slave}
C {devices/lab_pin.sym} 980 990 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 960 0 0 {name=MPSecondSlaveKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1320 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l110 lab=second_q}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l111 lab=second_slave_keep}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 960 0 0 {name=MNSecondSlaveKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1640 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l112 lab=second_slave_keep}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l113 lab=second_q}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 960 0 0 {name=MPSecondSlaveHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1960 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 930 0 0 {name=l115 lab=second_slave_keep}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l116 lab=clock}
C {devices/lab_pin.sym} 1940 990 0 0 {name=l117 lab=second_slave}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 960 0 0 {name=MNSecondSlaveHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 2280 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 930 0 0 {name=l118 lab=second_slave}
C {devices/lab_pin.sym} 2220 960 0 0 {name=l119 lab=clock_bar}
C {devices/lab_pin.sym} 2260 990 0 0 {name=l120 lab=second_slave_keep}
T {Gate latch, transparent while clock is low} -40 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1200 0 0 {name=MPGatePass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 40 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l121 lab=second_q}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=clock}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l123 lab=gate_store}
C {sky130_fd_pr/nfet3_01v8.sym} 320 1200 0 0 {name=MNGatePass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 360 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l124 lab=gate_store}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l125 lab=clock_bar}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l126 lab=second_q}
C {sky130_fd_pr/pfet3_01v8.sym} 640 1200 0 0 {name=MPGate L=0.15 W=1.1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.2x nmos, even edges} 680 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l128 lab=gate_store}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l129 lab=gate_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 960 1200 0 0 {name=MNGate L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2x for the reset stack} 1000 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l130 lab=gate_bar}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l131 lab=gate_store}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l132 lab=gate_reset}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 1200 0 0 {name=MPGateKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1320 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l134 lab=gate_bar}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l135 lab=gate_keep}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1200 0 0 {name=MNGateKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1640 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l136 lab=gate_keep}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l137 lab=gate_bar}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 1200 0 0 {name=MPGateHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1960 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 1170 0 0 {name=l139 lab=gate_keep}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l140 lab=clock_bar}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l141 lab=gate_store}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 1200 0 0 {name=MNGateHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 2280 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 1170 0 0 {name=l142 lab=gate_store}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l143 lab=clock}
C {devices/lab_pin.sym} 2260 1230 0 0 {name=l144 lab=gate_keep}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1440 0 0 {name=MPGateEnable L=0.15 W=1.1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.2x nmos, even edges} 40 1370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l146 lab=gate_bar}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l147 lab=gate_enable}
C {sky130_fd_pr/nfet3_01v8.sym} 320 1440 0 0 {name=MNGateEnable L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives one nand input} 360 1370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1410 0 0 {name=l148 lab=gate_enable}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l149 lab=gate_bar}
C {devices/lab_pin.sym} 340 1470 0 0 {name=l150 lab=vss}
T {Nand of clock and latched enable} -40 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1680 0 0 {name=MPNandClock L=0.15 W=1.6 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one pull-up, equal to the stack} 40 1610 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l152 lab=clock}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l153 lab=gated_bar}
C {sky130_fd_pr/pfet3_01v8.sym} 320 1680 0 0 {name=MPNandEnable L=0.15 W=1.6 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one pull-up, equal to the stack} 360 1610 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1650 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l155 lab=gate_enable}
C {devices/lab_pin.sym} 340 1710 0 0 {name=l156 lab=gated_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1680 0 0 {name=MNNandClock L=0.15 W=1.6 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock next to the output, 2x for the stack} 680 1610 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1650 0 0 {name=l157 lab=gated_bar}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l158 lab=clock}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l159 lab=nand_stack}
C {sky130_fd_pr/nfet3_01v8.sym} 960 1680 0 0 {name=MNNandEnable L=0.15 W=1.6 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow input at the bottom, 2x for the stack} 1000 1610 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l160 lab=nand_stack}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l161 lab=gate_enable}
C {devices/lab_pin.sym} 980 1710 0 0 {name=l162 lab=vss}
T {Output driver} -40 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1920 0 0 {name=MPDriveFirst L=0.15 W=2.4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.4x nmos, even edges} 40 1850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l164 lab=gated_bar}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l165 lab=gated}
C {sky130_fd_pr/nfet3_01v8.sym} 320 1920 0 0 {name=MNDriveFirst L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper of 3, light on the nand} 360 1850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1890 0 0 {name=l166 lab=gated}
C {devices/lab_pin.sym} 300 1920 0 0 {name=l167 lab=gated_bar}
C {devices/lab_pin.sym} 340 1950 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 640 1920 0 0 {name=MPDriveSecond L=0.15 W=7.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5x nmos, even edges} 680 1850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1890 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l170 lab=gated}
C {devices/lab_pin.sym} 660 1950 0 0 {name=l171 lab=gated_drive_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 960 1920 0 0 {name=MNDriveSecond L=0.15 W=3.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper of 3} 1000 1850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1890 0 0 {name=l172 lab=gated_drive_bar}
C {devices/lab_pin.sym} 940 1920 0 0 {name=l173 lab=gated}
C {devices/lab_pin.sym} 980 1950 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 1920 0 0 {name=MPOutput L=0.15 W=19.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5x nmos, even edges} 1320 1850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 1890 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1260 1920 0 0 {name=l176 lab=gated_drive_bar}
C {devices/lab_pin.sym} 1300 1950 0 0 {name=l177 lab=clk_out}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1920 0 0 {name=MNOutput L=0.15 W=7.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {160 fF of spine in 100 ps} 1640 1850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1890 0 0 {name=l178 lab=clk_out}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l179 lab=gated_drive_bar}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 240 0 0 {name=MPFirstMasterReset L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset pull-up, static} 2600 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 210 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2540 240 0 0 {name=l182 lab=enable}
C {devices/lab_pin.sym} 2580 270 0 0 {name=l183 lab=first_master_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 240 0 0 {name=MNFirstMasterReset L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in the stack, equal width} 2920 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2900 210 0 0 {name=l184 lab=first_master_reset}
C {devices/lab_pin.sym} 2860 240 0 0 {name=l185 lab=enable}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 720 0 0 {name=MPSecondMasterReset L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset pull-up, static} 2600 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 690 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2540 720 0 0 {name=l188 lab=enable}
C {devices/lab_pin.sym} 2580 750 0 0 {name=l189 lab=second_master_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 720 0 0 {name=MNSecondMasterReset L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in the stack, equal width} 2920 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2900 690 0 0 {name=l190 lab=second_master_reset}
C {devices/lab_pin.sym} 2860 720 0 0 {name=l191 lab=enable}
C {devices/lab_pin.sym} 2900 750 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 1200 0 0 {name=MPGateReset L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset pull-up, static} 2600 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 1170 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2540 1200 0 0 {name=l194 lab=enable}
C {devices/lab_pin.sym} 2580 1230 0 0 {name=l195 lab=gate_bar}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 1200 0 0 {name=MNGateReset L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in the stack, equal width} 2920 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2900 1170 0 0 {name=l196 lab=gate_reset}
C {devices/lab_pin.sym} 2860 1200 0 0 {name=l197 lab=enable}
C {devices/lab_pin.sym} 2900 1230 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 480 0 0 {name=MPFirstSlaveReset L=0.15 W=2.2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {in the stack, equal width} 2600 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2540 480 0 0 {name=l200 lab=reset}
C {devices/lab_pin.sym} 2580 510 0 0 {name=l201 lab=first_slave_reset}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 480 0 0 {name=MNFirstSlaveReset L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset pull-down, static} 2920 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2900 450 0 0 {name=l202 lab=first_q}
C {devices/lab_pin.sym} 2860 480 0 0 {name=l203 lab=reset}
C {devices/lab_pin.sym} 2900 510 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 960 0 0 {name=MPSecondSlaveReset L=0.15 W=2.2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {in the stack, equal width} 2600 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 930 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2540 960 0 0 {name=l206 lab=reset}
C {devices/lab_pin.sym} 2580 990 0 0 {name=l207 lab=second_slave_reset}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 960 0 0 {name=MNSecondSlaveReset L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset pull-down, static} 2920 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2900 930 0 0 {name=l208 lab=second_q}
C {devices/lab_pin.sym} 2860 960 0 0 {name=l209 lab=reset}
C {devices/lab_pin.sym} 2900 990 0 0 {name=l210 lab=vss}
T {Reset while enable is low} 600 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 1440 0 0 {name=MPReset L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x nmos, static} 680 1370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1410 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l212 lab=enable}
C {devices/lab_pin.sym} 660 1470 0 0 {name=l213 lab=reset}
C {sky130_fd_pr/nfet3_01v8.sym} 960 1440 0 0 {name=MNReset L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, a static line} 1000 1370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1410 0 0 {name=l214 lab=reset}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l215 lab=enable}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l216 lab=vss}
T {Wire estimates} 2560 -280 0 0 0.3 0.3 {}
C {devices/capa.sym} 2560 -200 0 0 {name=Cwire_clock value=4f}
C {devices/lab_pin.sym} 2560 -230 0 0 {name=lwire_clock_a lab=clock}
C {devices/lab_pin.sym} 2560 -170 0 0 {name=lwire_clock_b lab=vss}
T {wire estimate, clock line to the flops and gate, about 40 um} 2590 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 -80 0 0 {name=Cwire_clock_bar value=3f}
C {devices/lab_pin.sym} 2560 -110 0 0 {name=lwire_clock_bar_a lab=clock_bar}
C {devices/lab_pin.sym} 2560 -50 0 0 {name=lwire_clock_bar_b lab=vss}
T {wire estimate, about 30 um} 2590 -90 0 0 0.2 0.2 {}

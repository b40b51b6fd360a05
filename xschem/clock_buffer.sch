v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer with gated core branch} 0 -250 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -100 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 220 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 20 60 0 0 {name=p3 lab=in}
C {devices/ipin.sym} 40 1020 0 0 {name=p4 lab=out_enable}
C {devices/ipin.sym} 700 480 0 0 {name=p7 lab=enable}
C {devices/opin.sym} 2360 2420 0 0 {name=p5 lab=clk_out}
C {devices/opin.sym} 460 480 0 0 {name=p6 lab=div_in}
T {Level restoring input and divider branch} 0 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 0 0 0 {name=MPRestore L=0.15 W=1.7 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.8x nmos, trip at mid-rail} 130 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 120 0 0 {name=MNRestore L=0.15 W=0.6 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, 2.8 fF on the ring} 130 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 340 0 0 0 {name=MPClock L=0.15 W=2.8 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.3x nmos, even edges} 370 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 120 0 0 {name=MNClock L=0.15 W=1.2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives nand, latch and flops} 370 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 340 420 0 0 {name=MPDivider L=0.15 W=2.4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.4x nmos, even edges} 370 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 540 0 0 {name=MNDivider L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 fF divider load} 370 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 620 0 0 0 {name=MPClockBar L=0.15 W=1.4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.3x nmos, even edges} 650 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 620 120 0 0 {name=MNClockBar L=0.15 W=0.6 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten pass gates of load} 650 150 0 0 0.15 0.15 {}
N 20 60 80 60 {lab=in}
N 80 0 80 120 {lab=in}
N 120 30 120 90 {lab=in_bar}
N 120 60 320 60 {lab=in_bar}
N 220 60 220 480 {lab=in_bar}
N 320 0 320 120 {lab=in_bar}
N 360 30 360 90 {lab=clock}
N 360 60 600 60 {lab=clock}
N 520 60 520 20 {lab=clock}
N 600 0 600 120 {lab=clock}
N 640 30 640 90 {lab=clock_bar}
N 640 60 760 60 {lab=clock_bar}
N 60 -100 640 -100 {lab=vdd}
N 120 -30 120 -100 {lab=vdd}
N 360 -30 360 -100 {lab=vdd}
N 640 -30 640 -100 {lab=vdd}
N 60 220 120 220 {lab=vss}
N 120 150 120 220 {lab=vss}
N 280 220 640 220 {lab=vss}
N 360 150 360 220 {lab=vss}
N 640 150 640 220 {lab=vss}
C {devices/lab_pin.sym} 280 220 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 520 20 0 1 {name=l4 lab=clock}
C {devices/lab_pin.sym} 760 60 0 1 {name=l5 lab=clock_bar}
N 220 480 320 480 {lab=in_bar}
N 320 420 320 540 {lab=in_bar}
N 360 450 360 510 {lab=div_in}
N 360 480 460 480 {lab=div_in}
N 280 320 360 320 {lab=vdd}
N 360 390 360 320 {lab=vdd}
N 280 640 360 640 {lab=vss}
N 360 570 360 640 {lab=vss}
C {devices/lab_pin.sym} 280 320 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 640 0 0 {name=l7 lab=vss}
T {Reset while enable is low} 640 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 420 0 0 {name=MPReset L=0.15 W=0.84 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x nmos, static} 830 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 540 0 0 {name=MNReset L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, a static line} 830 570 0 0 0.15 0.15 {}
N 700 480 780 480 {lab=enable}
N 780 420 780 540 {lab=enable}
N 820 450 820 510 {lab=reset}
N 820 480 900 480 {lab=reset}
N 760 320 820 320 {lab=vdd}
N 820 390 820 320 {lab=vdd}
N 760 640 820 640 {lab=vss}
N 820 570 820 640 {lab=vss}
C {devices/lab_pin.sym} 760 320 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 760 640 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 900 480 0 1 {name=l10 lab=reset}
T {Wire estimates} 1060 -270 0 0 0.3 0.3 {}
C {devices/capa.sym} 1120 -170 0 0 {name=Cwire_clock value=4f}
T {wire estimate, clock line to the flops and gate, about 40 um} 1230 -180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 30 0 0 {name=Cwire_clock_bar value=3f}
T {wire estimate, about 30 um} 1230 20 0 0 0.2 0.2 {}
N 1120 -200 1120 -230 {lab=clock}
N 1120 -140 1120 -110 {lab=vss}
N 1120 0 1120 -30 {lab=clock_bar}
N 1120 60 1120 90 {lab=vss}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l11 lab=clock}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l13 lab=clock_bar}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l14 lab=vss}
T {First retiming flop, rising edge} 80 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 140 900 3 1 {name=MPFirstMasterPass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 150 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 140 1140 1 1 {name=MNFirstMasterPass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 60 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 360 960 0 0 {name=MPFirstMaster L=0.15 W=1.1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.2x nmos, even edges} 390 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 360 1080 0 0 {name=MNFirstMaster L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2x for the reset stack} 390 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 360 1170 0 0 {name=MNFirstMasterReset L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in the stack, equal width} 390 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 960 0 0 {name=MPFirstMasterReset L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset pull-up, static} 590 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 840 960 0 0 {name=MPFirstMasterKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 870 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 840 1080 0 0 {name=MNFirstMasterKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 870 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 900 3 1 {name=MPFirstMasterHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1030 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 1140 1 1 {name=MNFirstMasterHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 940 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 900 3 1 {name=MPFirstSlavePass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1270 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 1140 1 1 {name=MNFirstSlavePass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 1180 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 870 0 0 {name=MPFirstSlaveReset L=0.15 W=2.2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {in the stack, equal width} 1510 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 960 0 0 {name=MPFirstSlave L=0.15 W=2.2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x for the reset stack} 1510 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 1080 0 0 {name=MNFirstSlave L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives one pass gate} 1510 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 1080 0 0 {name=MNFirstSlaveReset L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset pull-down, static} 1710 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 960 0 0 {name=MPFirstSlaveKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1990 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 1080 0 0 {name=MNFirstSlaveKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1990 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 900 3 1 {name=MPFirstSlaveHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 2150 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 1140 1 1 {name=MNFirstSlaveHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 2060 1205 0 0 0.15 0.15 {}
N 40 1020 110 1020 {lab=out_enable}
N 110 920 110 1120 {lab=out_enable}
N 170 920 170 1120 {lab=first_master}
N 140 880 140 850 {lab=clock}
N 140 1160 140 1190 {lab=clock_bar}
N 170 1020 340 1020 {lab=first_master}
N 340 960 340 1080 {lab=first_master}
N 380 990 380 1050 {lab=first_master_bar}
N 380 1110 380 1140 {lab=first_master_reset}
N 340 1170 310 1170 {lab=enable}
N 580 990 580 1020 {lab=first_master_bar}
N 380 1020 820 1020 {lab=first_master_bar}
N 820 960 820 1080 {lab=first_master_bar}
N 860 990 860 1050 {lab=first_master_keep}
N 860 1020 990 1020 {lab=first_master_keep}
N 990 920 990 1120 {lab=first_master_keep}
N 1050 920 1050 1120 {lab=first_master}
N 1020 880 1020 850 {lab=clock_bar}
N 1020 1160 1020 1190 {lab=clock}
N 1050 1020 1120 1020 {lab=first_master}
N 1120 1020 1120 760 {lab=first_master}
N 1120 760 260 760 {lab=first_master}
N 260 760 260 1020 {lab=first_master}
N 680 1020 680 1280 {lab=first_master_bar}
N 680 1280 1160 1280 {lab=first_master_bar}
N 1160 1280 1160 1020 {lab=first_master_bar}
N 1160 1020 1230 1020 {lab=first_master_bar}
N 1230 920 1230 1120 {lab=first_master_bar}
N 1290 920 1290 1120 {lab=first_slave}
N 1260 880 1260 850 {lab=clock_bar}
N 1260 1160 1260 1190 {lab=clock}
N 1290 1020 1460 1020 {lab=first_slave}
N 1460 960 1460 1080 {lab=first_slave}
N 1500 900 1500 930 {lab=first_slave_reset}
N 1500 990 1500 1050 {lab=first_q}
N 1700 1050 1700 1020 {lab=first_q}
N 1500 1020 1940 1020 {lab=first_q}
N 1940 960 1940 1080 {lab=first_q}
N 1980 990 1980 1050 {lab=first_slave_keep}
N 1980 1020 2110 1020 {lab=first_slave_keep}
N 2110 920 2110 1120 {lab=first_slave_keep}
N 2170 920 2170 1120 {lab=first_slave}
N 2140 880 2140 850 {lab=clock}
N 2140 1160 2140 1190 {lab=clock_bar}
N 2170 1020 2240 1020 {lab=first_slave}
N 2240 1020 2240 760 {lab=first_slave}
N 2240 760 1380 760 {lab=first_slave}
N 1380 760 1380 1020 {lab=first_slave}
N 1800 1020 1800 1320 {lab=first_q}
N 1800 1320 40 1320 {lab=first_q}
N 40 1320 40 1720 {lab=first_q}
N 320 800 580 800 {lab=vdd}
N 380 930 380 800 {lab=vdd}
N 580 930 580 800 {lab=vdd}
N 320 1240 380 1240 {lab=vss}
N 380 1200 380 1240 {lab=vss}
N 800 800 860 800 {lab=vdd}
N 860 930 860 800 {lab=vdd}
N 800 1240 860 1240 {lab=vss}
N 860 1110 860 1240 {lab=vss}
N 1440 800 1500 800 {lab=vdd}
N 1500 840 1500 800 {lab=vdd}
N 1440 1240 1700 1240 {lab=vss}
N 1500 1110 1500 1240 {lab=vss}
N 1700 1110 1700 1240 {lab=vss}
N 1920 800 1980 800 {lab=vdd}
N 1980 930 1980 800 {lab=vdd}
N 1920 1240 1980 1240 {lab=vss}
N 1980 1110 1980 1240 {lab=vss}
C {devices/lab_pin.sym} 140 850 0 1 {name=l15 lab=clock}
C {devices/lab_pin.sym} 140 1190 0 0 {name=l16 lab=clock_bar}
C {devices/lab_pin.sym} 310 1170 0 0 {name=l17 lab=enable}
C {devices/lab_pin.sym} 540 960 0 0 {name=l18 lab=enable}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l19 lab=clock_bar}
C {devices/lab_pin.sym} 1020 1190 0 0 {name=l20 lab=clock}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l21 lab=clock_bar}
C {devices/lab_pin.sym} 1260 1190 0 0 {name=l22 lab=clock}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l23 lab=reset}
C {devices/lab_pin.sym} 1660 1080 0 0 {name=l24 lab=reset}
C {devices/lab_pin.sym} 2140 850 0 1 {name=l25 lab=clock}
C {devices/lab_pin.sym} 2140 1190 0 0 {name=l26 lab=clock_bar}
C {devices/lab_pin.sym} 320 800 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 800 800 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 800 1240 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1440 1240 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1920 1240 0 0 {name=l34 lab=vss}
C {devices/lab_wire.sym} 260 1020 0 0 {name=l73 lab=first_master}
C {devices/lab_wire.sym} 820 1020 0 0 {name=l74 lab=first_master_bar}
C {devices/lab_wire.sym} 1380 1020 0 0 {name=l75 lab=first_slave}
C {devices/lab_wire.sym} 1800 1020 0 0 {name=l76 lab=first_q}
T {Second retiming flop, rising edge} 80 1390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 140 1600 3 1 {name=MPSecondMasterPass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 150 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 140 1840 1 1 {name=MNSecondMasterPass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 60 1905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 360 1660 0 0 {name=MPSecondMaster L=0.15 W=1.1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.2x nmos, even edges} 390 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 360 1780 0 0 {name=MNSecondMaster L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2x for the reset stack} 390 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 360 1870 0 0 {name=MNSecondMasterReset L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in the stack, equal width} 390 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 1660 0 0 {name=MPSecondMasterReset L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset pull-up, static} 590 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 840 1660 0 0 {name=MPSecondMasterKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 870 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 840 1780 0 0 {name=MNSecondMasterKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 870 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 1600 3 1 {name=MPSecondMasterHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1030 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 1840 1 1 {name=MNSecondMasterHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 940 1905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 1600 3 1 {name=MPSecondSlavePass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1270 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 1840 1 1 {name=MNSecondSlavePass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 1180 1905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 1570 0 0 {name=MPSecondSlaveReset L=0.15 W=2.2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {in the stack, equal width} 1510 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 1660 0 0 {name=MPSecondSlave L=0.15 W=2.2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x for the reset stack} 1510 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 1780 0 0 {name=MNSecondSlave L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives one pass gate} 1510 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 1780 0 0 {name=MNSecondSlaveReset L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset pull-down, static} 1710 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 1660 0 0 {name=MPSecondSlaveKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1990 1595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 1780 0 0 {name=MNSecondSlaveKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 1990 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 1600 3 1 {name=MPSecondSlaveHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 2150 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 1840 1 1 {name=MNSecondSlaveHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 2060 1905 0 0 0.15 0.15 {}
N 40 1720 110 1720 {lab=first_q}
N 110 1620 110 1820 {lab=first_q}
N 170 1620 170 1820 {lab=second_master}
N 140 1580 140 1550 {lab=clock}
N 140 1860 140 1890 {lab=clock_bar}
N 170 1720 340 1720 {lab=second_master}
N 340 1660 340 1780 {lab=second_master}
N 380 1690 380 1750 {lab=second_master_bar}
N 380 1810 380 1840 {lab=second_master_reset}
N 340 1870 310 1870 {lab=enable}
N 580 1690 580 1720 {lab=second_master_bar}
N 380 1720 820 1720 {lab=second_master_bar}
N 820 1660 820 1780 {lab=second_master_bar}
N 860 1690 860 1750 {lab=second_master_keep}
N 860 1720 990 1720 {lab=second_master_keep}
N 990 1620 990 1820 {lab=second_master_keep}
N 1050 1620 1050 1820 {lab=second_master}
N 1020 1580 1020 1550 {lab=clock_bar}
N 1020 1860 1020 1890 {lab=clock}
N 1050 1720 1120 1720 {lab=second_master}
N 1120 1720 1120 1460 {lab=second_master}
N 1120 1460 260 1460 {lab=second_master}
N 260 1460 260 1720 {lab=second_master}
N 680 1720 680 1980 {lab=second_master_bar}
N 680 1980 1160 1980 {lab=second_master_bar}
N 1160 1980 1160 1720 {lab=second_master_bar}
N 1160 1720 1230 1720 {lab=second_master_bar}
N 1230 1620 1230 1820 {lab=second_master_bar}
N 1290 1620 1290 1820 {lab=second_slave}
N 1260 1580 1260 1550 {lab=clock_bar}
N 1260 1860 1260 1890 {lab=clock}
N 1290 1720 1460 1720 {lab=second_slave}
N 1460 1660 1460 1780 {lab=second_slave}
N 1500 1600 1500 1630 {lab=second_slave_reset}
N 1500 1690 1500 1750 {lab=second_q}
N 1700 1750 1700 1720 {lab=second_q}
N 1500 1720 1940 1720 {lab=second_q}
N 1940 1660 1940 1780 {lab=second_q}
N 1980 1690 1980 1750 {lab=second_slave_keep}
N 1980 1720 2110 1720 {lab=second_slave_keep}
N 2110 1620 2110 1820 {lab=second_slave_keep}
N 2170 1620 2170 1820 {lab=second_slave}
N 2140 1580 2140 1550 {lab=clock}
N 2140 1860 2140 1890 {lab=clock_bar}
N 2170 1720 2240 1720 {lab=second_slave}
N 2240 1720 2240 1460 {lab=second_slave}
N 2240 1460 1380 1460 {lab=second_slave}
N 1380 1460 1380 1720 {lab=second_slave}
N 1800 1720 1800 2020 {lab=second_q}
N 1800 2020 40 2020 {lab=second_q}
N 40 2020 40 2420 {lab=second_q}
N 320 1500 580 1500 {lab=vdd}
N 380 1630 380 1500 {lab=vdd}
N 580 1630 580 1500 {lab=vdd}
N 320 1940 380 1940 {lab=vss}
N 380 1900 380 1940 {lab=vss}
N 800 1500 860 1500 {lab=vdd}
N 860 1630 860 1500 {lab=vdd}
N 800 1940 860 1940 {lab=vss}
N 860 1810 860 1940 {lab=vss}
N 1440 1500 1500 1500 {lab=vdd}
N 1500 1540 1500 1500 {lab=vdd}
N 1440 1940 1700 1940 {lab=vss}
N 1500 1810 1500 1940 {lab=vss}
N 1700 1810 1700 1940 {lab=vss}
N 1920 1500 1980 1500 {lab=vdd}
N 1980 1630 1980 1500 {lab=vdd}
N 1920 1940 1980 1940 {lab=vss}
N 1980 1810 1980 1940 {lab=vss}
C {devices/lab_pin.sym} 140 1550 0 1 {name=l35 lab=clock}
C {devices/lab_pin.sym} 140 1890 0 0 {name=l36 lab=clock_bar}
C {devices/lab_pin.sym} 310 1870 0 0 {name=l37 lab=enable}
C {devices/lab_pin.sym} 540 1660 0 0 {name=l38 lab=enable}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l39 lab=clock_bar}
C {devices/lab_pin.sym} 1020 1890 0 0 {name=l40 lab=clock}
C {devices/lab_pin.sym} 1260 1550 0 1 {name=l41 lab=clock_bar}
C {devices/lab_pin.sym} 1260 1890 0 0 {name=l42 lab=clock}
C {devices/lab_pin.sym} 1460 1570 0 0 {name=l43 lab=reset}
C {devices/lab_pin.sym} 1660 1780 0 0 {name=l44 lab=reset}
C {devices/lab_pin.sym} 2140 1550 0 1 {name=l45 lab=clock}
C {devices/lab_pin.sym} 2140 1890 0 0 {name=l46 lab=clock_bar}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 320 1940 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 800 1940 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1440 1500 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1440 1940 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1920 1500 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1920 1940 0 0 {name=l54 lab=vss}
C {devices/lab_wire.sym} 260 1720 0 0 {name=l77 lab=second_master}
C {devices/lab_wire.sym} 820 1720 0 0 {name=l78 lab=second_master_bar}
C {devices/lab_wire.sym} 1380 1720 0 0 {name=l79 lab=second_slave}
C {devices/lab_wire.sym} 1800 1720 0 0 {name=l80 lab=second_q}
T {Gate latch, transparent while clock is low} 80 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 140 2300 3 1 {name=MPGatePass L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 150 2210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 140 2540 1 1 {name=MNGatePass L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 60 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 360 2360 0 0 {name=MPGate L=0.15 W=1.1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.2x nmos, even edges} 390 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 360 2480 0 0 {name=MNGate L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2x for the reset stack} 390 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 360 2570 0 0 {name=MNGateReset L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in the stack, equal width} 390 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 2360 0 0 {name=MPGateReset L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset pull-up, static} 590 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 840 2360 0 0 {name=MPGateKeep L=0.15 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, keeper only} 870 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 840 2480 0 0 {name=MNGateKeep L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeper only} 870 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 2300 3 1 {name=MPGateHold L=0.15 W=0.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, loads the clock} 1030 2210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 2540 1 1 {name=MNGateHold L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, loads the clock} 940 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 2360 0 0 {name=MPGateEnable L=0.15 W=1.1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.2x nmos, even edges} 1310 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 2480 0 0 {name=MNGateEnable L=0.15 W=0.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives one nand input} 1310 2510 0 0 0.15 0.15 {}
N 40 2420 110 2420 {lab=second_q}
N 110 2320 110 2520 {lab=second_q}
N 170 2320 170 2520 {lab=gate_store}
N 140 2280 140 2250 {lab=clock}
N 140 2560 140 2590 {lab=clock_bar}
N 170 2420 340 2420 {lab=gate_store}
N 340 2360 340 2480 {lab=gate_store}
N 380 2390 380 2450 {lab=gate_bar}
N 380 2510 380 2540 {lab=gate_reset}
N 340 2570 310 2570 {lab=enable}
N 580 2390 580 2420 {lab=gate_bar}
N 380 2420 820 2420 {lab=gate_bar}
N 820 2360 820 2480 {lab=gate_bar}
N 860 2390 860 2450 {lab=gate_keep}
N 860 2420 990 2420 {lab=gate_keep}
N 990 2320 990 2520 {lab=gate_keep}
N 1050 2320 1050 2520 {lab=gate_store}
N 1020 2280 1020 2250 {lab=clock_bar}
N 1020 2560 1020 2590 {lab=clock}
N 1050 2420 1120 2420 {lab=gate_store}
N 1120 2420 1120 2160 {lab=gate_store}
N 1120 2160 260 2160 {lab=gate_store}
N 260 2160 260 2420 {lab=gate_store}
N 680 2420 680 2680 {lab=gate_bar}
N 680 2680 1160 2680 {lab=gate_bar}
N 1160 2680 1160 2420 {lab=gate_bar}
N 1160 2420 1260 2420 {lab=gate_bar}
N 1260 2360 1260 2480 {lab=gate_bar}
N 1300 2390 1300 2450 {lab=gate_enable}
N 320 2200 580 2200 {lab=vdd}
N 380 2330 380 2200 {lab=vdd}
N 580 2330 580 2200 {lab=vdd}
N 320 2640 380 2640 {lab=vss}
N 380 2600 380 2640 {lab=vss}
N 800 2200 860 2200 {lab=vdd}
N 860 2330 860 2200 {lab=vdd}
N 800 2640 860 2640 {lab=vss}
N 860 2510 860 2640 {lab=vss}
N 1240 2200 1300 2200 {lab=vdd}
N 1300 2330 1300 2200 {lab=vdd}
N 1240 2640 1300 2640 {lab=vss}
N 1300 2510 1300 2640 {lab=vss}
C {devices/lab_pin.sym} 140 2250 0 1 {name=l55 lab=clock}
C {devices/lab_pin.sym} 140 2590 0 0 {name=l56 lab=clock_bar}
C {devices/lab_pin.sym} 310 2570 0 0 {name=l57 lab=enable}
C {devices/lab_pin.sym} 540 2360 0 0 {name=l58 lab=enable}
C {devices/lab_pin.sym} 1020 2250 0 1 {name=l59 lab=clock_bar}
C {devices/lab_pin.sym} 1020 2590 0 0 {name=l60 lab=clock}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 320 2640 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 800 2640 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l66 lab=vss}
T {Nand of clock and latched enable} 1420 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 2360 0 0 {name=MPNandClock L=0.15 W=1.6 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one pull-up, equal to the stack} 1710 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 2360 0 0 {name=MPNandEnable L=0.15 W=1.6 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one pull-up, equal to the stack} 1510 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 2480 0 0 {name=MNNandClock L=0.15 W=1.6 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock next to the output, 2x for the stack} 1510 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 2570 0 0 {name=MNNandEnable L=0.15 W=1.6 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow input at the bottom, 2x for the stack} 1510 2600 0 0 0.15 0.15 {}
N 1300 2420 1400 2420 {lab=gate_enable}
N 1400 2360 1400 2570 {lab=gate_enable}
N 1400 2360 1460 2360 {lab=gate_enable}
N 1400 2570 1460 2570 {lab=gate_enable}
N 1500 2390 1500 2450 {lab=gated_bar}
N 1700 2390 1700 2420 {lab=gated_bar}
N 1500 2510 1500 2540 {lab=nand_stack}
N 1500 2420 1820 2420 {lab=gated_bar}
N 1440 2200 1700 2200 {lab=vdd}
N 1500 2330 1500 2200 {lab=vdd}
N 1700 2330 1700 2200 {lab=vdd}
N 1440 2640 1500 2640 {lab=vss}
N 1500 2600 1500 2640 {lab=vss}
C {devices/lab_pin.sym} 1460 2480 0 0 {name=l67 lab=clock}
C {devices/lab_pin.sym} 1660 2360 0 0 {name=l68 lab=clock}
C {devices/lab_pin.sym} 1440 2200 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1440 2640 0 0 {name=l70 lab=vss}
T {Output driver} 1800 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1840 2360 0 0 {name=MPDriveFirst L=0.15 W=2.4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.4x nmos, even edges} 1870 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 2480 0 0 {name=MNDriveFirst L=0.15 W=1.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper of 3, light on the nand} 1870 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2040 2360 0 0 {name=MPDriveSecond L=0.15 W=7.5 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5x nmos, even edges} 2070 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2040 2480 0 0 {name=MNDriveSecond L=0.15 W=3.0 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper of 3} 2070 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 2360 0 0 {name=MPOutput L=0.15 W=19.0 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5x nmos, even edges} 2270 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 2480 0 0 {name=MNOutput L=0.15 W=7.5 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {160 fF of spine in 100 ps} 2270 2510 0 0 0.15 0.15 {}
N 1820 2360 1820 2480 {lab=gated_bar}
N 1860 2390 1860 2450 {lab=gated}
N 1860 2420 2020 2420 {lab=gated}
N 2020 2360 2020 2480 {lab=gated}
N 2060 2390 2060 2450 {lab=gated_drive_bar}
N 2060 2420 2220 2420 {lab=gated_drive_bar}
N 2220 2360 2220 2480 {lab=gated_drive_bar}
N 2260 2390 2260 2450 {lab=clk_out}
N 2260 2420 2360 2420 {lab=clk_out}
N 1800 2200 2260 2200 {lab=vdd}
N 1860 2330 1860 2200 {lab=vdd}
N 2060 2330 2060 2200 {lab=vdd}
N 2260 2330 2260 2200 {lab=vdd}
N 1800 2640 2260 2640 {lab=vss}
N 1860 2510 1860 2640 {lab=vss}
N 2060 2510 2060 2640 {lab=vss}
N 2260 2510 2260 2640 {lab=vss}
C {devices/lab_pin.sym} 1800 2200 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1800 2640 0 0 {name=l72 lab=vss}
C {devices/lab_wire.sym} 260 2420 0 0 {name=l81 lab=gate_store}
C {devices/lab_wire.sym} 820 2420 0 0 {name=l82 lab=gate_bar}
C {devices/lab_wire.sym} 1400 2420 0 0 {name=l83 lab=gate_enable}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias with beta multiplier, iref and preset taps} 0 -550 0 0 0.4 0.4 {}
T {Enable} 40 -505 0 0 0.3 0.3 {}
T {Start-up} 440 -505 0 0 0.3 0.3 {}
T {Beta multiplier} 1040 -505 0 0 0.3 0.3 {}
T {ibias output} 2040 -505 0 0 0.3 0.3 {}
T {Preset ladder} 100 200 0 0 0.3 0.3 {}
T {iref amplifier} 1060 200 0 0 0.3 0.3 {}
T {Reference and iref output} 1640 200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -460 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=enable}
C {devices/opin.sym} 2200 -160 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} 2600 690 0 0 {name=p5 lab=iref}
C {devices/opin.sym} 850 380 0 0 {name=p6 lab=vlow}
C {devices/opin.sym} 620 910 0 0 {name=p7 lab=vmid}
C {devices/opin.sym} 620 510 0 0 {name=p8 lab=vhigh}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -380 2 1 {name=Menable_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x nmos for a mid-rail threshold} 150 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -220 0 0 {name=Menable_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static control, edge speed unimportant} 150 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -380 2 1 {name=Mstart_pull L=8 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {about 1 uA while running, L=20 fails the ss model bin} 510 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 480 -220 0 0 {name=Mstart_sense L=1 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {overpowers Mstart_pull once running} 510 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 720 -220 0 0 {name=Mstart_off L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the kick off while disabled} 750 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -220 0 0 {name=Mstart_kick L=0.5 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls pgate down until ngate rises} 930 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1060 -380 2 1 {name=Moff_pgate L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {shutdown switch, no dc current} 1090 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -380 2 0 {name=Mmirror_diode L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 uA unit, long for output resistance} 1370 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -220 0 1 {name=Mdegenerated L=2 W=16 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4x Mdiode sets the multiplier} 1350 -185 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 -110 0 0 {name=Rsource W=1.41 L=37.4 model=res_high_po spiceprefix=X mult=1}
T {8.9 kohm sets about 10 uA per branch} 1330 -116 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -380 2 1 {name=Mmirror L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches Mmirror_diode} 1630 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -220 0 0 {name=Mdiode L=2 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA branch, long for matching} 1630 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 -220 0 1 {name=Moff_ngate L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shutdown switch, no dc current} 1830 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -380 2 1 {name=Mibias L=2 W=8 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x Mmirror for 20 uA} 2130 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -240 2 1 {name=Mibias_cascode L=0.5 W=8 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gate at vss, saturated up to about 0.9 V out} 2130 -205 0 0 0.2 0.2 {}
N 0 -460 2120 -460 {lab=vdd}
N 0 0 1820 0 {lab=vss}
N 140 -460 140 -410 {lab=vdd}
N 140 -350 140 -300 {lab=enable_b}
N 140 -300 140 -250 {lab=enable_b}
N 140 -190 140 0 {lab=vss}
N 80 -380 100 -380 {lab=enable}
N 80 -380 80 -300 {lab=enable}
N 80 -300 80 -220 {lab=enable}
N 80 -220 100 -220 {lab=enable}
N 0 -300 80 -300 {lab=enable}
N 140 -300 220 -300 {lab=enable_b}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l1 lab=enable_b}
N 500 -460 500 -410 {lab=vdd}
N 500 -350 500 -300 {lab=start}
N 500 -300 500 -250 {lab=start}
N 500 -190 500 0 {lab=vss}
N 740 -190 740 0 {lab=vss}
N 920 -190 920 0 {lab=vss}
N 500 -300 740 -300 {lab=start}
N 740 -300 740 -250 {lab=start}
N 740 -300 860 -300 {lab=start}
N 860 -300 860 -220 {lab=start}
N 860 -220 880 -220 {lab=start}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l2 lab=enable_b}
C {devices/lab_pin.sym} 460 -220 0 0 {name=l3 lab=ngate}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l4 lab=enable_b}
N 920 -250 920 -300 {lab=pgate}
N 920 -300 1080 -300 {lab=pgate}
N 1080 -350 1080 -300 {lab=pgate}
N 1080 -460 1080 -410 {lab=vdd}
N 1080 -300 1360 -300 {lab=pgate}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l5 lab=enable}
C {devices/lab_wire.sym} 1010 -300 0 0 {name=l6 lab=pgate}
N 1360 -460 1360 -410 {lab=vdd}
N 1360 -350 1360 -300 {lab=pgate}
N 1360 -300 1360 -280 {lab=pgate}
N 1360 -280 1360 -250 {lab=pgate}
N 1360 -190 1360 -140 {lab=source}
N 1360 -80 1360 0 {lab=vss}
N 1340 -110 1340 0 {lab=vss}
N 1400 -380 1480 -380 {lab=pgate}
N 1480 -380 1580 -380 {lab=pgate}
N 1480 -380 1480 -280 {lab=pgate}
N 1480 -280 1360 -280 {lab=pgate}
N 1400 -220 1520 -220 {lab=ngate}
N 1520 -220 1580 -220 {lab=ngate}
N 1520 -220 1520 -300 {lab=ngate}
N 1520 -300 1620 -300 {lab=ngate}
N 1620 -460 1620 -410 {lab=vdd}
N 1620 -350 1620 -300 {lab=ngate}
N 1620 -300 1620 -280 {lab=ngate}
N 1620 -280 1620 -250 {lab=ngate}
N 1620 -190 1620 0 {lab=vss}
N 1620 -280 1820 -280 {lab=ngate}
N 1820 -280 1820 -250 {lab=ngate}
N 1820 -280 1900 -280 {lab=ngate}
N 1820 -190 1820 0 {lab=vss}
C {devices/lab_pin.sym} 1900 -280 0 1 {name=l7 lab=ngate}
C {devices/lab_pin.sym} 1860 -220 0 1 {name=l8 lab=enable_b}
N 2120 -460 2120 -410 {lab=vdd}
N 2120 -350 2120 -270 {lab=ibias_source}
N 2120 -210 2120 -160 {lab=ibias}
N 2120 -160 2200 -160 {lab=ibias}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l9 lab=pgate}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 560 2 1 {name=Mtail L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 uA tail} 1310 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 670 2 1 {name=Mtap L=1 W=8 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches Mfeedback} 1190 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 670 2 0 {name=Mfeedback L=1 W=8 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pmos pair works at 0.42 V inputs} 1430 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 820 0 1 {name=Mload L=2 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches Mload_diode} 1190 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 820 0 0 {name=Mload_diode L=2 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long load for gain} 1430 855 0 0 0.2 0.2 {}
N 1300 280 1300 530 {lab=vdd}
N 1300 590 1300 615 {lab=tail}
N 1180 615 1300 615 {lab=tail}
N 1300 615 1420 615 {lab=tail}
N 1180 615 1180 640 {lab=tail}
N 1420 615 1420 640 {lab=tail}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l11 lab=pgate}
N 1180 700 1180 750 {lab=amplifier}
N 1180 750 1180 790 {lab=amplifier}
N 1420 700 1420 750 {lab=amplifier_diode}
N 1420 750 1420 790 {lab=amplifier_diode}
N 1220 820 1270 820 {lab=amplifier_diode}
N 1270 820 1380 820 {lab=amplifier_diode}
N 1270 820 1270 750 {lab=amplifier_diode}
N 1270 750 1420 750 {lab=amplifier_diode}
N 1180 850 1180 880 {lab=vss}
N 1420 850 1420 880 {lab=vss}
N 1180 880 1420 880 {lab=vss}
N 1180 880 1120 880 {lab=vss}
C {devices/lab_pin.sym} 1120 880 0 0 {name=l12 lab=vss}
N 1180 750 1070 750 {lab=amplifier}
N 1070 750 1070 990 {lab=amplifier}
N 1070 990 1820 990 {lab=amplifier}
N 1820 990 1820 520 {lab=amplifier}
C {sky130_fd_pr/pfet3_01v8.sym} 1720 520 2 0 {name=Mreference L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 uA into Rreference} 1690 560 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 620 2 1 {name=Mreference_cascode L=0.5 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches Miref_cascode} 1710 652 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 720 0 0 {name=Rreference_0 W=1.41 L=59.58 model=res_high_po spiceprefix=X mult=1}
T {1 of 3 copies of R1} 1660 714 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 800 0 0 {name=Rreference_1 W=1.41 L=59.58 model=res_high_po spiceprefix=X mult=1}
T {1 of 3 copies of R1} 1660 794 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 880 0 0 {name=Rreference_2 W=1.41 L=59.58 model=res_high_po spiceprefix=X mult=1}
T {1 of 3 copies of R1} 1660 874 0 1 0.2 0.2 {}
N 1700 280 1700 490 {lab=vdd}
N 1700 550 1700 590 {lab=reference_source}
C {devices/lab_pin.sym} 1660 620 0 0 {name=l13 lab=vss}
N 1700 650 1700 670 {lab=reference}
N 1700 670 1700 690 {lab=reference}
N 1460 670 1700 670 {lab=reference}
N 1700 750 1700 770 {lab=reference_1}
N 1700 830 1700 850 {lab=reference_2}
N 1700 910 1700 940 {lab=vss}
N 1680 720 1680 800 {lab=vss}
N 1680 800 1680 880 {lab=vss}
N 1680 880 1680 940 {lab=vss}
N 1680 940 1700 940 {lab=vss}
N 1700 940 1740 940 {lab=vss}
C {devices/lab_pin.sym} 1740 940 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 430 0 0 {name=Ccompensation model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {0.4 pF, dominant pole of the iref loop} 1870 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2060 430 2 1 {name=Moff_amplifier L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {turns iref off while disabled} 2090 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 520 2 1 {name=Miref L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches Mreference, 10 uA out} 2310 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 620 2 1 {name=Miref_cascode L=0.5 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gate at vss, holds Miref drain at Mreference drain} 2310 655 0 0 0.2 0.2 {}
N 1740 520 1820 520 {lab=amplifier}
N 1820 520 1860 520 {lab=amplifier}
N 1860 520 2080 520 {lab=amplifier}
N 2080 520 2260 520 {lab=amplifier}
N 1860 280 1860 400 {lab=vdd}
N 1860 460 1860 520 {lab=amplifier}
N 2080 280 2080 400 {lab=vdd}
N 2080 460 2080 520 {lab=amplifier}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l15 lab=enable}
N 2300 280 2300 490 {lab=vdd}
N 2300 550 2300 590 {lab=iref_source}
C {devices/lab_pin.sym} 2260 620 0 0 {name=l16 lab=vss}
N 2300 650 2300 690 {lab=iref}
N 2300 690 2600 690 {lab=iref}
N 100 280 2300 280 {lab=vdd}
C {devices/lab_pin.sym} 100 280 0 0 {name=l17 lab=vdd}
N 100 1300 920 1300 {lab=vss}
C {devices/lab_pin.sym} 100 1300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 180 350 2 1 {name=Mladder L=0.15 W=120 body=vdd nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {about 30 ohm, 0.4 % of the ladder} 210 385 0 0 0.2 0.2 {}
N 200 280 200 320 {lab=vdd}
C {devices/lab_pin.sym} 160 350 0 0 {name=l19 lab=enable_b}
N 200 380 200 410 {lab=ladder_30}
N 200 410 200 440 {lab=ladder_30}
N 200 410 140 410 {lab=ladder_30}
C {devices/lab_pin.sym} 140 410 0 0 {name=l20 lab=ladder_30}
C {sky130_fd_pr/res_high_po.sym} 200 470 0 0 {name=Rladder_29 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 464 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 550 0 0 {name=Rladder_28 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 544 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 630 0 0 {name=Rladder_27 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 624 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 710 0 0 {name=Rladder_26 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 704 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 790 0 0 {name=Rladder_25 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 784 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 870 0 0 {name=Rladder_24 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 864 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 950 0 0 {name=Rladder_23 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 944 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1030 0 0 {name=Rladder_22 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 1024 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1110 0 0 {name=Rladder_21 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 1104 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1190 0 0 {name=Rladder_20 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 170 1184 0 1 0.2 0.2 {}
N 200 500 200 520 {lab=ladder_29}
N 200 580 200 600 {lab=ladder_28}
N 200 660 200 680 {lab=ladder_27}
N 200 740 200 760 {lab=ladder_26}
N 200 820 200 840 {lab=ladder_25}
N 200 900 200 920 {lab=ladder_24}
N 200 980 200 1000 {lab=ladder_23}
N 200 1060 200 1080 {lab=ladder_22}
N 200 1140 200 1160 {lab=ladder_21}
N 180 470 180 550 {lab=vss}
N 180 550 180 630 {lab=vss}
N 180 630 180 710 {lab=vss}
N 180 710 180 790 {lab=vss}
N 180 790 180 870 {lab=vss}
N 180 870 180 950 {lab=vss}
N 180 950 180 1030 {lab=vss}
N 180 1030 180 1110 {lab=vss}
N 180 1110 180 1190 {lab=vss}
N 180 1190 180 1300 {lab=vss}
N 200 1220 200 1240 {lab=ladder_20}
N 200 1240 350 1240 {lab=ladder_20}
N 350 1240 350 340 {lab=ladder_20}
N 350 340 560 340 {lab=ladder_20}
N 560 340 560 360 {lab=ladder_20}
C {sky130_fd_pr/res_high_po.sym} 560 390 0 0 {name=Rladder_19 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 384 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 470 0 0 {name=Rladder_18 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 464 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 550 0 0 {name=Rladder_17 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 544 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 630 0 0 {name=Rladder_16 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 624 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 710 0 0 {name=Rladder_15 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 704 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 790 0 0 {name=Rladder_14 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 784 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 950 0 0 {name=Rladder_13b W=5.73 L=1.075 model=res_high_po spiceprefix=X mult=1}
T {half unit: vmid at 13.5 of 30 units} 530 944 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 870 0 0 {name=Rladder_13a W=5.73 L=1.075 model=res_high_po spiceprefix=X mult=1}
T {133 ohm: two of them make one unit} 530 864 0 1 0.2 0.2 {}
N 560 820 560 840 {lab=ladder_14}
N 540 390 540 470 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1030 0 0 {name=Rladder_12 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 1024 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1110 0 0 {name=Rladder_11 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 1104 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1190 0 0 {name=Rladder_10 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 530 1184 0 1 0.2 0.2 {}
N 560 420 560 440 {lab=ladder_19}
N 560 500 560 510 {lab=vhigh}
N 560 510 560 520 {lab=vhigh}
N 560 510 620 510 {lab=vhigh}
N 560 580 560 600 {lab=ladder_17}
N 560 660 560 680 {lab=ladder_16}
N 560 740 560 760 {lab=ladder_15}
N 560 900 560 910 {lab=vmid}
N 560 910 560 920 {lab=vmid}
N 560 910 620 910 {lab=vmid}
N 560 980 560 1000 {lab=ladder_13}
N 560 1060 560 1080 {lab=ladder_12}
N 560 1140 560 1160 {lab=ladder_11}
N 540 470 540 550 {lab=vss}
N 540 550 540 630 {lab=vss}
N 540 630 540 710 {lab=vss}
N 540 710 540 790 {lab=vss}
N 540 790 540 870 {lab=vss}
N 540 870 540 950 {lab=vss}
N 540 950 540 1030 {lab=vss}
N 540 1030 540 1110 {lab=vss}
N 540 1110 540 1190 {lab=vss}
N 540 1190 540 1300 {lab=vss}
N 560 1220 560 1240 {lab=vlow}
N 560 1240 710 1240 {lab=vlow}
N 710 1240 710 420 {lab=vlow}
N 710 420 810 420 {lab=vlow}
N 810 420 920 420 {lab=vlow}
N 810 420 810 380 {lab=vlow}
N 810 380 850 380 {lab=vlow}
N 920 420 920 440 {lab=vlow}
C {sky130_fd_pr/res_high_po.sym} 920 470 0 0 {name=Rladder_9 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 464 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 550 0 0 {name=Rladder_8 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 544 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 630 0 0 {name=Rladder_7 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 624 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 710 0 0 {name=Rladder_6 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 704 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 790 0 0 {name=Rladder_5 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 784 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 870 0 0 {name=Rladder_4 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 864 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 950 0 0 {name=Rladder_3 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 944 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1030 0 0 {name=Rladder_2 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 1024 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1110 0 0 {name=Rladder_1 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 1104 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1190 0 0 {name=Rladder_0 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
T {267 ohm unit, 8 kohm ladder} 890 1184 0 1 0.2 0.2 {}
N 920 500 920 520 {lab=ladder_9}
N 920 580 920 600 {lab=ladder_8}
N 920 660 920 670 {lab=tap}
N 920 670 920 680 {lab=tap}
N 920 670 1140 670 {lab=tap}
C {devices/lab_wire.sym} 1060 670 0 0 {name=l21 lab=tap}
N 920 740 920 760 {lab=ladder_6}
N 920 820 920 840 {lab=ladder_5}
N 920 900 920 920 {lab=ladder_4}
N 920 980 920 1000 {lab=ladder_3}
N 920 1060 920 1080 {lab=ladder_2}
N 920 1140 920 1160 {lab=ladder_1}
N 900 470 900 550 {lab=vss}
N 900 550 900 630 {lab=vss}
N 900 630 900 710 {lab=vss}
N 900 710 900 790 {lab=vss}
N 900 790 900 870 {lab=vss}
N 900 870 900 950 {lab=vss}
N 900 950 900 1030 {lab=vss}
N 900 1030 900 1110 {lab=vss}
N 900 1110 900 1190 {lab=vss}
N 900 1190 900 1300 {lab=vss}
N 920 1220 920 1300 {lab=vss}
T {Wire estimates} 1960 780 0 0 0.3 0.3 {}
C {devices/capa.sym} 1980 880 0 0 {name=Cwire_pgate value=10f}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l22 lab=pgate}
C {devices/lab_pin.sym} 1980 910 0 0 {name=l23 lab=vss}
T {wire estimate, mirror gate line to the iref and ibias outputs, about 100 um} 2080 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1980 1040 0 0 {name=Cwire_ngate value=5f}
C {devices/lab_pin.sym} 1980 1010 0 0 {name=l24 lab=ngate}
C {devices/lab_pin.sym} 1980 1070 0 0 {name=l25 lab=vss}
T {wire estimate, about 50 um} 2080 1030 0 0 0.2 0.2 {}

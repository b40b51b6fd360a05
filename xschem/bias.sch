v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias with beta multiplier, iref and preset taps} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=enable}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=iref}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=vlow}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=vmid}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=vhigh}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=Menable_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=enable_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=enable}
T {static control, edge speed unimportant} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 0 0 0 {name=Menable_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l4 lab=enable_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=enable}
T {2x nmos for a mid-rail threshold} 450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 0 0 0 {name=Mdiode L=2 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=ngate}
C {devices/lab_pin.sym} 820 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=ngate}
T {10 uA branch, long for matching} 850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 0 0 0 {name=Mdegenerated L=2 W=16 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=source}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=ngate}
T {4x Mdiode sets the multiplier} 1250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=Rsource W=1.41 L=37.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=source}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=vss}
T {8.9 kohm sets about 10 uA per branch} 1650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 0 0 0 {name=Mmirror_diode L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l16 lab=pgate}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=pgate}
T {10 uA unit, long for output resistance} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 0 0 0 {name=Mmirror L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l19 lab=ngate}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l21 lab=pgate}
T {matches Mmirror_diode} 2450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 0 0 0 {name=Mstart_pull L=8 W=0.42 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l22 lab=start}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l24 lab=enable_b}
T {about 1 uA while running, L=20 fails the ss model bin} 2850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 300 0 0 {name=Mstart_sense L=1 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=start}
C {devices/lab_pin.sym} 20 330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=ngate}
T {overpowers Mstart_pull once running} 50 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 300 0 0 {name=Mstart_kick L=0.5 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l28 lab=pgate}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=start}
T {pulls pgate down until ngate rises} 450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 300 0 0 {name=Mstart_off L=0.15 W=0.42 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l31 lab=start}
C {devices/lab_pin.sym} 820 330 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=enable_b}
T {holds the kick off while disabled} 850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 300 0 0 {name=Moff_pgate L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l34 lab=pgate}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 lab=enable}
T {shutdown switch, no dc current} 1250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 300 0 0 {name=Moff_ngate L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 lab=ngate}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l39 lab=enable_b}
T {shutdown switch, no dc current} 1650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 300 0 0 {name=Moff_amplifier L=0.15 W=1 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l40 lab=amplifier}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 lab=enable}
T {turns iref off while disabled} 2050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 300 0 0 {name=Mibias L=2 W=8 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l43 lab=ibias_source}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l45 lab=pgate}
T {2x Mmirror for 20 uA} 2450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 300 0 0 {name=Mibias_cascode L=0.5 W=8 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l47 lab=ibias_source}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l48 lab=vss}
T {gate at vss, saturated up to about 0.9 V out} 2850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 600 0 0 {name=Mtail L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=pgate}
T {10 uA tail} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 600 0 0 {name=Mfeedback L=1 W=8 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l52 lab=amplifier_diode}
C {devices/lab_pin.sym} 420 630 0 0 {name=l53 lab=tail}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=reference}
T {pmos pair works at 0.42 V inputs} 450 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 600 0 0 {name=Mtap L=1 W=8 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l55 lab=amplifier}
C {devices/lab_pin.sym} 820 630 0 0 {name=l56 lab=tail}
C {devices/lab_pin.sym} 780 600 0 0 {name=l57 lab=tap}
T {matches Mfeedback} 850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 600 0 0 {name=Mload_diode L=2 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l58 lab=amplifier_diode}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l60 lab=amplifier_diode}
T {long load for gain} 1250 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 600 0 0 {name=Mload L=2 W=2 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l61 lab=amplifier}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l63 lab=amplifier_diode}
T {matches Mload_diode} 1650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=Ccompensation model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l65 lab=amplifier}
T {0.4 pF, dominant pole of the iref loop} 2050 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 600 0 0 {name=Mreference L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l66 lab=reference_source}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l68 lab=amplifier}
T {10 uA into Rreference} 2450 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 600 0 0 {name=Mreference_cascode L=0.5 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l69 lab=reference}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l70 lab=reference_source}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l71 lab=vss}
T {matches Miref_cascode} 2850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 900 0 0 {name=Miref L=2 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l72 lab=iref_source}
C {devices/lab_pin.sym} 20 930 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=amplifier}
T {matches Mreference, 10 uA out} 50 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 900 0 0 {name=Miref_cascode L=0.5 W=4 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l75 lab=iref}
C {devices/lab_pin.sym} 420 930 0 0 {name=l76 lab=iref_source}
C {devices/lab_pin.sym} 380 900 0 0 {name=l77 lab=vss}
T {gate at vss, holds Miref drain at Mreference drain} 450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=Rreference_0 W=1.41 L=59.58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l78 lab=reference}
C {devices/lab_pin.sym} 800 930 0 0 {name=l79 lab=reference_1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l80 lab=vss}
T {1 of 3 copies of R1} 850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=Rreference_1 W=1.41 L=59.58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l81 lab=reference_1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l82 lab=reference_2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l83 lab=vss}
T {1 of 3 copies of R1} 1250 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=Rreference_2 W=1.41 L=59.58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l84 lab=reference_2}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l86 lab=vss}
T {1 of 3 copies of R1} 1650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 900 0 0 {name=Mladder L=0.15 W=120 body=vdd nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l87 lab=ladder_30}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l89 lab=enable_b}
T {about 30 ohm, 0.4 % of the ladder} 2050 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 900 0 0 {name=Rladder_0 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l90 lab=ladder_1}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l92 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 900 0 0 {name=Rladder_1 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 870 0 0 {name=l93 lab=ladder_2}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l94 lab=ladder_1}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l95 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rladder_2 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l96 lab=ladder_3}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l97 lab=ladder_2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=vss}
T {267 ohm unit, 8 kohm ladder} 50 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=Rladder_3 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l99 lab=ladder_4}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l100 lab=ladder_3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l101 lab=vss}
T {267 ohm unit, 8 kohm ladder} 450 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=Rladder_4 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l102 lab=ladder_5}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l103 lab=ladder_4}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l104 lab=vss}
T {267 ohm unit, 8 kohm ladder} 850 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=Rladder_5 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l105 lab=ladder_6}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l106 lab=ladder_5}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l107 lab=vss}
T {267 ohm unit, 8 kohm ladder} 1250 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=Rladder_6 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l108 lab=tap}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l109 lab=ladder_6}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l110 lab=vss}
T {267 ohm unit, 8 kohm ladder} 1650 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=Rladder_7 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l111 lab=ladder_8}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l112 lab=tap}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l113 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2050 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1200 0 0 {name=Rladder_8 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l114 lab=ladder_9}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l115 lab=ladder_8}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l116 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2450 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1200 0 0 {name=Rladder_9 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l117 lab=vlow}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l118 lab=ladder_9}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l119 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2850 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=Rladder_10 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l120 lab=ladder_11}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l121 lab=vlow}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=vss}
T {267 ohm unit, 8 kohm ladder} 50 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=Rladder_11 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l123 lab=ladder_12}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l124 lab=ladder_11}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l125 lab=vss}
T {267 ohm unit, 8 kohm ladder} 450 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1500 0 0 {name=Rladder_12 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l126 lab=ladder_13}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l127 lab=ladder_12}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l128 lab=vss}
T {267 ohm unit, 8 kohm ladder} 850 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=Rladder_13 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l129 lab=vmid}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l130 lab=ladder_13}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l131 lab=vss}
T {267 ohm unit, 8 kohm ladder} 1250 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=Rladder_14 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l132 lab=ladder_15}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l133 lab=vmid}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l134 lab=vss}
T {267 ohm unit, 8 kohm ladder} 1650 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=Rladder_15 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l135 lab=ladder_16}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l136 lab=ladder_15}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l137 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2050 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1500 0 0 {name=Rladder_16 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l138 lab=ladder_17}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l139 lab=ladder_16}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l140 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2450 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1500 0 0 {name=Rladder_17 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1470 0 0 {name=l141 lab=vhigh}
C {devices/lab_pin.sym} 2800 1530 0 0 {name=l142 lab=ladder_17}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l143 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2850 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=Rladder_18 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l144 lab=ladder_19}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l145 lab=vhigh}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=vss}
T {267 ohm unit, 8 kohm ladder} 50 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=Rladder_19 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l147 lab=ladder_20}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l148 lab=ladder_19}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l149 lab=vss}
T {267 ohm unit, 8 kohm ladder} 450 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1800 0 0 {name=Rladder_20 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l150 lab=ladder_21}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l151 lab=ladder_20}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l152 lab=vss}
T {267 ohm unit, 8 kohm ladder} 850 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=Rladder_21 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l153 lab=ladder_22}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l154 lab=ladder_21}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l155 lab=vss}
T {267 ohm unit, 8 kohm ladder} 1250 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1800 0 0 {name=Rladder_22 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l156 lab=ladder_23}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l157 lab=ladder_22}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l158 lab=vss}
T {267 ohm unit, 8 kohm ladder} 1650 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=Rladder_23 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l159 lab=ladder_24}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l160 lab=ladder_23}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l161 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2050 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1800 0 0 {name=Rladder_24 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l162 lab=ladder_25}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l163 lab=ladder_24}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l164 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2450 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1800 0 0 {name=Rladder_25 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1770 0 0 {name=l165 lab=ladder_26}
C {devices/lab_pin.sym} 2800 1830 0 0 {name=l166 lab=ladder_25}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l167 lab=vss}
T {267 ohm unit, 8 kohm ladder} 2850 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=Rladder_26 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l168 lab=ladder_27}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l169 lab=ladder_26}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l170 lab=vss}
T {267 ohm unit, 8 kohm ladder} 50 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=Rladder_27 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l171 lab=ladder_28}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l172 lab=ladder_27}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l173 lab=vss}
T {267 ohm unit, 8 kohm ladder} 450 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2100 0 0 {name=Rladder_28 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l174 lab=ladder_29}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l175 lab=ladder_28}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l176 lab=vss}
T {267 ohm unit, 8 kohm ladder} 850 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=Rladder_29 W=5.73 L=3.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l177 lab=ladder_30}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l178 lab=ladder_29}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l179 lab=vss}
T {267 ohm unit, 8 kohm ladder} 1250 2140 0 0 0.2 0.2 {}
T {Wire estimates} 3120 -280 0 0 0.3 0.3 {}
C {devices/capa.sym} 3120 -200 0 0 {name=Cwire_pgate value=10f}
C {devices/lab_pin.sym} 3120 -230 0 0 {name=lwire_pgate_a lab=pgate}
C {devices/lab_pin.sym} 3120 -170 0 0 {name=lwire_pgate_b lab=vss}
T {wire estimate, mirror gate line to the iref and ibias outputs, about 100 um} 3150 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 -80 0 0 {name=Cwire_ngate value=5f}
C {devices/lab_pin.sym} 3120 -110 0 0 {name=lwire_ngate_a lab=ngate}
C {devices/lab_pin.sym} 3120 -50 0 0 {name=lwire_ngate_b lab=vss}
T {wire estimate, about 50 um} 3150 -90 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter with boost resistor and presets} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=boost}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=preset_low}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=preset_mid}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=preset_high}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=vlow}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=vmid}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=vhigh}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=59.58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=plate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {14.0 kohm, width shared with the bias cell Rreference} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=27.42 L=27.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=vctrl}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=vss}
T {1.52 pF, C1 / 15} 450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1_0 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l6 lab=plate}
C {devices/lab_pin.sym} 800 30 0 0 {name=l7 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l8 lab=plate}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l9 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l10 lab=plate}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l11 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l12 lab=plate}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l13 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l14 lab=plate}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l15 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l16 lab=plate}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l17 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l18 lab=plate}
C {devices/lab_pin.sym} 0 330 0 0 {name=l19 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 50 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l20 lab=plate}
C {devices/lab_pin.sym} 400 330 0 0 {name=l21 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l22 lab=plate}
C {devices/lab_pin.sym} 800 330 0 0 {name=l23 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l24 lab=plate}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l25 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l26 lab=plate}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l27 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l28 lab=plate}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l29 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l30 lab=plate}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l31 lab=vss}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 300 0 0 {name=R1b W=1.41 L=58.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l32 lab=vctrl}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l33 lab=boost_node}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l34 lab=vss}
T {14.0 kohm with the gate at vctrl 0.85 V} 2850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 600 0 0 {name=Mboost_n L=0.15 W=10 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l35 lab=boost_node}
C {devices/lab_pin.sym} 20 630 0 0 {name=l36 lab=plate}
C {devices/lab_pin.sym} -20 600 0 0 {name=l37 lab=boost}
T {lvt, about 200 ohm, its charge lands on C1} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 600 0 0 {name=Mboost_p L=0.35 W=30 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l38 lab=boost_node}
C {devices/lab_pin.sym} 420 630 0 0 {name=l39 lab=plate}
C {devices/lab_pin.sym} 380 600 0 0 {name=l40 lab=boost_b}
T {lvt, 3x nmos for a flat on-resistance} 450 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 600 0 0 {name=Mlow_control_n L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l41 lab=vlow}
C {devices/lab_pin.sym} 820 630 0 0 {name=l42 lab=vctrl}
C {devices/lab_pin.sym} 780 600 0 0 {name=l43 lab=preset_low}
T {lvt, C2 only, few fF on vctrl} 850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 600 0 0 {name=Mlow_control_p L=0.35 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l44 lab=vlow}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l45 lab=vctrl}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 lab=low_b}
T {3x nmos for a flat on-resistance} 1250 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1600 600 0 0 {name=Mlow_plate_n L=0.15 W=16 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l47 lab=vlow}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l48 lab=plate}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l49 lab=preset_low}
T {lvt, under 300 ohm into C1 at ss and -40 C} 1650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2000 600 0 0 {name=Mlow_plate_p L=0.35 W=48 body=vdd nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l50 lab=vlow}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l51 lab=plate}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l52 lab=low_b}
T {3x nmos for a flat on-resistance} 2050 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2400 600 0 0 {name=Mmid_control_n L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l53 lab=vmid}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l54 lab=vctrl}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l55 lab=preset_mid}
T {lvt, C2 only, few fF on vctrl} 2450 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2800 600 0 0 {name=Mmid_control_p L=0.35 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l56 lab=vmid}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l57 lab=vctrl}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l58 lab=mid_b}
T {3x nmos for a flat on-resistance} 2850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 900 0 0 {name=Mmid_plate_n L=0.15 W=16 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l59 lab=vmid}
C {devices/lab_pin.sym} 20 930 0 0 {name=l60 lab=plate}
C {devices/lab_pin.sym} -20 900 0 0 {name=l61 lab=preset_mid}
T {lvt, under 300 ohm into C1 at ss and -40 C} 50 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 900 0 0 {name=Mmid_plate_p L=0.35 W=48 body=vdd nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l62 lab=vmid}
C {devices/lab_pin.sym} 420 930 0 0 {name=l63 lab=plate}
C {devices/lab_pin.sym} 380 900 0 0 {name=l64 lab=mid_b}
T {3x nmos for a flat on-resistance} 450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 900 0 0 {name=Mhigh_control_n L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l65 lab=vhigh}
C {devices/lab_pin.sym} 820 930 0 0 {name=l66 lab=vctrl}
C {devices/lab_pin.sym} 780 900 0 0 {name=l67 lab=preset_high}
T {lvt, C2 only, few fF on vctrl} 850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 900 0 0 {name=Mhigh_control_p L=0.35 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l68 lab=vhigh}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l70 lab=high_b}
T {3x nmos for a flat on-resistance} 1250 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1600 900 0 0 {name=Mhigh_plate_n L=0.15 W=16 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l71 lab=vhigh}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l72 lab=plate}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l73 lab=preset_high}
T {lvt, under 300 ohm into C1 at ss and -40 C} 1650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2000 900 0 0 {name=Mhigh_plate_p L=0.35 W=48 body=vdd nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l74 lab=vhigh}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l75 lab=plate}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l76 lab=high_b}
T {3x nmos for a flat on-resistance} 2050 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 900 0 0 {name=Mboost_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l77 lab=boost_b}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l79 lab=boost}
T {static control, drives one gate pair} 2450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 900 0 0 {name=Mboost_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l80 lab=boost_b}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l82 lab=boost}
T {2x nmos for a mid-rail threshold} 2850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1200 0 0 {name=Mlow_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l83 lab=low_b}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l85 lab=preset_low}
T {static control, drives one gate pair} 50 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 1200 0 0 {name=Mlow_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l86 lab=low_b}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l88 lab=preset_low}
T {2x nmos for a mid-rail threshold} 450 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1200 0 0 {name=Mmid_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l89 lab=mid_b}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l91 lab=preset_mid}
T {static control, drives one gate pair} 850 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 1200 0 0 {name=Mmid_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l92 lab=mid_b}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l94 lab=preset_mid}
T {2x nmos for a mid-rail threshold} 1250 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1200 0 0 {name=Mhigh_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l95 lab=high_b}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l97 lab=preset_high}
T {static control, drives one gate pair} 1650 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 1200 0 0 {name=Mhigh_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l98 lab=high_b}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l100 lab=preset_high}
T {2x nmos for a mid-rail threshold} 2050 1240 0 0 0.2 0.2 {}
T {Wire estimates} 3120 -280 0 0 0.3 0.3 {}
C {devices/capa.sym} 3120 -200 0 0 {name=Cwire_plate value=20f}
C {devices/lab_pin.sym} 3120 -230 0 0 {name=lwire_plate_a lab=plate}
C {devices/lab_pin.sym} 3120 -170 0 0 {name=lwire_plate_b lab=vss}
T {wire estimate, C1 top plate across the MIM array, about 200 um of met4} 3150 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 -80 0 0 {name=Cwire_vctrl value=10f}
C {devices/lab_pin.sym} 3120 -110 0 0 {name=lwire_vctrl_a lab=vctrl}
C {devices/lab_pin.sym} 3120 -50 0 0 {name=lwire_vctrl_b lab=vss}
T {wire estimate, control line to R1, R1b and the presets, about 100 um} 3150 -90 0 0 0.2 0.2 {}

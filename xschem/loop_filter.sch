v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter with boost resistor and presets} -200 -180 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 640 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 520 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -120 0 0 1 {name=p3 lab=vctrl}
C {devices/ipin.sym} 120 770 0 0 {name=p4 lab=boost}
C {devices/ipin.sym} 760 770 0 0 {name=p5 lab=preset_low}
C {devices/ipin.sym} 1400 770 0 0 {name=p6 lab=preset_mid}
C {devices/ipin.sym} 2040 770 0 0 {name=p7 lab=preset_high}
C {devices/ipin.sym} 1620 140 0 0 {name=p8 lab=vlow}
C {devices/ipin.sym} 2420 140 0 0 {name=p9 lab=vmid}
C {devices/ipin.sym} 3220 140 0 0 {name=p10 lab=vhigh}
C {sky130_fd_pr/res_high_po.sym} 500 160 0 0 {name=R1 W=1.41 L=59.58 model=res_high_po spiceprefix=X mult=1}
T {14.0 kohm, width shared with the bias cell Rreference} 515 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 80 0 0 {name=C2 model=cap_mim_m3_1 W=27.42 L=27.42 MF=1 spiceprefix=X}
T {1.52 pF, C1 / 15} 15 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C1_0 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 615 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 815 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1015 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1215 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1415 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1615 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 1815 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2015 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 400 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2215 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2415 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2615 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 2815 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.46 L=29.46 MF=1 spiceprefix=X}
T {1 of 13 for 22.8 pF, under 30 x 30 um} 3015 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 80 0 0 {name=R1b W=1.41 L=58.8 model=res_high_po spiceprefix=X mult=1}
T {14.0 kohm with the gate at vctrl 0.85 V} 915 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 240 0 0 {name=Mboost_n L=0.15 W=10 body=vss nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, about 200 ohm, its charge lands on C1} 925 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1280 240 0 0 {name=Mboost_p L=0.35 W=30 body=vdd nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, 3x nmos for a flat on-resistance} 1325 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1680 80 2 1 {name=Mlow_control_n L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, C2 only, few fF on vctrl} 1725 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2080 80 2 1 {name=Mlow_control_p L=0.35 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3x nmos for a flat on-resistance} 2125 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1680 240 0 0 {name=Mlow_plate_n L=0.15 W=16 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, under 300 ohm into C1 at ss and -40 C} 1725 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2080 240 0 0 {name=Mlow_plate_p L=0.35 W=48 body=vdd nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3x nmos for a flat on-resistance} 2125 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2480 80 2 1 {name=Mmid_control_n L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, C2 only, few fF on vctrl} 2525 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2880 80 2 1 {name=Mmid_control_p L=0.35 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3x nmos for a flat on-resistance} 2925 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2480 240 0 0 {name=Mmid_plate_n L=0.15 W=16 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, under 300 ohm into C1 at ss and -40 C} 2525 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2880 240 0 0 {name=Mmid_plate_p L=0.35 W=48 body=vdd nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3x nmos for a flat on-resistance} 2925 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3280 80 2 1 {name=Mhigh_control_n L=0.15 W=4 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, C2 only, few fF on vctrl} 3325 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3680 80 2 1 {name=Mhigh_control_p L=0.35 W=12 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3x nmos for a flat on-resistance} 3725 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3280 240 0 0 {name=Mhigh_plate_n L=0.15 W=16 body=vss nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, under 300 ohm into C1 at ss and -40 C} 3325 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3680 240 0 0 {name=Mhigh_plate_p L=0.35 W=48 body=vdd nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3x nmos for a flat on-resistance} 3725 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 820 0 0 {name=Mboost_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static control, drives one gate pair} 345 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 720 2 1 {name=Mboost_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x nmos for a mid-rail threshold} 345 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 940 820 0 0 {name=Mlow_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static control, drives one gate pair} 985 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 940 720 2 1 {name=Mlow_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x nmos for a mid-rail threshold} 985 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 820 0 0 {name=Mmid_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static control, drives one gate pair} 1625 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 720 2 1 {name=Mmid_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x nmos for a mid-rail threshold} 1625 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2220 820 0 0 {name=Mhigh_b_n L=0.15 W=1 body=vss nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static control, drives one gate pair} 2265 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2220 720 2 1 {name=Mhigh_b_p L=0.15 W=2 body=vdd nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x nmos for a mid-rail threshold} 2265 725 0 0 0.2 0.2 {}
T {Wire estimates} 3215 335 0 0 0.3 0.3 {}
C {devices/capa.sym} 3200 400 0 0 {name=Cwire_plate value=20f}
T {wire estimate, C1 top plate across the MIM array, about 200 um of met4} 3215 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 80 0 0 {name=Cwire_vctrl value=10f}
T {wire estimate, control line to R1, R1b and the presets, about 100 um} 175 125 0 0 0.2 0.2 {}
T {Boost switch} 820 -80 0 0 0.3 0.3 {}
T {Low preset} 1600 -80 0 0 0.3 0.3 {}
T {Mid preset} 2400 -80 0 0 0.3 0.3 {}
T {High preset} 3200 -80 0 0 0.3 0.3 {}
T {C1 array} 615 335 0 0 0.3 0.3 {}
T {Control inverters} 100 570 0 0 0.3 0.3 {}
N -120 0 3700 0 {lab=vctrl}
N 500 320 3700 320 {lab=plate}
N -200 520 3200 520 {lab=vss}
N 0 640 2240 640 {lab=vdd}
N -100 900 2240 900 {lab=vss}
N -100 520 -100 900 {lab=vss}
N 0 0 0 50 {lab=vctrl}
N 0 110 0 520 {lab=vss}
N 160 0 160 50 {lab=vctrl}
N 160 110 160 520 {lab=vss}
N 500 0 500 130 {lab=vctrl}
N 500 190 500 320 {lab=plate}
C {devices/lab_pin.sym} 480 160 0 0 {name=l1 lab=vss}
C {devices/lab_wire.sym} 560 320 0 0 {name=l2 lab=plate}
N 900 0 900 50 {lab=vctrl}
N 900 110 900 210 {lab=boost_node}
N 900 160 1300 160 {lab=boost_node}
N 1300 160 1300 210 {lab=boost_node}
N 900 270 900 320 {lab=plate}
N 1300 270 1300 320 {lab=plate}
C {devices/lab_pin.sym} 880 80 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 860 240 0 0 {name=l4 lab=boost}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l5 lab=boost_b}
N 1700 0 1700 50 {lab=vctrl}
N 1700 110 1700 210 {lab=vlow}
N 1620 140 1700 140 {lab=vlow}
N 1700 170 2100 170 {lab=vlow}
N 2100 0 2100 50 {lab=vctrl}
N 2100 110 2100 210 {lab=vlow}
N 1700 270 1700 320 {lab=plate}
N 2100 270 2100 320 {lab=plate}
C {devices/lab_pin.sym} 1660 80 0 0 {name=l6 lab=preset_low}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l7 lab=preset_low}
C {devices/lab_pin.sym} 2060 80 0 0 {name=l8 lab=low_b}
C {devices/lab_pin.sym} 2060 240 0 0 {name=l9 lab=low_b}
N 2500 0 2500 50 {lab=vctrl}
N 2500 110 2500 210 {lab=vmid}
N 2420 140 2500 140 {lab=vmid}
N 2500 170 2900 170 {lab=vmid}
N 2900 0 2900 50 {lab=vctrl}
N 2900 110 2900 210 {lab=vmid}
N 2500 270 2500 320 {lab=plate}
N 2900 270 2900 320 {lab=plate}
C {devices/lab_pin.sym} 2460 80 0 0 {name=l10 lab=preset_mid}
C {devices/lab_pin.sym} 2460 240 0 0 {name=l11 lab=preset_mid}
C {devices/lab_pin.sym} 2860 80 0 0 {name=l12 lab=mid_b}
C {devices/lab_pin.sym} 2860 240 0 0 {name=l13 lab=mid_b}
N 3300 0 3300 50 {lab=vctrl}
N 3300 110 3300 210 {lab=vhigh}
N 3220 140 3300 140 {lab=vhigh}
N 3300 170 3700 170 {lab=vhigh}
N 3700 0 3700 50 {lab=vctrl}
N 3700 110 3700 210 {lab=vhigh}
N 3300 270 3300 320 {lab=plate}
N 3700 270 3700 320 {lab=plate}
C {devices/lab_pin.sym} 3260 80 0 0 {name=l14 lab=preset_high}
C {devices/lab_pin.sym} 3260 240 0 0 {name=l15 lab=preset_high}
C {devices/lab_pin.sym} 3660 80 0 0 {name=l16 lab=high_b}
C {devices/lab_pin.sym} 3660 240 0 0 {name=l17 lab=high_b}
N 600 320 600 370 {lab=plate}
N 600 430 600 520 {lab=vss}
N 800 320 800 370 {lab=plate}
N 800 430 800 520 {lab=vss}
N 1000 320 1000 370 {lab=plate}
N 1000 430 1000 520 {lab=vss}
N 1200 320 1200 370 {lab=plate}
N 1200 430 1200 520 {lab=vss}
N 1400 320 1400 370 {lab=plate}
N 1400 430 1400 520 {lab=vss}
N 1600 320 1600 370 {lab=plate}
N 1600 430 1600 520 {lab=vss}
N 1800 320 1800 370 {lab=plate}
N 1800 430 1800 520 {lab=vss}
N 2000 320 2000 370 {lab=plate}
N 2000 430 2000 520 {lab=vss}
N 2200 320 2200 370 {lab=plate}
N 2200 430 2200 520 {lab=vss}
N 2400 320 2400 370 {lab=plate}
N 2400 430 2400 520 {lab=vss}
N 2600 320 2600 370 {lab=plate}
N 2600 430 2600 520 {lab=vss}
N 2800 320 2800 370 {lab=plate}
N 2800 430 2800 520 {lab=vss}
N 3000 320 3000 370 {lab=plate}
N 3000 430 3000 520 {lab=vss}
N 3200 320 3200 370 {lab=plate}
N 3200 430 3200 520 {lab=vss}
N 320 640 320 690 {lab=vdd}
N 320 750 320 790 {lab=boost_b}
N 320 850 320 900 {lab=vss}
N 200 720 200 820 {lab=boost}
N 200 720 280 720 {lab=boost}
N 200 820 280 820 {lab=boost}
N 120 770 200 770 {lab=boost}
N 320 770 470 770 {lab=boost_b}
C {devices/lab_pin.sym} 470 770 0 1 {name=l18 lab=boost_b}
N 960 640 960 690 {lab=vdd}
N 960 750 960 790 {lab=low_b}
N 960 850 960 900 {lab=vss}
N 840 720 840 820 {lab=preset_low}
N 840 720 920 720 {lab=preset_low}
N 840 820 920 820 {lab=preset_low}
N 760 770 840 770 {lab=preset_low}
N 960 770 1110 770 {lab=low_b}
C {devices/lab_pin.sym} 1110 770 0 1 {name=l19 lab=low_b}
N 1600 640 1600 690 {lab=vdd}
N 1600 750 1600 790 {lab=mid_b}
N 1600 850 1600 900 {lab=vss}
N 1480 720 1480 820 {lab=preset_mid}
N 1480 720 1560 720 {lab=preset_mid}
N 1480 820 1560 820 {lab=preset_mid}
N 1400 770 1480 770 {lab=preset_mid}
N 1600 770 1750 770 {lab=mid_b}
C {devices/lab_pin.sym} 1750 770 0 1 {name=l20 lab=mid_b}
N 2240 640 2240 690 {lab=vdd}
N 2240 750 2240 790 {lab=high_b}
N 2240 850 2240 900 {lab=vss}
N 2120 720 2120 820 {lab=preset_high}
N 2120 720 2200 720 {lab=preset_high}
N 2120 820 2200 820 {lab=preset_high}
N 2040 770 2120 770 {lab=preset_high}
N 2240 770 2390 770 {lab=high_b}
C {devices/lab_pin.sym} 2390 770 0 1 {name=l21 lab=high_b}

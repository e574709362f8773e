v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=tlo}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=thi}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=selb}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=main}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=twin}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {mos/lv_nmos.sym} 200 -400 0 0 {name=M1 w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l92 sig_type=std_logic lab=main}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l93 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l94 sig_type=std_logic lab=tlo}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l95 sig_type=std_logic lab=vss}
T {L 0.5 um NMOS, L 0.3 um PMOS, reverse short-channel effect lowers Vth, 7 kOhm worst at ss_cold mid-scale} 260 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 620 -400 0 0 {name=M2 w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l96 sig_type=std_logic lab=main}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l97 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l98 sig_type=std_logic lab=tlo}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {L 0.5 um NMOS, L 0.3 um PMOS, reverse short-channel effect lowers Vth, 7 kOhm worst at ss_cold mid-scale} 680 -350 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 1040 -400 0 0 {name=M3 w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l100 sig_type=std_logic lab=main}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l101 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l102 sig_type=std_logic lab=thi}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l103 sig_type=std_logic lab=vss}
T {L 0.5 um NMOS, L 0.3 um PMOS, reverse short-channel effect lowers Vth, 7 kOhm worst at ss_cold mid-scale} 1100 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 1460 -400 0 0 {name=M4 w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -430 0 0 {name=l104 sig_type=std_logic lab=main}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=l105 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1480 -370 0 0 {name=l106 sig_type=std_logic lab=thi}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {L 0.5 um NMOS, L 0.3 um PMOS, reverse short-channel effect lowers Vth, 7 kOhm worst at ss_cold mid-scale} 1520 -350 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 1880 -400 0 0 {name=M5 w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l108 sig_type=std_logic lab=twin}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l109 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l110 sig_type=std_logic lab=thi}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l111 sig_type=std_logic lab=vss}
T {L 0.5 um NMOS, L 0.3 um PMOS, reverse short-channel effect lowers Vth, 7 kOhm worst at ss_cold mid-scale} 1940 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 200 -100 0 0 {name=M6 w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l112 sig_type=std_logic lab=twin}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l113 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l114 sig_type=std_logic lab=thi}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {L 0.5 um NMOS, L 0.3 um PMOS, reverse short-channel effect lowers Vth, 7 kOhm worst at ss_cold mid-scale} 260 -50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 620 -100 0 0 {name=M7 w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l116 sig_type=std_logic lab=twin}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l117 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l118 sig_type=std_logic lab=tlo}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l119 sig_type=std_logic lab=vss}
T {L 0.5 um NMOS, L 0.3 um PMOS, reverse short-channel effect lowers Vth, 7 kOhm worst at ss_cold mid-scale} 680 -50 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 1040 -100 0 0 {name=M8 w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l120 sig_type=std_logic lab=twin}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l121 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l122 sig_type=std_logic lab=tlo}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {L 0.5 um NMOS, L 0.3 um PMOS, reverse short-channel effect lowers Vth, 7 kOhm worst at ss_cold mid-scale} 1100 -50 0 0 0.2 0.2 {}

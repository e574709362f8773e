v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inm}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=stb}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=stbb}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=outm}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {mos/lv_pmos.sym} 200 -400 0 0 {name=M1 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l17 sig_type=std_logic lab=stbb}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {tail switch, on while stbb is low} 260 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 620 -400 0 0 {name=M2 w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l20 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l21 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {L 0.5 um for a lower threshold at the 0.38 to 0.51 V preamp output, 3 um for 4 mV offset} 680 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 1040 -400 0 0 {name=M3 w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l24 sig_type=std_logic lab=nodem}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {matches M2} 1100 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 1460 -400 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -430 0 0 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=l29 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1480 -370 0 0 {name=l30 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {regeneration} 1520 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 1880 -400 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l32 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l34 sig_type=std_logic lab=nodem}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {regeneration} 1940 -350 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 200 -100 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l36 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l37 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l39 sig_type=std_logic lab=vss}
T {regeneration} 260 -50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 620 -100 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l40 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l43 sig_type=std_logic lab=vss}
T {regeneration} 680 -50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 1040 -100 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l44 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l45 sig_type=std_logic lab=stbb}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l47 sig_type=std_logic lab=vss}
T {reset} 1100 -50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 1460 -100 0 0 {name=M9 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -130 0 0 {name=l48 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1440 -100 0 0 {name=l49 sig_type=std_logic lab=stbb}
C {devices/lab_pin.sym} 1480 -70 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l51 sig_type=std_logic lab=vss}
T {reset} 1520 -50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 1880 -100 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -130 0 0 {name=l52 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l53 sig_type=std_logic lab=stbb}
C {devices/lab_pin.sym} 1900 -70 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -100 0 0 {name=l55 sig_type=std_logic lab=vss}
T {reset} 1940 -50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 200 200 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l56 sig_type=std_logic lab=nodem}
C {devices/lab_pin.sym} 180 200 0 0 {name=l57 sig_type=std_logic lab=stbb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l59 sig_type=std_logic lab=vss}
T {reset} 260 250 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=set}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=reset}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {mos/lv_pmos.sym} 200 -400 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l60 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l61 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {NOR q} 260 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 620 -400 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l64 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l66 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {NOR q} 680 -350 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 1040 -400 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l68 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l69 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l71 sig_type=std_logic lab=vss}
T {NOR q} 1100 -350 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 1460 -400 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -430 0 0 {name=l72 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=l73 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1480 -370 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l75 sig_type=std_logic lab=vss}
T {NOR q} 1520 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 1880 -400 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l76 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l77 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {NOR qb} 1940 -350 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 200 -100 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l80 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l81 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l82 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {NOR qb} 260 -50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 620 -100 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l84 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l85 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l87 sig_type=std_logic lab=vss}
T {NOR qb} 680 -50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 1040 -100 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l88 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l91 sig_type=std_logic lab=vss}
T {NOR qb} 1100 -50 0 0 0.2 0.2 {}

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
C {mos/lv_pmos.sym} 200 500 0 0 {name=MIA1 w=3.0u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l_MIA1_20_-30 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_MIA1_-20_0 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 220 530 0 0 {name=l_MIA1_20_30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 500 0 0 {name=l_MIA1_20_0 sig_type=std_logic lab=vdd}
C {mos/lv_pmos.sym} 480 500 0 0 {name=MIB1 w=3.0u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l_MIB1_20_-30 sig_type=std_logic lab=nodem}
C {devices/lab_pin.sym} 460 500 0 0 {name=l_MIB1_-20_0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 500 530 0 0 {name=l_MIB1_20_30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_MIB1_20_0 sig_type=std_logic lab=vdd}
C {mos/lv_pmos.sym} 760 500 0 0 {name=MIA2 w=3.0u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 470 0 0 {name=l_MIA2_20_-30 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 740 500 0 0 {name=l_MIA2_-20_0 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 780 530 0 0 {name=l_MIA2_20_30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 500 0 0 {name=l_MIA2_20_0 sig_type=std_logic lab=vdd}
C {mos/lv_pmos.sym} 1040 500 0 0 {name=MIB2 w=3.0u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l_MIB2_20_-30 sig_type=std_logic lab=nodem}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l_MIB2_-20_0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l_MIB2_20_30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l_MIB2_20_0 sig_type=std_logic lab=vdd}
T {input pair, 2 units of 3/0.5 um a side, common centroid. L 0.5 um for a lower threshold at the 0.38 to 0.51 V preamp output. 6 um a side decides 6.25 mV in 3.4 ns at ss_cold with vddh 3.6 V on the drawn slice, where 3 um took 4.1 ns} 200 560 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 200 800 0 0 {name=MPA1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l_MPA1_20_-30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 800 0 0 {name=l_MPA1_-20_0 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 220 830 0 0 {name=l_MPA1_20_30 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 220 800 0 0 {name=l_MPA1_20_0 sig_type=std_logic lab=vdd}
C {mos/lv_pmos.sym} 480 800 0 0 {name=MPB1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l_MPB1_20_-30 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 460 800 0 0 {name=l_MPB1_-20_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 830 0 0 {name=l_MPB1_20_30 sig_type=std_logic lab=nodem}
C {devices/lab_pin.sym} 500 800 0 0 {name=l_MPB1_20_0 sig_type=std_logic lab=vdd}
C {mos/lv_nmos.sym} 760 800 0 0 {name=MNA1 w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l_MNA1_20_-30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 800 0 0 {name=l_MNA1_-20_0 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 780 830 0 0 {name=l_MNA1_20_30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 800 0 0 {name=l_MNA1_20_0 sig_type=std_logic lab=vss}
C {mos/lv_nmos.sym} 1040 800 0 0 {name=MNB1 w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l_MNB1_20_-30 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l_MNB1_-20_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l_MNB1_20_30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l_MNB1_20_0 sig_type=std_logic lab=vss}
C {mos/lv_pmos.sym} 1320 800 0 0 {name=MPA2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 0 {name=l_MPA2_20_-30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l_MPA2_-20_0 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1340 830 0 0 {name=l_MPA2_20_30 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l_MPA2_20_0 sig_type=std_logic lab=vdd}
C {mos/lv_pmos.sym} 1600 800 0 0 {name=MPB2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l_MPB2_20_-30 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l_MPB2_-20_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l_MPB2_20_30 sig_type=std_logic lab=nodem}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l_MPB2_20_0 sig_type=std_logic lab=vdd}
C {mos/lv_nmos.sym} 1880 800 0 0 {name=MNA2 w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l_MNA2_20_-30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l_MNA2_-20_0 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l_MNA2_20_30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l_MNA2_20_0 sig_type=std_logic lab=vss}
C {mos/lv_nmos.sym} 2160 800 0 0 {name=MNB2 w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 770 0 0 {name=l_MNB2_20_-30 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l_MNB2_-20_0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2180 830 0 0 {name=l_MNB2_20_30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l_MNB2_20_0 sig_type=std_logic lab=vss}
T {regeneration, 2 units a side of PMOS 1/0.13 and NMOS 1/0.26 um. The longer NMOS pair cut the latch offset from 8.1 to 5.7 mV at ff_hot and, turning on later, decides a 0.5 mV input sooner} 200 860 0 0 0.2 0.2 {}

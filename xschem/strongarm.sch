v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 1000 -410 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} -1000 -410 0 0 {name=p2 lab=inm}
C {devices/ipin.sym} -1000 20 0 0 {name=p3 lab=stb}
C {devices/ipin.sym} -1000 -40 0 0 {name=p4 lab=stbb}
C {devices/opin.sym} -1000 -120 0 1 {name=p5 lab=outp}
C {devices/opin.sym} 1000 -120 0 0 {name=p6 lab=outm}
C {devices/iopin.sym} -1000 -720 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 100 0 1 {name=p8 lab=vss}
C {mos/lv_pmos.sym} -20 -640 2 1 {name=M1 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} -820 -90 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_nmos.sym} 820 -90 0 1 {name=M9 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_nmos.sym} -820 -310 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_nmos.sym} 820 -310 0 1 {name=M11 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} -580 -480 2 1 {name=MIA1 w=3.0u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_pmos.sym} 580 -480 2 0 {name=MIB1 w=3.0u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_pmos.sym} -300 -480 2 1 {name=MIA2 w=3.0u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_pmos.sym} 300 -480 2 0 {name=MIB2 w=3.0u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_pmos.sym} -580 -220 2 1 {name=MPA1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_pmos.sym} 580 -220 2 0 {name=MPB1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} -580 -20 0 0 {name=MNA1 w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_nmos.sym} 580 -20 0 1 {name=MNB1 w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} -260 -220 2 0 {name=MPA2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_pmos.sym} 260 -220 2 1 {name=MPB2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} -260 -20 0 1 {name=MNA2 w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_nmos.sym} 260 -20 0 0 {name=MNB2 w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -640 0 0 {name=l1 lab=stbb}
C {devices/lab_wire.sym} -400 -560 0 0 {name=l0 lab=tail}
C {devices/lab_pin.sym} -500 -480 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -220 -480 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -500 -220 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -640 -220 0 0 {name=l5 lab=outm}
C {devices/lab_pin.sym} -340 -220 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -500 -20 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -640 -20 0 0 {name=l8 lab=outm}
C {devices/lab_pin.sym} -340 -20 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -880 -310 0 0 {name=l10 lab=stbb}
C {devices/lab_pin.sym} -740 -310 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -800 -250 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -740 -90 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 340 -220 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l20 lab=outp}
C {devices/lab_pin.sym} 340 -20 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 880 -310 0 1 {name=l22 lab=stbb}
C {devices/lab_pin.sym} 740 -310 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 740 -90 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 880 -90 0 1 {name=l26 lab=stbb}
C {devices/lab_wire.sym} -400 -340 0 0 {name=l90 lab=nodep}
C {devices/lab_wire.sym} 400 -340 0 1 {name=l91 lab=nodem}
N 0 -720 0 -670 {lab=vdd}
N 0 -640 60 -640 {lab=vdd}
N 60 -720 60 -640 {lab=vdd}
N -1000 -720 0 -720 {lab=vdd}
N 0 -720 60 -720 {lab=vdd}
N -80 -640 -40 -640 {lab=stbb}
N 0 -610 0 -560 {lab=tail}
N -560 -560 -280 -560 {lab=tail}
N -280 -560 0 -560 {lab=tail}
N 0 -560 280 -560 {lab=tail}
N 280 -560 560 -560 {lab=tail}
N -560 -560 -560 -510 {lab=tail}
N -560 -450 -560 -340 {lab=nodep}
N -560 -480 -500 -480 {lab=vdd}
N -600 -480 -600 -410 {lab=inm}
N -280 -560 -280 -510 {lab=tail}
N -280 -450 -280 -340 {lab=nodep}
N -280 -480 -220 -480 {lab=vdd}
N -320 -480 -320 -410 {lab=inm}
N -1000 -410 -600 -410 {lab=inm}
N -600 -410 -320 -410 {lab=inm}
N -560 -340 -560 -250 {lab=nodep}
N -560 -190 -560 -120 {lab=outp}
N -560 -220 -500 -220 {lab=vdd}
N -640 -220 -600 -220 {lab=outm}
N -280 -340 -280 -250 {lab=nodep}
N -280 -190 -280 -120 {lab=outp}
N -340 -220 -280 -220 {lab=vdd}
N -240 -220 -140 -220 {lab=outm}
N -560 10 -560 100 {lab=vss}
N -560 -120 -560 -50 {lab=outp}
N -560 -20 -500 -20 {lab=vss}
N -640 -20 -600 -20 {lab=outm}
N -280 10 -280 100 {lab=vss}
N -280 -120 -280 -50 {lab=outp}
N -340 -20 -280 -20 {lab=vss}
N -240 -20 -140 -20 {lab=outm}
N -1000 -120 -560 -120 {lab=outp}
N -560 -120 -280 -120 {lab=outp}
N -280 -120 -140 -120 {lab=outp}
N -800 -340 -560 -340 {lab=nodep}
N -560 -340 -280 -340 {lab=nodep}
N -880 -310 -840 -310 {lab=stbb}
N -800 -310 -740 -310 {lab=vss}
N -800 -280 -800 -250 {lab=vss}
N -800 -60 -800 100 {lab=vss}
N -800 -90 -740 -90 {lab=vss}
N -880 -90 -840 -90 {lab=stbb}
N -880 -90 -880 -40 {lab=stbb}
N -1000 -40 -880 -40 {lab=stbb}
N 560 -560 560 -510 {lab=tail}
N 560 -450 560 -340 {lab=nodem}
N 500 -480 560 -480 {lab=vdd}
N 600 -480 600 -410 {lab=inp}
N 280 -560 280 -510 {lab=tail}
N 280 -450 280 -340 {lab=nodem}
N 220 -480 280 -480 {lab=vdd}
N 320 -480 320 -410 {lab=inp}
N 320 -410 600 -410 {lab=inp}
N 600 -410 1000 -410 {lab=inp}
N 560 -340 560 -250 {lab=nodem}
N 560 -190 560 -120 {lab=outm}
N 500 -220 560 -220 {lab=vdd}
N 600 -220 640 -220 {lab=outp}
N 280 -340 280 -250 {lab=nodem}
N 280 -190 280 -120 {lab=outm}
N 280 -220 340 -220 {lab=vdd}
N 140 -220 240 -220 {lab=outp}
N 560 10 560 100 {lab=vss}
N 560 -120 560 -50 {lab=outm}
N 500 -20 560 -20 {lab=vss}
N 600 -20 640 -20 {lab=outp}
N 280 10 280 100 {lab=vss}
N 280 -120 280 -50 {lab=outm}
N 280 -20 340 -20 {lab=vss}
N 140 -20 240 -20 {lab=outp}
N 560 -120 1000 -120 {lab=outm}
N 280 -120 560 -120 {lab=outm}
N 140 -120 280 -120 {lab=outm}
N 560 -340 800 -340 {lab=nodem}
N 280 -340 560 -340 {lab=nodem}
N 840 -310 880 -310 {lab=stbb}
N 740 -310 800 -310 {lab=vss}
N 800 -280 800 -250 {lab=vss}
N 800 -60 800 100 {lab=vss}
N 740 -90 800 -90 {lab=vss}
N 840 -90 880 -90 {lab=stbb}
N -1000 100 -800 100 {lab=vss}
N -800 100 -560 100 {lab=vss}
N -560 100 -280 100 {lab=vss}
N -280 100 280 100 {lab=vss}
N 280 100 560 100 {lab=vss}
N 560 100 800 100 {lab=vss}
N -140 -220 140 -120 {lab=outm}
N -140 -20 140 -120 {lab=outm}
N 140 -220 -140 -120 {lab=outp}
N 140 -20 -140 -120 {lab=outp}
T {unused} -980 30 0 0 0.2 0.2 {}
T {tail switch, on while stbb is low} 120 -700 0 0 0.2 0.2 {}
T {reset} -840 -380 0 0 0.2 0.2 {}
T {reset} -780 -40 0 0 0.2 0.2 {}
T {reset} 810 -380 0 0 0.2 0.2 {}
T {reset} 730 -40 0 0 0.2 0.2 {}
T {input pair, 2 units of 3/0.5 um a side in common centroid
L 0.5 um for a lower threshold at the 0.38 to 0.51 V preamp output
6 um a side decides 6.25 mV in 3.4 ns at ss_cold, where 3 um took 4.1 ns} -960 -690 0 0 0.2 0.2 {}
T {regeneration, 2 units a side of PMOS 1/0.13 um and NMOS 1/0.26 um
the longer NMOS pair cut the offset from 8.1 to 5.7 mV at ff_hot
and, turning on later, decides a 0.5 mV input sooner} -560 140 0 0 0.2 0.2 {}

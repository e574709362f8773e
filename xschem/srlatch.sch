v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -520 220 0 0 {name=p1 lab=set}
C {devices/ipin.sym} -520 -20 0 0 {name=p2 lab=reset}
C {devices/opin.sym} 560 -100 0 0 {name=p3 lab=q}
C {devices/opin.sym} 560 -60 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -520 -260 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 160 0 1 {name=p6 lab=vss}
C {mos/lv_pmos.sym} -220 -200 2 1 {name=M1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_pmos.sym} -220 -100 2 1 {name=M2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} -320 60 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_nmos.sym} -100 60 0 1 {name=M4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} 220 -200 2 0 {name=M5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_pmos.sym} 220 -100 2 0 {name=M6 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} 320 60 0 1 {name=M7 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_nmos.sym} 100 60 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
N -520 -260 -200 -260 {lab=vdd}
N -200 -260 -100 -260 {lab=vdd}
N -100 -260 100 -260 {lab=vdd}
N 100 -260 200 -260 {lab=vdd}
N -200 -260 -200 -230 {lab=vdd}
N 200 -260 200 -230 {lab=vdd}
N -200 -200 -100 -200 {lab=vdd}
N -200 -100 -100 -100 {lab=vdd}
N -100 -100 -100 -200 {lab=vdd}
N -100 -200 -100 -260 {lab=vdd}
N 200 -200 100 -200 {lab=vdd}
N 200 -100 100 -100 {lab=vdd}
N 100 -100 100 -200 {lab=vdd}
N 100 -200 100 -260 {lab=vdd}
N -200 -170 -200 -130 {lab=mid1}
N 200 -170 200 -130 {lab=mid2}
N -200 -70 -200 -20 {lab=q}
N -200 -20 -200 0 {lab=q}
N -300 0 -200 0 {lab=q}
N -200 0 -120 0 {lab=q}
N -300 0 -300 30 {lab=q}
N -120 0 -120 30 {lab=q}
N -200 -20 -120 -20 {lab=q}
N -120 -20 -40 -20 {lab=q}
N -40 -20 40 60 {lab=q}
N 40 60 80 60 {lab=q}
N 200 -70 200 -20 {lab=qb}
N 200 -20 200 0 {lab=qb}
N 120 0 200 0 {lab=qb}
N 200 0 300 0 {lab=qb}
N 300 0 300 30 {lab=qb}
N 120 0 120 30 {lab=qb}
N 200 -20 120 -20 {lab=qb}
N 120 -20 40 -20 {lab=qb}
N 40 -20 -40 60 {lab=qb}
N -40 60 -80 60 {lab=qb}
N -520 -20 -380 -20 {lab=reset}
N -380 -200 -380 -20 {lab=reset}
N -380 -20 -380 60 {lab=reset}
N -380 -200 -240 -200 {lab=reset}
N -380 60 -340 60 {lab=reset}
N 380 -200 380 -20 {lab=set}
N 380 -20 380 60 {lab=set}
N 240 -200 380 -200 {lab=set}
N 340 60 380 60 {lab=set}
N -240 -100 -280 -100 {lab=qb}
N 240 -100 280 -100 {lab=q}
N -300 90 -300 160 {lab=vss}
N -120 90 -120 160 {lab=vss}
N 120 90 120 160 {lab=vss}
N 300 90 300 160 {lab=vss}
N -520 160 -300 160 {lab=vss}
N -300 160 -210 160 {lab=vss}
N -210 160 -120 160 {lab=vss}
N -300 60 -210 60 {lab=vss}
N -120 60 -210 60 {lab=vss}
N -210 60 -210 160 {lab=vss}
N -120 160 120 160 {lab=vss}
N 120 160 210 160 {lab=vss}
N 210 160 300 160 {lab=vss}
N 300 60 210 60 {lab=vss}
N 120 60 210 60 {lab=vss}
N 210 60 210 160 {lab=vss}
C {devices/lab_wire.sym} -200 -150 0 0 {name=l1 lab=mid1}
C {devices/lab_wire.sym} 200 -150 0 1 {name=l2 lab=mid2}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l3 lab=qb}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l4 lab=q}
T {NOR q} -260 -320 0 0 0.3 0.3 {}
T {NOR qb} 160 -320 0 0 0.3 0.3 {}
C {devices/lab_wire.sym} -120 -20 0 0 {name=l6 lab=q}
C {devices/lab_wire.sym} 120 -20 0 1 {name=l7 lab=qb}
N 380 -20 460 -20 {lab=set}
N 460 -20 460 220 {lab=set}
N -520 220 460 220 {lab=set}

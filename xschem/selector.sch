v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=tlo}
C {devices/ipin.sym} -400 0 0 0 {name=p2 lab=thi}
C {devices/ipin.sym} -400 -800 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -400 -760 0 0 {name=p4 lab=selb}
C {devices/opin.sym} 500 -400 0 0 {name=p5 lab=main}
C {devices/opin.sym} 500 400 0 0 {name=p6 lab=twin}
C {devices/iopin.sym} -400 -880 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 840 0 1 {name=p8 lab=vss}
C {mos/lv_nmos.sym} 0 -470 1 1 {name=M1 w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} 0 -730 1 0 {name=M2 w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} 0 -70 1 1 {name=M3 w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} 0 -330 1 0 {name=M4 w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} 0 330 1 1 {name=M5 w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} 0 70 1 0 {name=M6 w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} 0 730 1 1 {name=M7 w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} 0 470 1 0 {name=M8 w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
N -50 -710 -30 -710 {lab=tlo}
N -50 -490 -30 -490 {lab=tlo}
N -50 -710 -50 -600 {lab=tlo}
N -50 -600 -50 -490 {lab=tlo}
N 30 -710 50 -710 {lab=main}
N 30 -490 50 -490 {lab=main}
N 50 -710 50 -600 {lab=main}
N 50 -600 50 -490 {lab=main}
N 0 -710 0 -700 {lab=vdd}
N 0 -700 -10 -700 {lab=vdd}
N -10 -700 -10 -620 {lab=vdd}
N 0 -490 0 -500 {lab=vss}
N 0 -500 -10 -500 {lab=vss}
N -10 -500 -10 -580 {lab=vss}
N 0 -750 0 -770 {lab=sel}
N 0 -450 0 -430 {lab=selb}
N 50 -600 300 -600 {lab=main}
N -50 -310 -30 -310 {lab=thi}
N -50 -90 -30 -90 {lab=thi}
N -50 -310 -50 -200 {lab=thi}
N -50 -200 -50 -90 {lab=thi}
N 30 -310 50 -310 {lab=main}
N 30 -90 50 -90 {lab=main}
N 50 -310 50 -200 {lab=main}
N 50 -200 50 -90 {lab=main}
N 0 -310 0 -300 {lab=vdd}
N 0 -300 -10 -300 {lab=vdd}
N -10 -300 -10 -220 {lab=vdd}
N 0 -90 0 -100 {lab=vss}
N 0 -100 -10 -100 {lab=vss}
N -10 -100 -10 -180 {lab=vss}
N 0 -350 0 -370 {lab=selb}
N 0 -50 0 -30 {lab=sel}
N 50 -200 300 -200 {lab=main}
N -50 90 -30 90 {lab=thi}
N -50 310 -30 310 {lab=thi}
N -50 90 -50 200 {lab=thi}
N -50 200 -50 310 {lab=thi}
N 30 90 50 90 {lab=twin}
N 30 310 50 310 {lab=twin}
N 50 90 50 200 {lab=twin}
N 50 200 50 310 {lab=twin}
N 0 90 0 100 {lab=vdd}
N 0 100 -10 100 {lab=vdd}
N -10 100 -10 180 {lab=vdd}
N 0 310 0 300 {lab=vss}
N 0 300 -10 300 {lab=vss}
N -10 300 -10 220 {lab=vss}
N 0 50 0 30 {lab=sel}
N 0 350 0 370 {lab=selb}
N 50 200 300 200 {lab=twin}
N -50 490 -30 490 {lab=tlo}
N -50 710 -30 710 {lab=tlo}
N -50 490 -50 600 {lab=tlo}
N -50 600 -50 710 {lab=tlo}
N 30 490 50 490 {lab=twin}
N 30 710 50 710 {lab=twin}
N 50 490 50 600 {lab=twin}
N 50 600 50 710 {lab=twin}
N 0 490 0 500 {lab=vdd}
N 0 500 -10 500 {lab=vdd}
N -10 500 -10 580 {lab=vdd}
N 0 710 0 700 {lab=vss}
N 0 700 -10 700 {lab=vss}
N -10 700 -10 620 {lab=vss}
N 0 450 0 430 {lab=selb}
N 0 750 0 770 {lab=sel}
N 50 600 300 600 {lab=twin}
N -400 -600 -50 -600 {lab=tlo}
N -400 0 -150 0 {lab=thi}
N -150 -200 -150 0 {lab=thi}
N -150 0 -150 200 {lab=thi}
N -150 -200 -50 -200 {lab=thi}
N -150 200 -50 200 {lab=thi}
N -50 600 -100 600 {lab=tlo}
N 300 -600 300 -400 {lab=main}
N 300 -400 300 -200 {lab=main}
N 300 -400 500 -400 {lab=main}
N 300 200 300 400 {lab=twin}
N 300 400 300 600 {lab=twin}
N 300 400 500 400 {lab=twin}
C {devices/lab_pin.sym} -10 -620 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -10 -580 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 0 -770 0 1 {name=l3 lab=sel}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l4 lab=selb}
C {devices/lab_pin.sym} -10 -220 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -10 -180 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l7 lab=selb}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l8 lab=sel}
C {devices/lab_pin.sym} -10 180 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -10 220 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 0 30 0 1 {name=l11 lab=sel}
C {devices/lab_pin.sym} 0 370 0 1 {name=l12 lab=selb}
C {devices/lab_pin.sym} -10 580 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -10 620 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 0 430 0 1 {name=l15 lab=selb}
C {devices/lab_pin.sym} 0 770 0 1 {name=l16 lab=sel}
C {devices/lab_pin.sym} -100 600 0 0 {name=l17 lab=tlo}
T {tlo to main
while sel is 0} 90 -670 0 0 0.2 0.2 {}
T {thi to main
while sel is 1} 90 -270 0 0 0.2 0.2 {}
T {thi to twin
while sel is 0} 90 130 0 0 0.2 0.2 {}
T {tlo to twin
while sel is 1} 90 530 0 0 0.2 0.2 {}
T {L 0.5u NMOS and L 0.3u PMOS, where the reverse short-channel effect lowers Vth
7 kohm worst case at ss_cold mid-scale} -200 -880 0 0 0.2 0.2 {}

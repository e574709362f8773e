v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1560 -200 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} 1560 -200 0 1 {name=p2 lab=vref}
C {devices/ipin.sym} -1560 -460 0 0 {name=p3 lab=vbias}
C {devices/opin.sym} 1560 -140 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 1560 -80 0 0 {name=p5 lab=outm}
C {devices/iopin.sym} -1560 -540 0 1 {name=p6 lab=vddh}
C {devices/iopin.sym} -1560 80 0 1 {name=p7 lab=vss}
C {mos/hv_pmos.sym} -20 -460 2 1 {name=M1 w=16u l=2u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -770 -30 0 0 {name=R1 w=1u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 770 -30 0 0 {name=R2 w=1u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {mos/hv_pmos.sym} -1420 -280 2 1 {name=MA1 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} -1240 -280 2 1 {name=MA2 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} -1060 -280 2 1 {name=MA3 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} -880 -280 2 1 {name=MA4 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} -700 -280 2 1 {name=MA5 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} -520 -280 2 1 {name=MA6 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} -340 -280 2 1 {name=MA7 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} -160 -280 2 1 {name=MA8 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} 1420 -280 2 0 {name=MB1 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} 1240 -280 2 0 {name=MB2 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} 1060 -280 2 0 {name=MB3 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} 880 -280 2 0 {name=MB4 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} 700 -280 2 0 {name=MB5 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} 520 -280 2 0 {name=MB6 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} 340 -280 2 0 {name=MB7 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {mos/hv_pmos.sym} 160 -280 2 0 {name=MB8 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1340 -280 0 1 {name=lMA1 lab=vddh}
C {devices/lab_pin.sym} -1160 -280 0 1 {name=lMA2 lab=vddh}
C {devices/lab_pin.sym} -980 -280 0 1 {name=lMA3 lab=vddh}
C {devices/lab_pin.sym} -800 -280 0 1 {name=lMA4 lab=vddh}
C {devices/lab_pin.sym} -620 -280 0 1 {name=lMA5 lab=vddh}
C {devices/lab_pin.sym} -440 -280 0 1 {name=lMA6 lab=vddh}
C {devices/lab_pin.sym} -260 -280 0 1 {name=lMA7 lab=vddh}
C {devices/lab_pin.sym} -80 -280 0 1 {name=lMA8 lab=vddh}
C {devices/lab_pin.sym} 1340 -280 0 0 {name=lMB1 lab=vddh}
C {devices/lab_pin.sym} 1160 -280 0 0 {name=lMB2 lab=vddh}
C {devices/lab_pin.sym} 980 -280 0 0 {name=lMB3 lab=vddh}
C {devices/lab_pin.sym} 800 -280 0 0 {name=lMB4 lab=vddh}
C {devices/lab_pin.sym} 620 -280 0 0 {name=lMB5 lab=vddh}
C {devices/lab_pin.sym} 440 -280 0 0 {name=lMB6 lab=vddh}
C {devices/lab_pin.sym} 260 -280 0 0 {name=lMB7 lab=vddh}
C {devices/lab_pin.sym} 80 -280 0 0 {name=lMB8 lab=vddh}
C {devices/lab_wire.sym} -60 -360 0 0 {name=l1 lab=tail}
C {devices/lab_wire.sym} -220 -140 0 0 {name=l2 lab=outm}
N 0 -540 0 -490 {lab=vddh}
N 0 -460 100 -460 {lab=vddh}
N 100 -540 100 -460 {lab=vddh}
N -1560 -540 0 -540 {lab=vddh}
N 0 -540 100 -540 {lab=vddh}
N -1560 -460 -40 -460 {lab=vbias}
N 0 -430 0 -360 {lab=tail}
N -1400 -360 -1400 -310 {lab=tail}
N -1400 -250 -1400 -140 {lab=outm}
N -1440 -280 -1440 -200 {lab=vin}
N -1400 -280 -1340 -280 {lab=vddh}
N -1220 -360 -1220 -310 {lab=tail}
N -1220 -250 -1220 -140 {lab=outm}
N -1260 -280 -1260 -200 {lab=vin}
N -1220 -280 -1160 -280 {lab=vddh}
N -1040 -360 -1040 -310 {lab=tail}
N -1040 -250 -1040 -140 {lab=outm}
N -1080 -280 -1080 -200 {lab=vin}
N -1040 -280 -980 -280 {lab=vddh}
N -860 -360 -860 -310 {lab=tail}
N -860 -250 -860 -140 {lab=outm}
N -900 -280 -900 -200 {lab=vin}
N -860 -280 -800 -280 {lab=vddh}
N -680 -360 -680 -310 {lab=tail}
N -680 -250 -680 -140 {lab=outm}
N -720 -280 -720 -200 {lab=vin}
N -680 -280 -620 -280 {lab=vddh}
N -500 -360 -500 -310 {lab=tail}
N -500 -250 -500 -140 {lab=outm}
N -540 -280 -540 -200 {lab=vin}
N -500 -280 -440 -280 {lab=vddh}
N -320 -360 -320 -310 {lab=tail}
N -320 -250 -320 -140 {lab=outm}
N -360 -280 -360 -200 {lab=vin}
N -320 -280 -260 -280 {lab=vddh}
N -140 -360 -140 -310 {lab=tail}
N -140 -250 -140 -140 {lab=outm}
N -180 -280 -180 -200 {lab=vin}
N -140 -280 -80 -280 {lab=vddh}
N -1400 -360 -1220 -360 {lab=tail}
N -1220 -360 -1040 -360 {lab=tail}
N -1040 -360 -860 -360 {lab=tail}
N -860 -360 -680 -360 {lab=tail}
N -680 -360 -500 -360 {lab=tail}
N -500 -360 -320 -360 {lab=tail}
N -320 -360 -140 -360 {lab=tail}
N -140 -360 0 -360 {lab=tail}
N -1400 -140 -1220 -140 {lab=outm}
N -1220 -140 -1040 -140 {lab=outm}
N -1040 -140 -860 -140 {lab=outm}
N -860 -140 -770 -140 {lab=outm}
N -770 -140 -680 -140 {lab=outm}
N -680 -140 -500 -140 {lab=outm}
N -500 -140 -320 -140 {lab=outm}
N -320 -140 -140 -140 {lab=outm}
N -1560 -200 -1440 -200 {lab=vin}
N -1440 -200 -1260 -200 {lab=vin}
N -1260 -200 -1080 -200 {lab=vin}
N -1080 -200 -900 -200 {lab=vin}
N -900 -200 -720 -200 {lab=vin}
N -720 -200 -540 -200 {lab=vin}
N -540 -200 -360 -200 {lab=vin}
N -360 -200 -180 -200 {lab=vin}
N 1400 -360 1400 -310 {lab=tail}
N 1400 -250 1400 -140 {lab=outp}
N 1440 -280 1440 -200 {lab=vref}
N 1340 -280 1400 -280 {lab=vddh}
N 1220 -360 1220 -310 {lab=tail}
N 1220 -250 1220 -140 {lab=outp}
N 1260 -280 1260 -200 {lab=vref}
N 1160 -280 1220 -280 {lab=vddh}
N 1040 -360 1040 -310 {lab=tail}
N 1040 -250 1040 -140 {lab=outp}
N 1080 -280 1080 -200 {lab=vref}
N 980 -280 1040 -280 {lab=vddh}
N 860 -360 860 -310 {lab=tail}
N 860 -250 860 -140 {lab=outp}
N 900 -280 900 -200 {lab=vref}
N 800 -280 860 -280 {lab=vddh}
N 680 -360 680 -310 {lab=tail}
N 680 -250 680 -140 {lab=outp}
N 720 -280 720 -200 {lab=vref}
N 620 -280 680 -280 {lab=vddh}
N 500 -360 500 -310 {lab=tail}
N 500 -250 500 -140 {lab=outp}
N 540 -280 540 -200 {lab=vref}
N 440 -280 500 -280 {lab=vddh}
N 320 -360 320 -310 {lab=tail}
N 320 -250 320 -140 {lab=outp}
N 360 -280 360 -200 {lab=vref}
N 260 -280 320 -280 {lab=vddh}
N 140 -360 140 -310 {lab=tail}
N 140 -250 140 -140 {lab=outp}
N 180 -280 180 -200 {lab=vref}
N 80 -280 140 -280 {lab=vddh}
N 140 -360 320 -360 {lab=tail}
N 320 -360 500 -360 {lab=tail}
N 500 -360 680 -360 {lab=tail}
N 680 -360 860 -360 {lab=tail}
N 860 -360 1040 -360 {lab=tail}
N 1040 -360 1220 -360 {lab=tail}
N 1220 -360 1400 -360 {lab=tail}
N 0 -360 140 -360 {lab=tail}
N 140 -140 320 -140 {lab=outp}
N 320 -140 500 -140 {lab=outp}
N 500 -140 680 -140 {lab=outp}
N 680 -140 770 -140 {lab=outp}
N 770 -140 860 -140 {lab=outp}
N 860 -140 1040 -140 {lab=outp}
N 1040 -140 1220 -140 {lab=outp}
N 1220 -140 1400 -140 {lab=outp}
N 180 -200 360 -200 {lab=vref}
N 360 -200 540 -200 {lab=vref}
N 540 -200 720 -200 {lab=vref}
N 720 -200 900 -200 {lab=vref}
N 900 -200 1080 -200 {lab=vref}
N 1080 -200 1260 -200 {lab=vref}
N 1260 -200 1440 -200 {lab=vref}
N 1440 -200 1560 -200 {lab=vref}
N -770 -140 -770 -60 {lab=outm}
N -770 0 -770 80 {lab=vss}
N 770 -140 770 -60 {lab=outp}
N 770 0 770 80 {lab=vss}
N -1560 80 -770 80 {lab=vss}
N -770 80 770 80 {lab=vss}
N 1400 -140 1560 -140 {lab=outp}
T {16/2 um against the 40/2 um bias diode
23.5 uA, 64 tails in 5 mW} 160 -520 0 0 0.2 0.2 {}
T {8 units of 5.5/0.5 um, 22 um2, each its own instance
for its own length draw, as the cross-quad places them
junction areas of one gate in shared diffusion} -1300 -460 0 0 0.2 0.2 {}
T {matches half A unit for unit} 620 -460 0 0 0.2 0.2 {}
T {37.7 kohm, 0.44 V at 11.7 uA, tau 1.4 ns
1 um wide for 0.2 mV load mismatch} -1110 -60 0 0 0.2 0.2 {}
T {matches R1} 490 -60 0 0 0.2 0.2 {}

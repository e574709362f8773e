v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vbias}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=outm}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vddh}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {mos/hv_pmos.sym} 200 -400 0 0 {name=M1 w=16u l=2u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l1 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l2 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l3 sig_type=std_logic lab=vddh}
T {16/2 against the 40/2 bias diode, 23.5 uA, 64 tails in 5 mW} 260 -350 0 0 0.2 0.2 {}
C {mos/hv_pmos.sym} 620 -400 0 0 {name=M2 w=44u l=0.5u ng=4 m=1 as=11.66p ad=8.36p ps=68.12u pd=45.52u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l4 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l7 sig_type=std_logic lab=vddh}
T {W*L 22 um2 for 1.35 mV pair offset, W/L 88 for gm/Id 13 at 125 C, 4 fingers for drain capacitance} 680 -350 0 0 0.2 0.2 {}
C {mos/hv_pmos.sym} 1040 -400 0 0 {name=M3 w=44u l=0.5u ng=4 m=1 as=11.66p ad=8.36p ps=68.12u pd=45.52u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l8 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l9 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l11 sig_type=std_logic lab=vddh}
T {matches M2} 1100 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 -400 0 0 {name=R1 w=1u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 -430 0 0 {name=l12 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1460 -370 0 0 {name=l13 sig_type=std_logic lab=vss}
T {37.7 kOhm, V_RL 0.44 V at 11.7 uA, tau 1.4 ns, 1 um wide for 0.2 mV load mismatch} 1520 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 -400 0 0 {name=R2 w=1u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1880 -430 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
T {matches R1} 1940 -350 0 0 0.2 0.2 {}

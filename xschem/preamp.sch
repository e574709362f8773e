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
C {sg13g2_pr/rppd.sym} 1460 -400 0 0 {name=R1 w=1u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 -430 0 0 {name=l12 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1460 -370 0 0 {name=l13 sig_type=std_logic lab=vss}
T {37.7 kOhm, V_RL 0.44 V at 11.7 uA, tau 1.4 ns, 1 um wide for 0.2 mV load mismatch} 1520 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 -400 0 0 {name=R2 w=1u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1880 -430 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
T {matches R1} 1940 -350 0 0 0.2 0.2 {}
C {mos/hv_pmos.sym} 200 200 0 0 {name=MA1 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=lAd0 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 180 200 0 0 {name=lAg0 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 230 0 0 {name=lAs0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 200 0 0 {name=lAb0 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 480 200 0 0 {name=MA2 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=lAd1 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 460 200 0 0 {name=lAg1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 500 230 0 0 {name=lAs1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 200 0 0 {name=lAb1 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 760 200 0 0 {name=MA3 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 0 {name=lAd2 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 740 200 0 0 {name=lAg2 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 780 230 0 0 {name=lAs2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 200 0 0 {name=lAb2 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 1040 200 0 0 {name=MA4 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=lAd3 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1020 200 0 0 {name=lAg3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1060 230 0 0 {name=lAs3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 200 0 0 {name=lAb3 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 1320 200 0 0 {name=MA5 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 0 {name=lAd4 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1300 200 0 0 {name=lAg4 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1340 230 0 0 {name=lAs4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1340 200 0 0 {name=lAb4 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 1600 200 0 0 {name=MA6 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=lAd5 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lAg5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 230 0 0 {name=lAs5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 200 0 0 {name=lAb5 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 1880 200 0 0 {name=MA7 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 0 {name=lAd6 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1860 200 0 0 {name=lAg6 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1900 230 0 0 {name=lAs6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1900 200 0 0 {name=lAb6 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 2160 200 0 0 {name=MA8 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 170 0 0 {name=lAd7 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 2140 200 0 0 {name=lAg7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2180 230 0 0 {name=lAs7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2180 200 0 0 {name=lAb7 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 200 500 0 0 {name=MB1 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=lBd0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 500 0 0 {name=lBg0 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 530 0 0 {name=lBs0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 500 0 0 {name=lBb0 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 480 500 0 0 {name=MB2 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=lBd1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 460 500 0 0 {name=lBg1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 500 530 0 0 {name=lBs1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 500 0 0 {name=lBb1 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 760 500 0 0 {name=MB3 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 470 0 0 {name=lBd2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 500 0 0 {name=lBg2 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 780 530 0 0 {name=lBs2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 500 0 0 {name=lBb2 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 1040 500 0 0 {name=MB4 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=lBd3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 500 0 0 {name=lBg3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1060 530 0 0 {name=lBs3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 500 0 0 {name=lBb3 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 1320 500 0 0 {name=MB5 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 470 0 0 {name=lBd4 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 500 0 0 {name=lBg4 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1340 530 0 0 {name=lBs4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1340 500 0 0 {name=lBb4 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 1600 500 0 0 {name=MB6 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=lBd5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1580 500 0 0 {name=lBg5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 530 0 0 {name=lBs5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 500 0 0 {name=lBb5 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 1880 500 0 0 {name=MB7 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 470 0 0 {name=lBd6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1860 500 0 0 {name=lBg6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1900 530 0 0 {name=lBs6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1900 500 0 0 {name=lBb6 sig_type=std_logic lab=vddh}
C {mos/hv_pmos.sym} 2160 500 0 0 {name=MB8 w=5.5u l=0.5u ng=1 m=1 as=1.045p ad=1.045p ps=5.69u pd=5.69u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 470 0 0 {name=lBd7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2140 500 0 0 {name=lBg7 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2180 530 0 0 {name=lBs7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2180 500 0 0 {name=lBb7 sig_type=std_logic lab=vddh}
T {input half A, 8 units of 5.5/0.5 um, 22 um2 in all. Each unit is its own instance, so each gets its own length draw (3 nm, not scaled by area), as the cross-quad places them. Junction areas are those of one gate in a strip of shared diffusion} 200 250 0 0 0.2 0.2 {}
T {reference half B, matches A unit for unit} 200 550 0 0 0.2 0.2 {}

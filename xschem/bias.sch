v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=vbias}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vddh}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
C {mos/hv_pmos.sym} 200 -400 0 0 {name=M1 w=40u l=2u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l176 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l177 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l178 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l179 sig_type=std_logic lab=vddh}
T {40/2, 1.1 V source-gate, V_RL follows vddh - V_SG with the 16/2 tails} 260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -400 0 0 {name=R1 w=1u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l180 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l181 sig_type=std_logic lab=vss}
T {146 um like the loads, 58 uA and 0.19 mW at 3.3 V} 680 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -400 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -430 0 0 {name=l182 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1040 -370 0 0 {name=l183 sig_type=std_logic lab=vbias}
T {600 fF from vddh, so the tails follow vddh steps} 1100 -350 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 480 0 0 0 {name=p1 lab=vbias}
C {devices/iopin.sym} -280 -180 0 1 {name=p2 lab=vddh}
C {devices/iopin.sym} -280 180 0 1 {name=p3 lab=vss}
C {mos/hv_pmos.sym} 0 -80 2 1 {name=M1 w=40u l=2u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 80 0 0 {name=R1 w=1u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 280 -80 0 1 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N -280 -180 20 -180 {lab=vddh}
N 20 -180 140 -180 {lab=vddh}
N 140 -180 280 -180 {lab=vddh}
N 20 -180 20 -110 {lab=vddh}
N 20 -80 140 -80 {lab=vddh}
N 140 -180 140 -80 {lab=vddh}
N 280 -180 280 -110 {lab=vddh}
N 20 -50 20 0 {lab=vbias}
N -40 -80 -20 -80 {lab=vbias}
N -40 -80 -40 0 {lab=vbias}
N -40 0 20 0 {lab=vbias}
N 20 0 20 50 {lab=vbias}
N 20 0 280 0 {lab=vbias}
N 280 -50 280 0 {lab=vbias}
N 280 0 480 0 {lab=vbias}
N 20 110 20 180 {lab=vss}
N -280 180 20 180 {lab=vss}
T {40/2 at 1.1 V source-gate
V_RL follows vddh - V_SG with the 16/2 tails} -330 -120 0 0 0.2 0.2 {}
T {146 um like the loads
58 uA and 0.19 mW at 3.3 V} 160 60 0 0 0.2 0.2 {}
T {600 fF from vddh, so the
tails follow vddh steps} 320 -140 0 0 0.2 0.2 {}

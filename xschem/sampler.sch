v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -480 0 0 0 {name=p0 lab=vin}
C {opin.sym} 840 0 0 0 {name=p1 lab=vhold}
C {ipin.sym} -480 240 0 0 {name=p2 lab=trk}
C {ipin.sym} -480 -240 0 0 {name=p3 lab=trkb}
C {iopin.sym} -480 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} 760 240 0 0 {name=p5 lab=vss}
C {mos/lv_nmos.sym} -200 170 1 1 {name=Mn w=16u l=0.3u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} -200 -170 1 0 {name=Mp w=24u l=0.3u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u model=sg13_lv_pmos spiceprefix=X}
C {mos/lv_nmos.sym} 60 170 1 1 {name=Mnd w=11.68u l=0.3u ng=2 m=1 as=3.971p ad=2.219p ps=24.72u pd=12.44u model=sg13_lv_nmos spiceprefix=X}
C {mos/lv_pmos.sym} 60 -170 1 0 {name=Mpd w=18.48u l=0.3u ng=4 m=1 as=4.897p ad=3.511p ps=29.84u pd=20u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 30 0 0 {name=Ch model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {capa.sym} 680 30 0 0 {name=Cw value=100f m=1}
N -480 0 -250 0 {lab=vin}
N -250 -150 -250 0 {lab=vin}
N -250 0 -250 150 {lab=vin}
N -250 -150 -230 -150 {lab=vin}
N -250 150 -230 150 {lab=vin}
N -170 -150 -150 -150 {lab=vhold}
N -170 150 -150 150 {lab=vhold}
N -150 -150 -150 0 {lab=vhold}
N -150 0 -150 150 {lab=vhold}
N -150 0 10 0 {lab=vhold}
N 10 -150 10 0 {lab=vhold}
N 10 0 10 150 {lab=vhold}
N 10 -150 30 -150 {lab=vhold}
N 10 150 30 150 {lab=vhold}
N 10 0 110 0 {lab=vhold}
N 90 -150 110 -150 {lab=vhold}
N 90 150 110 150 {lab=vhold}
N 110 -150 110 0 {lab=vhold}
N 110 0 110 150 {lab=vhold}
N 110 0 560 0 {lab=vhold}
N 560 0 680 0 {lab=vhold}
N 680 0 840 0 {lab=vhold}
N -480 -240 -200 -240 {lab=trkb}
N -200 -240 -200 -190 {lab=trkb}
N -480 240 -200 240 {lab=trk}
N -200 240 -200 190 {lab=trk}
N 60 -190 60 -220 {lab=trk}
N 60 190 60 220 {lab=trkb}
N -200 -150 -200 -140 {lab=vdd}
N -200 -140 -210 -140 {lab=vdd}
N -210 -140 -210 -30 {lab=vdd}
N -200 150 -200 140 {lab=vss}
N -200 140 -210 140 {lab=vss}
N -210 140 -210 30 {lab=vss}
N 60 -150 60 -140 {lab=vdd}
N 60 -140 50 -140 {lab=vdd}
N 50 -140 50 -30 {lab=vdd}
N 60 150 60 140 {lab=vss}
N 60 140 50 140 {lab=vss}
N 50 140 50 30 {lab=vss}
N 560 60 560 240 {lab=vss}
N 680 60 680 240 {lab=vss}
N 560 240 680 240 {lab=vss}
N 680 240 760 240 {lab=vss}
C {lab_pin.sym} -210 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -210 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 50 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 50 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 60 -220 0 1 {name=l5 lab=trk}
C {lab_pin.sym} 60 220 0 1 {name=l6 lab=trkb}
T {1.5x the NMOS width balances the pair at ss_cold} -340 -310 0 0 0.2 0.2 {}
T {L 0.3u for the lowest lv threshold
W for 1.1 kohm at ss_cold near 0.63 V} -340 280 0 0 0.2 0.2 {}
T {dummy at 0.77 of the main width
pedestal under 1 mV from 0.2 to 1.0 V} 0 -310 0 0 0.2 0.2 {}
T {dummy at 0.73 of the main width, because the
hold side takes most of the channel charge} 0 280 0 0 0.2 0.2 {}
T {Ch 1.35 pF, a one-code step settles to 0.14 LSB
in a 17 ns track at ss_cold with 2 pF of slice gates
Cw estimated vhold wire, 800 um of Metal3} 400 -150 0 0 0.2 0.2 {}

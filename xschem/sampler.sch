v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p0 lab=vin}
C {opin.sym} -300 -80 0 0 {name=p1 lab=vhold}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=trk}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=trkb}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vss}
C {mos/lv_nmos.sym} 0 0 0 0 {name=Mn w=16u l=0.3u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMn_20_-30 lab=vhold}
C {lab_pin.sym} -20 0 2 0 {name=lMn_-20_0 lab=trk}
C {lab_pin.sym} 20 30 0 0 {name=lMn_20_30 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=lMn_20_0 lab=vss}
T {L 0.3u sits near the lowest threshold of the lv devices, which rises again at 0.13u. Width sets 1.1 kohm at ss_cold near 0.63 V.} -40 50 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 250 0 0 0 {name=Mp w=24u l=0.3u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=lMp_270_-30 lab=vhold}
C {lab_pin.sym} 230 0 2 0 {name=lMp_230_0 lab=trkb}
C {lab_pin.sym} 270 30 0 0 {name=lMp_270_30 lab=vin}
C {lab_pin.sym} 270 0 0 0 {name=lMp_270_0 lab=vdd}
T {1.5 times the NMOS width balances the pair across the band at ss_cold.} 210 50 0 0 0.2 0.2 {}
C {mos/lv_nmos.sym} 500 0 0 0 {name=Mnd w=11.68u l=0.3u ng=2 m=1 as=3.971p ad=2.219p ps=24.72u pd=12.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=lMnd_520_-30 lab=vhold}
C {lab_pin.sym} 480 0 2 0 {name=lMnd_480_0 lab=trkb}
C {lab_pin.sym} 520 30 0 0 {name=lMnd_520_30 lab=vhold}
C {lab_pin.sym} 520 0 0 0 {name=lMnd_520_0 lab=vss}
T {Dummy at 0.73 of the main width. The hold side takes most of the channel charge through a 1 kohm source, so half-size dummies left the pedestal between -2.0 and +4.4 mV at ss_cold.} 460 50 0 0 0.2 0.2 {}
C {mos/lv_pmos.sym} 750 0 0 0 {name=Mpd w=18.48u l=0.3u ng=4 m=1 as=4.897p ad=3.511p ps=29.84u pd=20u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=lMpd_770_-30 lab=vhold}
C {lab_pin.sym} 730 0 2 0 {name=lMpd_730_0 lab=trk}
C {lab_pin.sym} 770 30 0 0 {name=lMpd_770_30 lab=vhold}
C {lab_pin.sym} 770 0 0 0 {name=lMpd_770_0 lab=vdd}
T {Dummy at 0.77 of the main width, set with the NMOS dummy so the pedestal moves less than 1 mV over 0.2 to 1.0 V at all four corners.} 710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Ch model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=lch0 lab=vhold}
C {lab_pin.sym} 1000 30 0 0 {name=lch1 lab=vss}
T {Hold capacitor, 1.35 pF. With about 2 pF of slice gates the node is 3.6 to 4.0 pF, and a one-code step settles to 0.14 LSB in a 17 ns track at ss_cold.} 960 50 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw value=100f m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=lcw0 lab=vhold}
C {lab_pin.sym} 1200 30 0 0 {name=lcw1 lab=vss}
T {Estimated vhold wire, about 800 um of Metal3 along 32 slices at 0.12 fF/um.} 1160 50 0 0 0.2 0.2 {}

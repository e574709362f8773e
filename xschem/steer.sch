v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_msb lab=msb}
C {ipin.sym} -400 40 0 0 {name=p_test_en lab=test_en}
C {ipin.sym} -400 80 0 0 {name=p_msb_force lab=msb_force}
C {opin.sym} -400 120 0 0 {name=p_sel lab=sel}
C {opin.sym} -400 160 0 0 {name=p_selb lab=selb}
C {iopin.sym} -400 200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
T {Test multiplexer} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_2.sym} 0 0 0 0 {name=xmux VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -20 0 1 {name=l_xmux_A0 lab=msb}
C {lab_pin.sym} -40 20 0 1 {name=l_xmux_A1 lab=msb_force}
C {lab_pin.sym} -40 60 0 1 {name=l_xmux_S lab=test_en}
C {lab_pin.sym} 40 0 0 0 {name=l_xmux_X lab=select}
T {mux2_2: slice 0 in normal operation, the forced MSB in test mode} -60 70 0 0 0.2 0.2 {}
T {Select-line drivers} 250 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 250 0 0 0 {name=xsa VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 0 0 1 {name=l_xsa_A lab=select}
C {lab_pin.sym} 290 0 0 0 {name=l_xsa_Y lab=select_a}
T {sel follows select through two stages and selb through three.
The inv_2 aligners pull the two inner nodes together.} 190 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 250 200 0 0 {name=xsc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 200 0 1 {name=l_xsc_A lab=select}
C {lab_pin.sym} 290 200 0 0 {name=l_xsc_Y lab=select_c}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 450 200 0 0 {name=xsb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 200 0 1 {name=l_xsb_A lab=select_c}
C {lab_pin.sym} 490 200 0 0 {name=l_xsb_Y lab=select_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 650 -100 0 0 {name=xsk1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 -100 0 1 {name=l_xsk1_A lab=select_a}
C {lab_pin.sym} 690 -100 0 0 {name=l_xsk1_Y lab=select_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 650 300 0 0 {name=xsk2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 300 0 1 {name=l_xsk2_A lab=select_b}
C {lab_pin.sym} 690 300 0 0 {name=l_xsk2_Y lab=select_a}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 850 0 0 0 {name=xso VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 0 0 1 {name=l_xso_A lab=select_a}
C {lab_pin.sym} 890 0 0 0 {name=l_xso_Y lab=sel}
T {inv_16: 32 slices of select gates and the wire} 790 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 850 200 0 0 {name=xsob VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 200 0 1 {name=l_xsob_A lab=select_b}
C {lab_pin.sym} 890 200 0 0 {name=l_xsob_Y lab=selb}
T {inv_16: same drive as sel for equal edges} 790 270 0 0 0.2 0.2 {}
T {Wire estimates} 1100 -220 0 0 0.2 0.2 {}
C {capa.sym} 1150 0 0 0 {name=cw1 m=1 value=0.3p footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1150 -30 0 0 {name=l_cw1_p lab=sel}
C {lab_pin.sym} 1150 30 0 0 {name=l_cw1_m lab=vss}
T {sel across 32 slices, about 0.3 pF} 1170 -10 0 0 0.2 0.2 {}
C {capa.sym} 1150 150 0 0 {name=cw2 m=1 value=0.3p footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1150 120 0 0 {name=l_cw2_p lab=selb}
C {lab_pin.sym} 1150 180 0 0 {name=l_cw2_m lab=vss}
T {selb across 32 slices, about 0.3 pF} 1170 140 0 0 0.2 0.2 {}

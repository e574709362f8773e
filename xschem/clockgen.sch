v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 40 0 0 {name=p_trk lab=trk}
C {opin.sym} -400 80 0 0 {name=p_trkb lab=trkb}
C {opin.sym} -400 120 0 0 {name=p_stb_msb lab=stb_msb}
C {opin.sym} -400 160 0 0 {name=p_stb_msbb lab=stb_msbb}
C {opin.sym} -400 200 0 0 {name=p_stb_lsb lab=stb_lsb}
C {opin.sym} -400 240 0 0 {name=p_stb_lsbb lab=stb_lsbb}
C {iopin.sym} -400 280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p_vss lab=vss}
T {Input buffer} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=xin1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 1 {name=l_xin1_A lab=clk}
C {lab_pin.sym} 40 0 0 0 {name=l_xin1_Y lab=clkn}
T {inv_2: light load on the 50 ohm clock line} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 0 0 0 {name=xin2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 0 0 1 {name=l_xin2_A lab=clkn}
C {lab_pin.sym} 240 0 0 0 {name=l_xin2_Y lab=ck}
T {inv_4: drives both delay lines and the MSB gates} 140 70 0 0 0.2 0.2 {}
T {Delay lines} 0 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 250 0 0 {name=xd1[11:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 250 0 1 {name=l_xd1[11:0]_A lab=ckd1_n[10:0],ck}
C {lab_pin.sym} 40 250 0 0 {name=l_xd1[11:0]_X lab=ckd1,ckd1_n[10:0]}
T {d1: 12 delay cells, so that d1 stays above three preamp time constants at ff_hot.
Change d1 by the width of this array and its bus labels.} -60 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 450 0 0 {name=xd2[9:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 450 0 1 {name=l_xd2[9:0]_A lab=ckd2_n[8:0],ck}
C {lab_pin.sym} 40 450 0 0 {name=l_xd2[9:0]_X lab=ckd2,ckd2_n[8:0]}
T {d2: 10 delay cells. The slowest LSB decision at 0.5 mV is at ss_cold with vddh 3.6 V on the
extracted slice (4.15 ns), where 8 cells gave 4.21 ns. Change d2 by the width of this array and its bus labels.} -60 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 450 0 0 {name=xd2n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 450 0 1 {name=l_xd2n_A lab=ckd2}
C {lab_pin.sym} 290 450 0 0 {name=l_xd2n_Y lab=ckd2n}
T {LSB strobe, from the rising edge until ckd2 rises} 600 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 600 0 0 0 {name=xl1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 -20 0 1 {name=l_xl1_A lab=clkn}
C {lab_pin.sym} 540 20 0 1 {name=l_xl1_B lab=ckd2}
C {lab_pin.sym} 660 0 0 0 {name=l_xl1_Y lab=lsb}
T {nor2_2: clkn is one stage from clk,
so the strobe follows the rising edge closely} 540 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 850 0 0 0 {name=xlsba VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 0 0 1 {name=l_xlsba_A lab=lsb}
C {lab_pin.sym} 890 0 0 0 {name=l_xlsba_Y lab=lsb_a}
T {Splitter: 31 slices and the strobe wire on each phase.
The inv_2 aligners pull the two inner nodes together, so the skew stays below 30 ps at every corner.} 790 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 850 200 0 0 {name=xlsbc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 200 0 1 {name=l_xlsbc_A lab=lsb}
C {lab_pin.sym} 890 200 0 0 {name=l_xlsbc_Y lab=lsb_c}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1050 200 0 0 {name=xlsbb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1010 200 0 1 {name=l_xlsbb_A lab=lsb_c}
C {lab_pin.sym} 1090 200 0 0 {name=l_xlsbb_Y lab=lsb_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1250 -100 0 0 {name=xlsbk1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1210 -100 0 1 {name=l_xlsbk1_A lab=lsb_a}
C {lab_pin.sym} 1290 -100 0 0 {name=l_xlsbk1_Y lab=lsb_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1250 300 0 0 {name=xlsbk2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1210 300 0 1 {name=l_xlsbk2_A lab=lsb_b}
C {lab_pin.sym} 1290 300 0 0 {name=l_xlsbk2_Y lab=lsb_a}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1450 0 0 0 {name=xlsbo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1410 0 0 1 {name=l_xlsbo_A lab=lsb_a}
C {lab_pin.sym} 1490 0 0 0 {name=l_xlsbo_Y lab=stb_lsb}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1450 200 0 0 {name=xlsbob VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1410 200 0 1 {name=l_xlsbob_A lab=lsb_b}
C {lab_pin.sym} 1490 200 0 0 {name=l_xlsbob_Y lab=stb_lsbb}
T {MSB strobe, set at ckd1 falling and cleared at ckd2 rising} 600 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 700 0 0 {name=xm1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 680 0 1 {name=l_xm1_A lab=ck}
C {lab_pin.sym} 540 720 0 1 {name=l_xm1_B lab=ckd1}
C {lab_pin.sym} 660 700 0 0 {name=l_xm1_X lab=msb_setn}
T {or2_1: set, low from d1 after the falling edge to the rising edge} 540 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 900 0 0 {name=xm2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 880 0 1 {name=l_xm2_A lab=ck}
C {lab_pin.sym} 540 920 0 1 {name=l_xm2_B lab=ckd2}
C {lab_pin.sym} 660 900 0 0 {name=l_xm2_Y lab=msb_rstn}
T {nand2_1: clear, low from d2 after the rising edge to the falling edge} 540 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 850 700 0 0 {name=xm3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 790 680 0 1 {name=l_xm3_A lab=msb_setn}
C {lab_pin.sym} 790 720 0 1 {name=l_xm3_B lab=msb_qn}
C {lab_pin.sym} 910 700 0 0 {name=l_xm3_Y lab=msb}
T {NAND latch. Set and clear never overlap and one of them
is always active at DC, so the latch starts in a defined state.} 790 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 850 900 0 0 {name=xm4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 790 880 0 1 {name=l_xm4_A lab=msb_rstn}
C {lab_pin.sym} 790 920 0 1 {name=l_xm4_B lab=msb}
C {lab_pin.sym} 910 900 0 0 {name=l_xm4_Y lab=msb_qn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1150 1100 0 0 {name=xmsba VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1110 1100 0 1 {name=l_xmsba_A lab=msb}
C {lab_pin.sym} 1190 1100 0 0 {name=l_xmsba_Y lab=msb_a}
T {Splitter: one slice and a short wire} 1090 1170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1150 1300 0 0 {name=xmsbc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1110 1300 0 1 {name=l_xmsbc_A lab=msb}
C {lab_pin.sym} 1190 1300 0 0 {name=l_xmsbc_Y lab=msb_c}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1350 1300 0 0 {name=xmsbb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 1300 0 1 {name=l_xmsbb_A lab=msb_c}
C {lab_pin.sym} 1390 1300 0 0 {name=l_xmsbb_Y lab=msb_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 1000 0 0 {name=xmsbk1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1510 1000 0 1 {name=l_xmsbk1_A lab=msb_a}
C {lab_pin.sym} 1590 1000 0 0 {name=l_xmsbk1_Y lab=msb_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 1400 0 0 {name=xmsbk2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1510 1400 0 1 {name=l_xmsbk2_A lab=msb_b}
C {lab_pin.sym} 1590 1400 0 0 {name=l_xmsbk2_Y lab=msb_a}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1750 1100 0 0 {name=xmsbo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1710 1100 0 1 {name=l_xmsbo_A lab=msb_a}
C {lab_pin.sym} 1790 1100 0 0 {name=l_xmsbo_Y lab=stb_msb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1750 1300 0 0 {name=xmsbob VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1710 1300 0 1 {name=l_xmsbob_A lab=msb_b}
C {lab_pin.sym} 1790 1300 0 0 {name=l_xmsbob_Y lab=stb_msbb}
T {Track, released only after both strobes have fallen} 600 1480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 600 1600 0 0 {name=xt1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1540 0 1 {name=l_xt1_A lab=clkn}
C {lab_pin.sym} 540 1580 0 1 {name=l_xt1_B lab=ckd2n}
C {lab_pin.sym} 540 1620 0 1 {name=l_xt1_C lab=stb_lsb}
C {lab_pin.sym} 540 1660 0 1 {name=l_xt1_D lab=stb_msb}
C {lab_pin.sym} 660 1600 0 0 {name=l_xt1_Y lab=track}
T {nor4_1: clkn ends the track at once. Sensing both strobes
keeps trk low until every latch is in reset, at every corner.} 540 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 1800 0 0 {name=xtracka VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 1800 0 1 {name=l_xtracka_A lab=track}
C {lab_pin.sym} 890 1800 0 0 {name=l_xtracka_Y lab=track_a}
T {Splitter: sampler gates and dummies} 790 1870 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 2000 0 0 {name=xtrackc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 2000 0 1 {name=l_xtrackc_A lab=track}
C {lab_pin.sym} 890 2000 0 0 {name=l_xtrackc_Y lab=track_c}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1050 2000 0 0 {name=xtrackb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1010 2000 0 1 {name=l_xtrackb_A lab=track_c}
C {lab_pin.sym} 1090 2000 0 0 {name=l_xtrackb_Y lab=track_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1250 1700 0 0 {name=xtrackk1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1210 1700 0 1 {name=l_xtrackk1_A lab=track_a}
C {lab_pin.sym} 1290 1700 0 0 {name=l_xtrackk1_Y lab=track_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1250 2100 0 0 {name=xtrackk2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1210 2100 0 1 {name=l_xtrackk2_A lab=track_b}
C {lab_pin.sym} 1290 2100 0 0 {name=l_xtrackk2_Y lab=track_a}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1450 1800 0 0 {name=xtracko VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1410 1800 0 1 {name=l_xtracko_A lab=track_a}
C {lab_pin.sym} 1490 1800 0 0 {name=l_xtracko_Y lab=trk}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1450 2000 0 0 {name=xtrackob VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1410 2000 0 1 {name=l_xtrackob_A lab=track_b}
C {lab_pin.sym} 1490 2000 0 0 {name=l_xtrackob_Y lab=trkb}
T {Wire estimates} 1800 -120 0 0 0.2 0.2 {}
C {capa.sym} 1850 0 0 0 {name=cw1 m=1 value=0.2p footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1850 -30 0 0 {name=l_cw1_p lab=stb_lsb}
C {lab_pin.sym} 1850 30 0 0 {name=l_cw1_m lab=vss}
T {stb_lsb across 32 slices, about 0.2 pF} 1870 -10 0 0 0.2 0.2 {}
C {capa.sym} 1850 150 0 0 {name=cw2 m=1 value=0.2p footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1850 120 0 0 {name=l_cw2_p lab=stb_lsbb}
C {lab_pin.sym} 1850 180 0 0 {name=l_cw2_m lab=vss}
T {stb_lsbb across 32 slices, about 0.2 pF} 1870 140 0 0 0.2 0.2 {}
C {capa.sym} 1850 300 0 0 {name=cw3 m=1 value=50f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1850 270 0 0 {name=l_cw3_p lab=stb_msb}
C {lab_pin.sym} 1850 330 0 0 {name=l_cw3_m lab=vss}
T {stb_msb to slice 0, about 50 fF} 1870 290 0 0 0.2 0.2 {}
C {capa.sym} 1850 450 0 0 {name=cw4 m=1 value=50f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1850 420 0 0 {name=l_cw4_p lab=stb_msbb}
C {lab_pin.sym} 1850 480 0 0 {name=l_cw4_m lab=vss}
T {stb_msbb to slice 0, about 50 fF} 1870 440 0 0 0.2 0.2 {}
C {capa.sym} 1850 600 0 0 {name=cw5 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1850 570 0 0 {name=l_cw5_p lab=trk}
C {lab_pin.sym} 1850 630 0 0 {name=l_cw5_m lab=vss}
T {trk to the sampler, about 20 fF} 1870 590 0 0 0.2 0.2 {}
C {capa.sym} 1850 750 0 0 {name=cw6 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1850 720 0 0 {name=l_cw6_p lab=trkb}
C {lab_pin.sym} 1850 780 0 0 {name=l_cw6_m lab=vss}
T {trkb to the sampler, about 20 fF} 1870 740 0 0 0.2 0.2 {}

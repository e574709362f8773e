v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vhold}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=tlo}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=thi}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=sel}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=selb}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=stb}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=stbb}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=vbias}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=d}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=vddh}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {selector.sym} 200 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l124 sig_type=std_logic lab=tlo}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l125 sig_type=std_logic lab=thi}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l126 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l127 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l128 sig_type=std_logic lab=ref_main}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l129 sig_type=std_logic lab=ref_twin}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l131 sig_type=std_logic lab=vss}
T {tap crossbar} 260 -350 0 0 0.2 0.2 {}
C {preamp.sym} 620 -400 0 0 {name=x2}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l132 sig_type=std_logic lab=vhold}
C {devices/lab_pin.sym} 540 -380 0 0 {name=l133 sig_type=std_logic lab=ref_main}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l134 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l135 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l136 sig_type=std_logic lab=pre_m}
C {devices/lab_pin.sym} 700 -360 0 0 {name=l137 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 700 -340 0 0 {name=l138 sig_type=std_logic lab=vss}
T {main preamp} 680 -350 0 0 0.2 0.2 {}
C {preamp.sym} 1040 -400 0 0 {name=x3}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l139 sig_type=std_logic lab=vhold}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l140 sig_type=std_logic lab=ref_twin}
C {devices/lab_pin.sym} 960 -360 0 0 {name=l141 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l142 sig_type=std_logic lab=twin_p}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l143 sig_type=std_logic lab=twin_m}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l144 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l145 sig_type=std_logic lab=vss}
T {twin pair, keeps vhold gate charge and tap loads the same for both MSB values} 1100 -350 0 0 0.2 0.2 {}
C {strongarm.sym} 1460 -400 0 0 {name=x4}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l146 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l147 sig_type=std_logic lab=pre_m}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=l148 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l149 sig_type=std_logic lab=stbb}
C {devices/lab_pin.sym} 1540 -400 0 0 {name=l150 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1540 -380 0 0 {name=l151 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1540 -360 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l153 sig_type=std_logic lab=vss}
T {latch} 1520 -350 0 0 0.2 0.2 {}
C {srlatch.sym} 1880 -400 0 0 {name=x5}
C {devices/lab_pin.sym} 1800 -400 0 0 {name=l154 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1800 -380 0 0 {name=l155 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1960 -400 0 0 {name=l156 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1960 -380 0 0 {name=l157 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1960 -360 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 -340 0 0 {name=l159 sig_type=std_logic lab=vss}
T {holds d through the reset} 1940 -350 0 0 0.2 0.2 {}
C {capa.sym} 200 -100 0 0 {name=C1 value=10f m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l160 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l161 sig_type=std_logic lab=vss}
T {estimated wire load} 260 -50 0 0 0.2 0.2 {}
C {capa.sym} 620 -100 0 0 {name=C2 value=10f m=1}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l162 sig_type=std_logic lab=pre_m}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l163 sig_type=std_logic lab=vss}
T {estimated wire load} 680 -50 0 0 0.2 0.2 {}
C {capa.sym} 1040 -100 0 0 {name=C3 value=10f m=1}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l164 sig_type=std_logic lab=twin_p}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=l165 sig_type=std_logic lab=vss}
T {estimated wire load} 1100 -50 0 0 0.2 0.2 {}
C {capa.sym} 1460 -100 0 0 {name=C4 value=10f m=1}
C {devices/lab_pin.sym} 1460 -130 0 0 {name=l166 sig_type=std_logic lab=twin_m}
C {devices/lab_pin.sym} 1460 -70 0 0 {name=l167 sig_type=std_logic lab=vss}
T {estimated wire load} 1520 -50 0 0 0.2 0.2 {}
C {capa.sym} 1880 -100 0 0 {name=C5 value=10f m=1}
C {devices/lab_pin.sym} 1880 -130 0 0 {name=l168 sig_type=std_logic lab=ref_main}
C {devices/lab_pin.sym} 1880 -70 0 0 {name=l169 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 -50 0 0 0.2 0.2 {}
C {capa.sym} 200 200 0 0 {name=C6 value=10f m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l170 sig_type=std_logic lab=ref_twin}
C {devices/lab_pin.sym} 200 230 0 0 {name=l171 sig_type=std_logic lab=vss}
T {estimated wire load} 260 250 0 0 0.2 0.2 {}
C {capa.sym} 620 200 0 0 {name=C7 value=3f m=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l172 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 620 230 0 0 {name=l173 sig_type=std_logic lab=vss}
T {estimated wire load} 680 250 0 0 0.2 0.2 {}
C {capa.sym} 1040 200 0 0 {name=C8 value=3f m=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l174 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l175 sig_type=std_logic lab=vss}
T {estimated wire load} 1100 250 0 0 0.2 0.2 {}

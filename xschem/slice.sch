v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -200 0 0 {name=p1 lab=vhold}
C {devices/ipin.sym} -700 0 0 0 {name=p2 lab=tlo}
C {devices/ipin.sym} -700 20 0 0 {name=p3 lab=thi}
C {devices/ipin.sym} -700 40 0 0 {name=p4 lab=sel}
C {devices/ipin.sym} -700 60 0 0 {name=p5 lab=selb}
C {devices/ipin.sym} -700 340 0 0 {name=p6 lab=stb}
C {devices/ipin.sym} -700 380 0 0 {name=p7 lab=stbb}
C {devices/ipin.sym} -700 300 0 0 {name=p8 lab=vbias}
C {devices/opin.sym} 1200 -200 0 0 {name=p9 lab=d}
C {devices/iopin.sym} -700 -340 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -700 -300 0 1 {name=p11 lab=vddh}
C {devices/iopin.sym} -700 440 0 1 {name=p12 lab=vss}
C {selector.sym} -400 0 0 0 {name=x1}
C {preamp.sym} 0 -200 0 0 {name=x2}
C {preamp.sym} 0 200 0 0 {name=x3}
C {strongarm.sym} 480 -200 0 0 {name=x4}
C {srlatch.sym} 960 -200 0 0 {name=x5}
N -700 -200 -80 -200 {lab=vhold}
N -700 0 -480 0 {lab=tlo}
N -700 20 -480 20 {lab=thi}
N -700 40 -480 40 {lab=sel}
N -700 60 -480 60 {lab=selb}
N -700 300 -120 300 {lab=vbias}
N -120 300 -120 240 {lab=vbias}
N -120 240 -80 240 {lab=vbias}
N -320 0 -240 0 {lab=ref_main}
N -240 0 -240 -180 {lab=ref_main}
N -240 -180 -200 -180 {lab=ref_main}
N -200 -180 -110 -180 {lab=ref_main}
N -110 -180 -80 -180 {lab=ref_main}
N -320 20 -260 20 {lab=ref_twin}
N -260 20 -260 220 {lab=ref_twin}
N -260 220 -230 220 {lab=ref_twin}
N -230 220 -150 220 {lab=ref_twin}
N -150 220 -80 220 {lab=ref_twin}
N 80 -200 130 -200 {lab=pre_p}
N 130 -200 200 -200 {lab=pre_p}
N 200 -200 400 -200 {lab=pre_p}
N 80 -180 150 -180 {lab=pre_m}
N 150 -180 250 -180 {lab=pre_m}
N 250 -180 400 -180 {lab=pre_m}
N 80 200 130 200 {lab=twin_p}
N 130 200 200 200 {lab=twin_p}
N 80 220 150 220 {lab=twin_m}
N 150 220 250 220 {lab=twin_m}
N 560 -200 620 -200 {lab=set}
N 620 -200 700 -200 {lab=set}
N 700 -200 880 -200 {lab=set}
N 560 -180 640 -180 {lab=reset}
N 640 -180 760 -180 {lab=reset}
N 760 -180 880 -180 {lab=reset}
N 1040 -200 1200 -200 {lab=d}
N 1040 -180 1080 -180 {lab=db}
C {devices/lab_wire.sym} -110 -180 0 0 {name=l24 lab=ref_main}
C {devices/lab_wire.sym} -150 220 0 0 {name=l25 lab=ref_twin}
C {devices/lab_wire.sym} 130 -200 0 0 {name=l26 lab=pre_p}
C {devices/lab_wire.sym} 150 -180 2 0 {name=l27 lab=pre_m}
C {devices/lab_wire.sym} 130 200 0 0 {name=l28 lab=twin_p}
C {devices/lab_wire.sym} 150 220 2 0 {name=l29 lab=twin_m}
C {devices/lab_wire.sym} 620 -200 0 0 {name=l30 lab=set}
C {devices/lab_wire.sym} 640 -180 2 0 {name=l31 lab=reset}
C {devices/lab_pin.sym} -320 40 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -320 60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l3 lab=vbias}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l4 lab=vddh}
C {devices/lab_pin.sym} 80 -140 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -80 200 0 0 {name=l6 lab=vhold}
C {devices/lab_pin.sym} 80 240 0 1 {name=l7 lab=vddh}
C {devices/lab_pin.sym} 80 260 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l9 lab=stb}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l10 lab=stbb}
C {devices/lab_pin.sym} 560 -160 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 560 -140 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1040 -140 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l15 lab=db}
C {devices/lab_pin.sym} 200 -260 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 250 -120 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 200 140 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 250 280 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -200 -120 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} -230 280 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 700 -260 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 760 -120 0 1 {name=l23 lab=vss}
T {tap crossbar} -450 100 0 0 0.2 0.2 {}
T {main preamp} -50 -100 0 0 0.2 0.2 {}
T {twin pair keeps the vhold gate charge and
tap loads the same for both MSB values} -50 300 0 0 0.2 0.2 {}
T {latch} 430 -100 0 0 0.2 0.2 {}
T {holds d through the reset} 910 -100 0 0 0.2 0.2 {}
T {C1 to C8 estimated wire loads} 160 -340 0 0 0.2 0.2 {}

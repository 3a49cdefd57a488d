v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 120 60 120 {lab=vbp}
N -20 150 -60 150 {lab=vctrl}
N 20 180 60 180 {lab=vss}
N 20 150 60 150 {lab=vss}
N 20 -120 60 -120 {lab=vbp}
N -20 -150 -60 -150 {lab=vbp}
N 20 -180 60 -180 {lab=vdd}
N 20 -150 60 -150 {lab=vdd}
N 320 -120 360 -120 {lab=vbn}
N 280 -150 240 -150 {lab=vbp}
N 320 -180 360 -180 {lab=vdd}
N 320 -150 360 -150 {lab=vdd}
N 320 120 360 120 {lab=vbn}
N 280 150 240 150 {lab=vbn}
N 320 180 360 180 {lab=vss}
N 320 150 360 150 {lab=vss}
N 600 -30 640 -30 {lab=vbp}
N 600 30 640 30 {lab=fm}
N 620 0 660 0 {lab=vss}
N 600 120 640 120 {lab=fm}
N 560 150 520 150 {lab=vdd}
N 600 180 640 180 {lab=vss}
N 600 150 640 150 {lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vctrl}
C {opin.sym} -240 -180 0 0 {name=p2 lab=vbn}
C {opin.sym} -240 -160 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {nch.sym} 0 150 0 0 {name=Mctrl_n w=ctrl_n_w l=ctrl_n_l nf=ctrl_n_nf}
C {lab_pin.sym} 60 120 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -60 150 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 60 180 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 150 0 1 {name=l4 lab=vss}
C {pch.sym} 0 -150 0 0 {name=Mdiode_p w=diode_p_w l=diode_p_l nf=diode_p_nf}
C {lab_pin.sym} 60 -120 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} -60 -150 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 60 -180 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 60 -150 0 1 {name=l8 lab=vdd}
C {pch.sym} 300 -150 0 0 {name=Mmirror_p w=mirror_p_w l=mirror_p_l nf=mirror_p_nf}
C {lab_pin.sym} 360 -120 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 240 -150 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 360 -180 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 360 -150 0 1 {name=l12 lab=vdd}
C {nch.sym} 300 150 0 0 {name=Mdiode_n w=diode_n_w l=diode_n_l nf=diode_n_nf}
C {lab_pin.sym} 360 120 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 240 150 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 360 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 360 150 0 1 {name=l16 lab=vss}
C {rpoly.sym} 600 0 0 0 {name=Rfloor_res w=floor_res_w l=floor_res_l}
C {lab_pin.sym} 640 -30 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 640 30 0 1 {name=l18 lab=fm}
C {lab_pin.sym} 660 0 0 1 {name=l19 lab=vss}
C {nch.sym} 580 150 0 0 {name=Mfloor_n w=floor_n_w l=floor_n_l nf=floor_n_nf}
C {lab_pin.sym} 640 120 0 1 {name=l20 lab=fm}
C {lab_pin.sym} 520 150 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 640 180 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 640 150 0 1 {name=l23 lab=vss}

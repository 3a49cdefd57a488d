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
N 620 -120 660 -120 {lab=fx}
N 580 -150 540 -150 {lab=clk}
N 620 -180 660 -180 {lab=vdd}
N 620 -150 660 -150 {lab=vdd}
N 620 120 660 120 {lab=fx}
N 580 150 540 150 {lab=clk}
N 620 180 660 180 {lab=fd}
N 620 150 660 150 {lab=vss}
N 800 -30 800 -70 {lab=fx}
N 800 30 800 70 {lab=vss}
N 920 120 960 120 {lab=fd}
N 880 150 840 150 {lab=fd}
N 920 180 960 180 {lab=vss}
N 920 150 960 150 {lab=vss}
N 1220 120 1260 120 {lab=vbp}
N 1180 150 1140 150 {lab=fd}
N 1220 180 1260 180 {lab=vss}
N 1220 150 1260 150 {lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=vctrl}
C {opin.sym} -240 -180 0 0 {name=p3 lab=vbn}
C {opin.sym} -240 -160 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=vss}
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
C {pch.sym} 600 -150 0 0 {name=Mcharge_p w=charge_p_w l=charge_p_l nf=charge_p_nf}
C {lab_pin.sym} 660 -120 0 1 {name=l17 lab=fx}
C {lab_pin.sym} 540 -150 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 660 -180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 660 -150 0 1 {name=l20 lab=vdd}
C {nchlvt.sym} 600 150 0 0 {name=Mdump_n w=dump_n_w l=dump_n_l nf=dump_n_nf}
C {lab_pin.sym} 660 120 0 1 {name=l21 lab=fx}
C {lab_pin.sym} 540 150 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 660 180 0 1 {name=l23 lab=fd}
C {lab_pin.sym} 660 150 0 1 {name=l24 lab=vss}
C {cmim.sym} 800 0 0 0 {name=Cfloor_cap[3:0] w=floor_cap_w l=floor_cap_l}
C {lab_pin.sym} 800 -70 1 0 {name=l25 lab=fx}
C {lab_pin.sym} 800 70 3 0 {name=l26 lab=vss}
C {nchlvt.sym} 900 150 0 0 {name=Mdump_d w=dump_d_w l=dump_d_l nf=dump_d_nf}
C {lab_pin.sym} 960 120 0 1 {name=l27 lab=fd}
C {lab_pin.sym} 840 150 0 0 {name=l28 lab=fd}
C {lab_pin.sym} 960 180 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 960 150 0 1 {name=l30 lab=vss}
C {nchlvt.sym} 1200 150 0 0 {name=Mfloor_n w=floor_n_w l=floor_n_l nf=floor_n_nf}
C {lab_pin.sym} 1260 120 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 1140 150 0 0 {name=l32 lab=fd}
C {lab_pin.sym} 1260 180 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1260 150 0 1 {name=l34 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -270 60 -270 {lab=np}
N -20 -300 -60 -300 {lab=vbp}
N 20 -330 60 -330 {lab=vdd}
N 20 -300 60 -300 {lab=vdd}
N 20 -120 60 -120 {lab=out}
N -20 -150 -60 -150 {lab=in}
N 20 -180 60 -180 {lab=np}
N 20 -150 60 -150 {lab=vdd}
N 20 -30 60 -30 {lab=out}
N -20 0 -60 0 {lab=in}
N 20 30 60 30 {lab=nn}
N 20 0 60 0 {lab=vss}
N 20 120 60 120 {lab=nn}
N -20 150 -60 150 {lab=vbn}
N 20 180 60 180 {lab=vss}
N 20 150 60 150 {lab=vss}
N 320 -120 360 -120 {lab=tap}
N 280 -150 240 -150 {lab=out}
N 320 -180 360 -180 {lab=vdd}
N 320 -150 360 -150 {lab=vdd}
N 320 -30 360 -30 {lab=tap}
N 280 0 240 0 {lab=out}
N 320 30 360 30 {lab=vss}
N 320 0 360 0 {lab=vss}
N 480 -120 480 -90 {lab=out}
N 480 -30 480 0 {lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -240 -180 0 0 {name=p2 lab=out}
C {opin.sym} -240 -160 0 0 {name=p3 lab=tap}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {pch.sym} 0 -300 0 0 {name=Mstarve_p w=starve_p_w l=starve_p_l nf=starve_p_nf}
C {lab_pin.sym} 60 -270 0 1 {name=l1 lab=np}
C {lab_pin.sym} -60 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 60 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 60 -300 0 1 {name=l4 lab=vdd}
C {pch.sym} 0 -150 0 0 {name=Minv_p w=inv_p_w l=inv_p_l nf=inv_p_nf}
C {lab_pin.sym} 60 -120 0 1 {name=l5 lab=out}
C {lab_pin.sym} -60 -150 0 0 {name=l6 lab=in}
C {lab_pin.sym} 60 -180 0 1 {name=l7 lab=np}
C {lab_pin.sym} 60 -150 0 1 {name=l8 lab=vdd}
C {nch.sym} 0 0 0 0 {name=Minv_n w=inv_n_w l=inv_n_l nf=inv_n_nf}
C {lab_pin.sym} 60 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} -60 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 60 30 0 1 {name=l11 lab=nn}
C {lab_pin.sym} 60 0 0 1 {name=l12 lab=vss}
C {nch.sym} 0 150 0 0 {name=Mstarve_n w=starve_n_w l=starve_n_l nf=starve_n_nf}
C {lab_pin.sym} 60 120 0 1 {name=l13 lab=nn}
C {lab_pin.sym} -60 150 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 60 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 60 150 0 1 {name=l16 lab=vss}
C {pch.sym} 300 -150 0 0 {name=Mbuf_p w=buf_p_w l=buf_p_l nf=buf_p_nf}
C {lab_pin.sym} 360 -120 0 1 {name=l17 lab=tap}
C {lab_pin.sym} 240 -150 0 0 {name=l18 lab=out}
C {lab_pin.sym} 360 -180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 360 -150 0 1 {name=l20 lab=vdd}
C {nch.sym} 300 0 0 0 {name=Mbuf_n w=buf_n_w l=buf_n_l nf=buf_n_nf}
C {lab_pin.sym} 360 -30 0 1 {name=l21 lab=tap}
C {lab_pin.sym} 240 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 360 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l24 lab=vss}
C {cmim.sym} 480 -60 0 0 {name=Cload_cap w=load_cap_w l=load_cap_l}
C {lab_pin.sym} 480 -120 3 0 {name=l25 lab=out}
C {lab_pin.sym} 480 0 1 0 {name=l26 lab=vss}

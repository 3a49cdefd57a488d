v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -410 -140 -410 {lab=clk}
N -100 -390 -140 -390 {lab=vctrl}
N 100 -410 140 -410 {lab=vbn}
N 100 -390 140 -390 {lab=vbp}
N 0 -460 0 -500 {lab=vdd}
N 0 -340 0 -300 {lab=vss}
N -100 -20 -140 -20 {lab=clk}
N 100 -10 140 -10 {lab=n0}
N 100 10 140 10 {lab=tap0}
N -100 0 -140 0 {lab=vbn}
N -100 20 -140 20 {lab=vbp}
N 0 -70 0 -110 {lab=vdd}
N 0 70 0 110 {lab=vss}
N 400 -20 360 -20 {lab=n0}
N 600 -10 640 -10 {lab=n1}
N 600 10 640 10 {lab=tap1}
N 400 0 360 0 {lab=vbn}
N 400 20 360 20 {lab=vbp}
N 500 -70 500 -110 {lab=vdd}
N 500 70 500 110 {lab=vss}
N 900 -20 860 -20 {lab=n1}
N 1100 -10 1140 -10 {lab=n2}
N 1100 10 1140 10 {lab=tap2}
N 900 0 860 0 {lab=vbn}
N 900 20 860 20 {lab=vbp}
N 1000 -70 1000 -110 {lab=vdd}
N 1000 70 1000 110 {lab=vss}
N 1400 -20 1360 -20 {lab=n2}
N 1600 -10 1640 -10 {lab=n3}
N 1600 10 1640 10 {lab=tap3}
N 1400 0 1360 0 {lab=vbn}
N 1400 20 1360 20 {lab=vbp}
N 1500 -70 1500 -110 {lab=vdd}
N 1500 70 1500 110 {lab=vss}
N 1900 -20 1860 -20 {lab=n3}
N 2100 -10 2140 -10 {lab=n4}
N 2100 10 2140 10 {lab=tap4}
N 1900 0 1860 0 {lab=vbn}
N 1900 20 1860 20 {lab=vbp}
N 2000 -70 2000 -110 {lab=vdd}
N 2000 70 2000 110 {lab=vss}
N 2400 -20 2360 -20 {lab=n4}
N 2600 -10 2640 -10 {lab=n5}
N 2600 10 2640 10 {lab=tap5}
N 2400 0 2360 0 {lab=vbn}
N 2400 20 2360 20 {lab=vbp}
N 2500 -70 2500 -110 {lab=vdd}
N 2500 70 2500 110 {lab=vss}
N -100 380 -140 380 {lab=n5}
N 100 390 140 390 {lab=n6}
N 100 410 140 410 {lab=tap6}
N -100 400 -140 400 {lab=vbn}
N -100 420 -140 420 {lab=vbp}
N 0 330 0 290 {lab=vdd}
N 0 470 0 510 {lab=vss}
N 400 380 360 380 {lab=n6}
N 600 390 640 390 {lab=n7}
N 600 410 640 410 {lab=tap7}
N 400 400 360 400 {lab=vbn}
N 400 420 360 420 {lab=vbp}
N 500 330 500 290 {lab=vdd}
N 500 470 500 510 {lab=vss}
N 900 380 860 380 {lab=n7}
N 1100 390 1140 390 {lab=n8}
N 1100 410 1140 410 {lab=tap8}
N 900 400 860 400 {lab=vbn}
N 900 420 860 420 {lab=vbp}
N 1000 330 1000 290 {lab=vdd}
N 1000 470 1000 510 {lab=vss}
N 1400 380 1360 380 {lab=n8}
N 1600 390 1640 390 {lab=n9}
N 1600 410 1640 410 {lab=tap9}
N 1400 400 1360 400 {lab=vbn}
N 1400 420 1360 420 {lab=vbp}
N 1500 330 1500 290 {lab=vdd}
N 1500 470 1500 510 {lab=vss}
N 1900 380 1860 380 {lab=n9}
N 2100 390 2140 390 {lab=n10}
N 2100 410 2140 410 {lab=tap10}
N 1900 400 1860 400 {lab=vbn}
N 1900 420 1860 420 {lab=vbp}
N 2000 330 2000 290 {lab=vdd}
N 2000 470 2000 510 {lab=vss}
N 2400 380 2360 380 {lab=n10}
N 2600 390 2640 390 {lab=n11}
N 2600 410 2640 410 {lab=tap11}
N 2400 400 2360 400 {lab=vbn}
N 2400 420 2360 420 {lab=vbp}
N 2500 330 2500 290 {lab=vdd}
N 2500 470 2500 510 {lab=vss}
N -100 780 -140 780 {lab=n11}
N 100 790 140 790 {lab=n12}
N 100 810 140 810 {lab=tap12}
N -100 800 -140 800 {lab=vbn}
N -100 820 -140 820 {lab=vbp}
N 0 730 0 690 {lab=vdd}
N 0 870 0 910 {lab=vss}
N 400 780 360 780 {lab=n12}
N 600 790 640 790 {lab=n13}
N 600 810 640 810 {lab=tap13}
N 400 800 360 800 {lab=vbn}
N 400 820 360 820 {lab=vbp}
N 500 730 500 690 {lab=vdd}
N 500 870 500 910 {lab=vss}
N 900 780 860 780 {lab=n13}
N 1100 790 1140 790 {lab=n14}
N 1100 810 1140 810 {lab=tap14}
N 900 800 860 800 {lab=vbn}
N 900 820 860 820 {lab=vbp}
N 1000 730 1000 690 {lab=vdd}
N 1000 870 1000 910 {lab=vss}
N 1400 780 1360 780 {lab=n14}
N 1600 790 1640 790 {lab=n15}
N 1600 810 1640 810 {lab=tap15}
N 1400 800 1360 800 {lab=vbn}
N 1400 820 1360 820 {lab=vbp}
N 1500 730 1500 690 {lab=vdd}
N 1500 870 1500 910 {lab=vss}
N 1900 780 1860 780 {lab=n15}
N 2100 790 2140 790 {lab=n16}
N 2100 810 2140 810 {lab=tap16}
N 1900 800 1860 800 {lab=vbn}
N 1900 820 1860 820 {lab=vbp}
N 2000 730 2000 690 {lab=vdd}
N 2000 870 2000 910 {lab=vss}
N 2400 780 2360 780 {lab=n16}
N 2600 790 2640 790 {lab=nload}
N 2600 810 2640 810 {lab=tapload}
N 2400 800 2360 800 {lab=vbn}
N 2400 820 2360 820 {lab=vbp}
N 2500 730 2500 690 {lab=vdd}
N 2500 870 2500 910 {lab=vss}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -180 0 0 {name=p2 lab=vctrl}
C {opin.sym} -340 -160 0 0 {name=p3 lab=tap0}
C {opin.sym} -340 -140 0 0 {name=p4 lab=tap1}
C {opin.sym} -340 -120 0 0 {name=p5 lab=tap2}
C {opin.sym} -340 -100 0 0 {name=p6 lab=tap3}
C {opin.sym} -340 -80 0 0 {name=p7 lab=tap4}
C {opin.sym} -340 -60 0 0 {name=p8 lab=tap5}
C {opin.sym} -340 -40 0 0 {name=p9 lab=tap6}
C {opin.sym} -340 -20 0 0 {name=p10 lab=tap7}
C {opin.sym} -340 0 0 0 {name=p11 lab=tap8}
C {opin.sym} -340 20 0 0 {name=p12 lab=tap9}
C {opin.sym} -340 40 0 0 {name=p13 lab=tap10}
C {opin.sym} -340 60 0 0 {name=p14 lab=tap11}
C {opin.sym} -340 80 0 0 {name=p15 lab=tap12}
C {opin.sym} -340 100 0 0 {name=p16 lab=tap13}
C {opin.sym} -340 120 0 0 {name=p17 lab=tap14}
C {opin.sym} -340 140 0 0 {name=p18 lab=tap15}
C {opin.sym} -340 160 0 0 {name=p19 lab=tap16}
C {iopin.sym} -500 180 0 0 {name=p20 lab=vdd}
C {iopin.sym} -500 200 0 0 {name=p21 lab=vss}
C {delay_bias.sym} 0 -400 0 0 {name=Xbias}
C {lab_pin.sym} -140 -410 0 0 {name=l132 lab=clk}
C {lab_pin.sym} -140 -390 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 140 -410 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 140 -390 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 0 -500 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 -300 3 0 {name=l5 lab=vss}
C {delay_stage.sym} 0 0 0 0 {name=Xfront}
C {lab_pin.sym} -140 -20 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 140 -10 0 1 {name=l7 lab=n0}
C {lab_pin.sym} 140 10 0 1 {name=l8 lab=tap0}
C {lab_pin.sym} -140 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} -140 20 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 0 -110 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 0 110 3 0 {name=l12 lab=vss}
C {delay_stage.sym} 500 0 0 0 {name=X1}
C {lab_pin.sym} 360 -20 0 0 {name=l13 lab=n0}
C {lab_pin.sym} 640 -10 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 640 10 0 1 {name=l15 lab=tap1}
C {lab_pin.sym} 360 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 360 20 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 500 -110 1 0 {name=l18 lab=vdd}
C {lab_pin.sym} 500 110 3 0 {name=l19 lab=vss}
C {delay_stage.sym} 1000 0 0 0 {name=X2}
C {lab_pin.sym} 860 -20 0 0 {name=l20 lab=n1}
C {lab_pin.sym} 1140 -10 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 1140 10 0 1 {name=l22 lab=tap2}
C {lab_pin.sym} 860 0 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 860 20 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 1000 -110 1 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1000 110 3 0 {name=l26 lab=vss}
C {delay_stage.sym} 1500 0 0 0 {name=X3}
C {lab_pin.sym} 1360 -20 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 1640 -10 0 1 {name=l28 lab=n3}
C {lab_pin.sym} 1640 10 0 1 {name=l29 lab=tap3}
C {lab_pin.sym} 1360 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1360 20 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1500 -110 1 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1500 110 3 0 {name=l33 lab=vss}
C {delay_stage.sym} 2000 0 0 0 {name=X4}
C {lab_pin.sym} 1860 -20 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 2140 -10 0 1 {name=l35 lab=n4}
C {lab_pin.sym} 2140 10 0 1 {name=l36 lab=tap4}
C {lab_pin.sym} 1860 0 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 1860 20 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 2000 -110 1 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2000 110 3 0 {name=l40 lab=vss}
C {delay_stage.sym} 2500 0 0 0 {name=X5}
C {lab_pin.sym} 2360 -20 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 2640 -10 0 1 {name=l42 lab=n5}
C {lab_pin.sym} 2640 10 0 1 {name=l43 lab=tap5}
C {lab_pin.sym} 2360 0 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 2360 20 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 2500 -110 1 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2500 110 3 0 {name=l47 lab=vss}
C {delay_stage.sym} 0 400 0 0 {name=X6}
C {lab_pin.sym} -140 380 0 0 {name=l48 lab=n5}
C {lab_pin.sym} 140 390 0 1 {name=l49 lab=n6}
C {lab_pin.sym} 140 410 0 1 {name=l50 lab=tap6}
C {lab_pin.sym} -140 400 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} -140 420 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 0 290 1 0 {name=l53 lab=vdd}
C {lab_pin.sym} 0 510 3 0 {name=l54 lab=vss}
C {delay_stage.sym} 500 400 0 0 {name=X7}
C {lab_pin.sym} 360 380 0 0 {name=l55 lab=n6}
C {lab_pin.sym} 640 390 0 1 {name=l56 lab=n7}
C {lab_pin.sym} 640 410 0 1 {name=l57 lab=tap7}
C {lab_pin.sym} 360 400 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 360 420 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} 500 290 1 0 {name=l60 lab=vdd}
C {lab_pin.sym} 500 510 3 0 {name=l61 lab=vss}
C {delay_stage.sym} 1000 400 0 0 {name=X8}
C {lab_pin.sym} 860 380 0 0 {name=l62 lab=n7}
C {lab_pin.sym} 1140 390 0 1 {name=l63 lab=n8}
C {lab_pin.sym} 1140 410 0 1 {name=l64 lab=tap8}
C {lab_pin.sym} 860 400 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 860 420 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1000 290 1 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1000 510 3 0 {name=l68 lab=vss}
C {delay_stage.sym} 1500 400 0 0 {name=X9}
C {lab_pin.sym} 1360 380 0 0 {name=l69 lab=n8}
C {lab_pin.sym} 1640 390 0 1 {name=l70 lab=n9}
C {lab_pin.sym} 1640 410 0 1 {name=l71 lab=tap9}
C {lab_pin.sym} 1360 400 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1360 420 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 1500 290 1 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1500 510 3 0 {name=l75 lab=vss}
C {delay_stage.sym} 2000 400 0 0 {name=X10}
C {lab_pin.sym} 1860 380 0 0 {name=l76 lab=n9}
C {lab_pin.sym} 2140 390 0 1 {name=l77 lab=n10}
C {lab_pin.sym} 2140 410 0 1 {name=l78 lab=tap10}
C {lab_pin.sym} 1860 400 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 1860 420 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 2000 290 1 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2000 510 3 0 {name=l82 lab=vss}
C {delay_stage.sym} 2500 400 0 0 {name=X11}
C {lab_pin.sym} 2360 380 0 0 {name=l83 lab=n10}
C {lab_pin.sym} 2640 390 0 1 {name=l84 lab=n11}
C {lab_pin.sym} 2640 410 0 1 {name=l85 lab=tap11}
C {lab_pin.sym} 2360 400 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 2360 420 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 2500 290 1 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2500 510 3 0 {name=l89 lab=vss}
C {delay_stage.sym} 0 800 0 0 {name=X12}
C {lab_pin.sym} -140 780 0 0 {name=l90 lab=n11}
C {lab_pin.sym} 140 790 0 1 {name=l91 lab=n12}
C {lab_pin.sym} 140 810 0 1 {name=l92 lab=tap12}
C {lab_pin.sym} -140 800 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} -140 820 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 0 690 1 0 {name=l95 lab=vdd}
C {lab_pin.sym} 0 910 3 0 {name=l96 lab=vss}
C {delay_stage.sym} 500 800 0 0 {name=X13}
C {lab_pin.sym} 360 780 0 0 {name=l97 lab=n12}
C {lab_pin.sym} 640 790 0 1 {name=l98 lab=n13}
C {lab_pin.sym} 640 810 0 1 {name=l99 lab=tap13}
C {lab_pin.sym} 360 800 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 360 820 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 500 690 1 0 {name=l102 lab=vdd}
C {lab_pin.sym} 500 910 3 0 {name=l103 lab=vss}
C {delay_stage.sym} 1000 800 0 0 {name=X14}
C {lab_pin.sym} 860 780 0 0 {name=l104 lab=n13}
C {lab_pin.sym} 1140 790 0 1 {name=l105 lab=n14}
C {lab_pin.sym} 1140 810 0 1 {name=l106 lab=tap14}
C {lab_pin.sym} 860 800 0 0 {name=l107 lab=vbn}
C {lab_pin.sym} 860 820 0 0 {name=l108 lab=vbp}
C {lab_pin.sym} 1000 690 1 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1000 910 3 0 {name=l110 lab=vss}
C {delay_stage.sym} 1500 800 0 0 {name=X15}
C {lab_pin.sym} 1360 780 0 0 {name=l111 lab=n14}
C {lab_pin.sym} 1640 790 0 1 {name=l112 lab=n15}
C {lab_pin.sym} 1640 810 0 1 {name=l113 lab=tap15}
C {lab_pin.sym} 1360 800 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1360 820 0 0 {name=l115 lab=vbp}
C {lab_pin.sym} 1500 690 1 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1500 910 3 0 {name=l117 lab=vss}
C {delay_stage.sym} 2000 800 0 0 {name=X16}
C {lab_pin.sym} 1860 780 0 0 {name=l118 lab=n15}
C {lab_pin.sym} 2140 790 0 1 {name=l119 lab=n16}
C {lab_pin.sym} 2140 810 0 1 {name=l120 lab=tap16}
C {lab_pin.sym} 1860 800 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 1860 820 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 2000 690 1 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2000 910 3 0 {name=l124 lab=vss}
C {delay_stage.sym} 2500 800 0 0 {name=Xload}
C {lab_pin.sym} 2360 780 0 0 {name=l125 lab=n16}
C {lab_pin.sym} 2640 790 0 1 {name=l126 lab=nload}
C {lab_pin.sym} 2640 810 0 1 {name=l127 lab=tapload}
C {lab_pin.sym} 2360 800 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 2360 820 0 0 {name=l129 lab=vbp}
C {lab_pin.sym} 2500 690 1 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2500 910 3 0 {name=l131 lab=vss}

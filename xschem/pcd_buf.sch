v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p-logic stage on CLKB} -40 -220 0 0 0.4 0.4 {}
T {n-logic stage on CLK} 520 -220 0 0 0.4 0.4 {}
N -20 -100 -60 -100 {lab=A}
N 20 -100 60 -100 {lab=VDD}
N 20 -130 20 -150 {lab=CLKB}
N 20 -150 60 -150 {lab=CLKB}
N -20 20 -60 20 {lab=P_N}
N 20 20 60 20 {lab=VSS}
N 20 50 20 70 {lab=CLKB}
N 20 70 60 70 {lab=CLKB}
N 20 -70 20 -40 {lab=P}
N 20 -40 20 -10 {lab=P}
N 20 -40 60 -40 {lab=P}
N 240 -100 200 -100 {lab=A_N}
N 280 -100 320 -100 {lab=VDD}
N 280 -130 280 -150 {lab=CLKB}
N 280 -150 320 -150 {lab=CLKB}
N 240 20 200 20 {lab=P}
N 280 20 320 20 {lab=VSS}
N 280 50 280 70 {lab=CLKB}
N 280 70 320 70 {lab=CLKB}
N 280 -70 280 -40 {lab=P_N}
N 280 -40 280 -10 {lab=P_N}
N 280 -40 320 -40 {lab=P_N}
N 540 -100 500 -100 {lab=A_N}
N 580 -100 620 -100 {lab=VDD}
N 580 -130 580 -150 {lab=CLK}
N 580 -150 620 -150 {lab=CLK}
N 540 20 500 20 {lab=P}
N 580 20 620 20 {lab=VSS}
N 580 50 580 70 {lab=CLK}
N 580 70 620 70 {lab=CLK}
N 580 -70 580 -40 {lab=Y}
N 580 -40 580 -10 {lab=Y}
N 580 -40 620 -40 {lab=Y}
N 800 -100 760 -100 {lab=A}
N 840 -100 880 -100 {lab=VDD}
N 840 -130 840 -150 {lab=CLK}
N 840 -150 880 -150 {lab=CLK}
N 800 20 760 20 {lab=P_N}
N 840 20 880 20 {lab=VSS}
N 840 50 840 70 {lab=CLK}
N 840 70 880 70 {lab=CLK}
N 840 -70 840 -40 {lab=Y_N}
N 840 -40 840 -10 {lab=Y_N}
N 840 -40 880 -40 {lab=Y_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 20 0 0 {name=l4 sig_type=std_logic lab=P_N}
C {devices/lab_pin.sym} 60 20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 70 0 1 {name=l6 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l7 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MPAN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l8 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l10 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 20 0 0 {name=MNPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 20 0 0 {name=l11 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 320 20 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l14 sig_type=std_logic lab=P_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=MPY
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l15 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l17 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MNY
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 20 0 0 {name=l18 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 620 20 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 70 0 1 {name=l20 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l21 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -100 0 0 {name=MPYN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l22 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -150 0 1 {name=l24 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 20 0 0 {name=MNYN
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 20 0 0 {name=l25 sig_type=std_logic lab=P_N}
C {devices/lab_pin.sym} 880 20 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 70 0 1 {name=l27 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l28 sig_type=std_logic lab=Y_N}
C {devices/ipin.sym} -220 -160 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -220 -130 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -220 -100 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -220 -70 0 0 {name=p4 lab=CLKB}
C {devices/opin.sym} -260 -20 0 0 {name=p5 lab=Y}
C {devices/opin.sym} -260 10 0 0 {name=p6 lab=Y_N}
C {devices/iopin.sym} -260 40 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -260 70 0 0 {name=p8 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p-logic stage on CLKB} -40 -220 0 0 0.4 0.4 {}
T {n-logic stage on CLK} 1040 -220 0 0 0.4 0.4 {}
N -20 -100 -60 -100 {lab=A}
N 20 -100 60 -100 {lab=VDD}
N 20 -130 20 -150 {lab=CLKB}
N 20 -150 60 -150 {lab=CLKB}
N 20 -70 20 -50 {lab=P}
N 20 -50 60 -50 {lab=P}
N 240 -100 200 -100 {lab=B}
N 280 -100 320 -100 {lab=VDD}
N 280 -130 280 -150 {lab=CLKB}
N 280 -150 320 -150 {lab=CLKB}
N 280 -70 280 -50 {lab=P}
N 280 -50 320 -50 {lab=P}
N -20 20 -60 20 {lab=P_N}
N 20 20 60 20 {lab=VSS}
N 20 -10 20 -30 {lab=P}
N 20 -30 60 -30 {lab=P}
N 20 50 20 70 {lab=CLKB}
N 20 70 60 70 {lab=CLKB}
N 500 -100 460 -100 {lab=A_N}
N 540 -100 580 -100 {lab=VDD}
N 540 -130 540 -150 {lab=CLKB}
N 540 -150 580 -150 {lab=CLKB}
N 540 -70 540 -50 {lab=MID_P}
N 540 -50 580 -50 {lab=MID_P}
N 760 -100 720 -100 {lab=B_N}
N 800 -100 840 -100 {lab=VDD}
N 800 -130 800 -150 {lab=MID_P}
N 800 -150 840 -150 {lab=MID_P}
N 800 -70 800 -50 {lab=P_N}
N 800 -50 840 -50 {lab=P_N}
N 500 20 460 20 {lab=P}
N 540 20 580 20 {lab=VSS}
N 540 -10 540 -30 {lab=P_N}
N 540 -30 580 -30 {lab=P_N}
N 540 50 540 70 {lab=CLKB}
N 540 70 580 70 {lab=CLKB}
N 1060 20 1020 20 {lab=P}
N 1100 20 1140 20 {lab=VSS}
N 1100 -10 1100 -30 {lab=Y}
N 1100 -30 1140 -30 {lab=Y}
N 1100 50 1100 70 {lab=CLK}
N 1100 70 1140 70 {lab=CLK}
N 1060 -100 1020 -100 {lab=A_N}
N 1100 -100 1140 -100 {lab=VDD}
N 1100 -130 1100 -150 {lab=CLK}
N 1100 -150 1140 -150 {lab=CLK}
N 1100 -70 1100 -50 {lab=MID_Y}
N 1100 -50 1140 -50 {lab=MID_Y}
N 1320 -100 1280 -100 {lab=B_N}
N 1360 -100 1400 -100 {lab=VDD}
N 1360 -130 1360 -150 {lab=MID_Y}
N 1360 -150 1400 -150 {lab=MID_Y}
N 1360 -70 1360 -50 {lab=Y}
N 1360 -50 1400 -50 {lab=Y}
N 1580 20 1540 20 {lab=P_N}
N 1620 20 1660 20 {lab=VSS}
N 1620 -10 1620 -30 {lab=Y_N}
N 1620 -30 1660 -30 {lab=Y_N}
N 1620 50 1620 70 {lab=CLK}
N 1620 70 1660 70 {lab=CLK}
N 1580 -100 1540 -100 {lab=A}
N 1620 -100 1660 -100 {lab=VDD}
N 1620 -130 1620 -150 {lab=CLK}
N 1620 -150 1660 -150 {lab=CLK}
N 1620 -70 1620 -50 {lab=Y_N}
N 1620 -50 1660 -50 {lab=Y_N}
N 1840 -100 1800 -100 {lab=B}
N 1880 -100 1920 -100 {lab=VDD}
N 1880 -130 1880 -150 {lab=CLK}
N 1880 -150 1920 -150 {lab=CLK}
N 1880 -70 1880 -50 {lab=Y_N}
N 1880 -50 1920 -50 {lab=Y_N}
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
C {devices/lab_pin.sym} 60 -50 0 1 {name=l4 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MPB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l7 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l8 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 20 0 0 {name=l9 sig_type=std_logic lab=P_N}
C {devices/lab_pin.sym} 60 20 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l11 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 60 70 0 1 {name=l12 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=MPAN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l13 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l15 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l16 sig_type=std_logic lab=MID_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=MPBN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l17 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l19 sig_type=std_logic lab=MID_P}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l20 sig_type=std_logic lab=P_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 20 0 0 {name=MNPN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 20 0 0 {name=l21 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 580 20 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l23 sig_type=std_logic lab=P_N}
C {devices/lab_pin.sym} 580 70 0 1 {name=l24 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 20 0 0 {name=MNY
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l25 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1140 20 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l27 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l28 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -100 0 0 {name=MPYA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l29 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l31 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l32 sig_type=std_logic lab=MID_Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -100 0 0 {name=MPYB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l33 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 1400 -100 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -150 0 1 {name=l35 sig_type=std_logic lab=MID_Y}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l36 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 20 0 0 {name=MNYN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l37 sig_type=std_logic lab=P_N}
C {devices/lab_pin.sym} 1660 20 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l39 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 1660 70 0 1 {name=l40 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MPYNA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l41 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1660 -100 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l43 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1660 -50 0 1 {name=l44 sig_type=std_logic lab=Y_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -100 0 0 {name=MPYNB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l45 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l47 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l48 sig_type=std_logic lab=Y_N}
C {devices/ipin.sym} -220 -190 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -220 -160 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -220 -130 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -220 -100 0 0 {name=p4 lab=B_N}
C {devices/ipin.sym} -220 -70 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -220 -40 0 0 {name=p6 lab=CLKB}
C {devices/opin.sym} -260 -10 0 0 {name=p7 lab=Y}
C {devices/opin.sym} -260 20 0 0 {name=p8 lab=Y_N}
C {devices/iopin.sym} -260 50 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -260 80 0 0 {name=p10 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=IP sim_pinnumber=1}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=IN sim_pinnumber=2}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=QP sim_pinnumber=3}
C {devices/ipin.sym} -200 180 0 0 {name=p4 lab=QN sim_pinnumber=4}
C {devices/opin.sym} 2000 240 0 0 {name=p5 lab=OP sim_pinnumber=5}
C {devices/opin.sym} 2000 300 0 0 {name=p6 lab=ON sim_pinnumber=6}
C {devices/opin.sym} 2000 360 0 0 {name=p7 lab=OQP sim_pinnumber=7}
C {devices/opin.sym} 2000 420 0 0 {name=p8 lab=OQN sim_pinnumber=8}
C {devices/iopin.sym} -200 480 0 1 {name=p9 lab=GND sim_pinnumber=9}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1ip
w=2e-6
l=11.33e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=IP}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=S1IP}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1ip
model=cap_cmim
w=34.23e-6
l=34.23e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=S1IP}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=QN}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=R1qp
w=2e-6
l=11.33e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 230 0 1 {name=l5 lab=QP}
C {devices/lab_pin.sym} 200 290 0 1 {name=l6 lab=S1QP}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=C1qp
model=cap_cmim
w=34.23e-6
l=34.23e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 230 0 1 {name=l7 lab=S1QP}
C {devices/lab_pin.sym} 400 290 0 1 {name=l8 lab=IP}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=R1in
w=2e-6
l=11.33e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 490 0 1 {name=l9 lab=IN}
C {devices/lab_pin.sym} 200 550 0 1 {name=l10 lab=S1IN}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=C1in
model=cap_cmim
w=34.23e-6
l=34.23e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 490 0 1 {name=l11 lab=S1IN}
C {devices/lab_pin.sym} 400 550 0 1 {name=l12 lab=QP}
C {sg13g2_pr/rppd.sym} 200 780 0 0 {name=R1qn
w=2e-6
l=11.33e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 750 0 1 {name=l13 lab=QN}
C {devices/lab_pin.sym} 200 810 0 1 {name=l14 lab=S1QN}
C {sg13g2_pr/cap_cmim.sym} 400 780 0 0 {name=C1qn
model=cap_cmim
w=34.23e-6
l=34.23e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 750 0 1 {name=l15 lab=S1QN}
C {devices/lab_pin.sym} 400 810 0 1 {name=l16 lab=IN}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=R2ip
w=2e-6
l=15.19e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l17 lab=S1IP}
C {devices/lab_pin.sym} 760 30 0 1 {name=l18 lab=S2IP}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C2ip
model=cap_cmim
w=23.67e-6
l=23.67e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l19 lab=S2IP}
C {devices/lab_pin.sym} 960 30 0 1 {name=l20 lab=S1QN}
C {sg13g2_pr/rppd.sym} 760 260 0 0 {name=R2qp
w=2e-6
l=15.19e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 760 230 0 1 {name=l21 lab=S1QP}
C {devices/lab_pin.sym} 760 290 0 1 {name=l22 lab=S2QP}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=C2qp
model=cap_cmim
w=23.67e-6
l=23.67e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 230 0 1 {name=l23 lab=S2QP}
C {devices/lab_pin.sym} 960 290 0 1 {name=l24 lab=S1IP}
C {sg13g2_pr/rppd.sym} 760 520 0 0 {name=R2in
w=2e-6
l=15.19e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 760 490 0 1 {name=l25 lab=S1IN}
C {devices/lab_pin.sym} 760 550 0 1 {name=l26 lab=S2IN}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=C2in
model=cap_cmim
w=23.67e-6
l=23.67e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 490 0 1 {name=l27 lab=S2IN}
C {devices/lab_pin.sym} 960 550 0 1 {name=l28 lab=S1QP}
C {sg13g2_pr/rppd.sym} 760 780 0 0 {name=R2qn
w=2e-6
l=15.19e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 760 750 0 1 {name=l29 lab=S1QN}
C {devices/lab_pin.sym} 760 810 0 1 {name=l30 lab=S2QN}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=C2qn
model=cap_cmim
w=23.67e-6
l=23.67e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 750 0 1 {name=l31 lab=S2QN}
C {devices/lab_pin.sym} 960 810 0 1 {name=l32 lab=S1IN}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=R3ip
w=2e-6
l=22.91e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l33 lab=S2IP}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l34 lab=OP}
C {sg13g2_pr/cap_cmim.sym} 1520 0 0 0 {name=C3ip
model=cap_cmim
w=15.43e-6
l=15.43e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l35 lab=OP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l36 lab=S2QN}
C {sg13g2_pr/rppd.sym} 1320 260 0 0 {name=R3qp
w=2e-6
l=22.91e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l37 lab=S2QP}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l38 lab=OQP}
C {sg13g2_pr/cap_cmim.sym} 1520 260 0 0 {name=C3qp
model=cap_cmim
w=15.43e-6
l=15.43e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l39 lab=OQP}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l40 lab=S2IP}
C {sg13g2_pr/rppd.sym} 1320 520 0 0 {name=R3in
w=2e-6
l=22.91e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l41 lab=S2IN}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l42 lab=ON}
C {sg13g2_pr/cap_cmim.sym} 1520 520 0 0 {name=C3in
model=cap_cmim
w=15.43e-6
l=15.43e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l43 lab=ON}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l44 lab=S2QP}
C {sg13g2_pr/rppd.sym} 1320 780 0 0 {name=R3qn
w=2e-6
l=22.91e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l45 lab=S2QN}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l46 lab=OQN}
C {sg13g2_pr/cap_cmim.sym} 1520 780 0 0 {name=C3qn
model=cap_cmim
w=15.43e-6
l=15.43e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l47 lab=OQN}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l48 lab=S2IN}
T {stage 1, zero at 60 MHz} 200 -120 0 0 0.3 0.3 {}
T {stage 2, zero at 94 MHz} 760 -120 0 0 0.3 0.3 {}
T {stage 3, zero at 148 MHz} 1320 -120 0 0 0.3 0.3 {}
T {zeros centred on the geometric
mean of 70 MHz x 0.80 and
130 MHz x 1.22 (RC spread), not
on 100 MHz: worst residue -47 dB} 200 1100 0 0 0.25 0.25 {}
T {1.5k, 2k, 3k: rising impedance keeps
the loss near 1.5 dB, and lower
values would add less noise but load
the mixers' 300 ohm more} 760 1100 0 0 0.25 0.25 {}
T {bottom plates on the stage input,
the lower-impedance side} 1320 1100 0 0 0.25 0.25 {}
T {R from the same phase, C from the
phase before it: nulls the sequence
in which Q lags I} 1880 600 0 0 0.25 0.25 {}

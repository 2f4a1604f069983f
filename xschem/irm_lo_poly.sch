v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} -400 -340 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {devices/opin.sym} 1400 -280 0 1 {name=p3 lab=IP sim_pinnumber=3}
C {devices/opin.sym} 1400 -220 0 1 {name=p4 lab=IN sim_pinnumber=4}
C {devices/opin.sym} 1400 -160 0 1 {name=p5 lab=QP sim_pinnumber=5}
C {devices/opin.sym} 1400 -100 0 1 {name=p6 lab=QN sim_pinnumber=6}
C {devices/iopin.sym} 1400 -40 0 1 {name=p7 lab=GND sim_pinnumber=7}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R10
w=1e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=MIP}
C {sg13g2_pr/cap_cmim.sym} 120 -200 0 0 {name=C10
model=cap_cmim
w=5.03e-6
l=5.03e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l3 lab=INP}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l4 lab=MIP}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R20
w=1e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l5 lab=MIP}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l6 lab=IP}
C {sg13g2_pr/cap_cmim.sym} 520 -200 0 0 {name=C20
model=cap_cmim
w=4.35e-6
l=4.35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l7 lab=MQP}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l8 lab=IP}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R11
w=1e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l9 lab=INP}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l10 lab=MQP}
C {sg13g2_pr/cap_cmim.sym} 120 -40 0 0 {name=C11
model=cap_cmim
w=5.03e-6
l=5.03e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l11 lab=INN}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l12 lab=MQP}
C {sg13g2_pr/rppd.sym} 400 -40 0 0 {name=R21
w=1e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l13 lab=MQP}
C {devices/lab_pin.sym} 400 -10 0 1 {name=l14 lab=QP}
C {sg13g2_pr/cap_cmim.sym} 520 -40 0 0 {name=C21
model=cap_cmim
w=4.35e-6
l=4.35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l15 lab=MIN}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l16 lab=QP}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R12
w=1e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 90 0 1 {name=l17 lab=INN}
C {devices/lab_pin.sym} 0 150 0 1 {name=l18 lab=MIN}
C {sg13g2_pr/cap_cmim.sym} 120 120 0 0 {name=C12
model=cap_cmim
w=5.03e-6
l=5.03e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 90 0 1 {name=l19 lab=INN}
C {devices/lab_pin.sym} 120 150 0 1 {name=l20 lab=MIN}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=R22
w=1e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 90 0 1 {name=l21 lab=MIN}
C {devices/lab_pin.sym} 400 150 0 1 {name=l22 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 520 120 0 0 {name=C22
model=cap_cmim
w=4.35e-6
l=4.35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 90 0 1 {name=l23 lab=MQN}
C {devices/lab_pin.sym} 520 150 0 1 {name=l24 lab=IN}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R13
w=1e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 250 0 1 {name=l25 lab=INN}
C {devices/lab_pin.sym} 0 310 0 1 {name=l26 lab=MQN}
C {sg13g2_pr/cap_cmim.sym} 120 280 0 0 {name=C13
model=cap_cmim
w=5.03e-6
l=5.03e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 250 0 1 {name=l27 lab=INP}
C {devices/lab_pin.sym} 120 310 0 1 {name=l28 lab=MQN}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=R23
w=1e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 250 0 1 {name=l29 lab=MQN}
C {devices/lab_pin.sym} 400 310 0 1 {name=l30 lab=QN}
C {sg13g2_pr/cap_cmim.sym} 520 280 0 0 {name=C23
model=cap_cmim
w=4.35e-6
l=4.35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 250 0 1 {name=l31 lab=MIP}
C {devices/lab_pin.sym} 520 310 0 1 {name=l32 lab=QN}
T {inputs tied in pairs: I and Q
amplitudes match by symmetry, only
a phase error is left} -40 -420 0 0 0.25 0.25 {}
T {200 ohm with 38.8 fF (20.6 GHz) and
29.1 fF (27.5 GHz): the phase error
is equal at the band centre and at
the RC corners, about 0.6 degree} 640 -200 0 0 0.25 0.25 {}
T {every branch alike,
for a symmetric layout} 640 0 0 0 0.25 0.25 {}

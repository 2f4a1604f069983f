v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two Nx=1 against the 20
emitters of Q1: ratio 10,
two mismatch draws} 610 -20 0 0 0.25 0.25 {}
T {10 x Rb1: equal
base current drops} 280 -110 0 0 0.25 0.25 {}
T {2 ohm, 100 um wide: ten times
Le1's DC resistance in the middle
of its range, trimmed for 2.5 mA} 650 100 0 0 0.25 0.25 {}
T {9.9k: high enough that
its noise stays small} 700 -290 0 0 0.25 0.25 {}
T {1.35 pF shunts the
reference noise} -20 -80 0 0 0.25 0.25 {}
N 0 -200 500 -200 {}
N 500 -200 760 -200 {}
N 500 -200 500 -30 {}
N 100 -140 100 -120 {}
N 260 -140 260 0 {}
N 260 0 460 0 {}
N 500 30 500 90 {}
N 500 150 500 170 {}
N 500 0 540 0 {}
N 760 -140 760 -60 {}
N 760 -60 900 -60 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=IB sim_pinnumber=1}
C {devices/opin.sym} 900 -60 0 0 {name=p2 lab=B sim_pinnumber=2}
C {devices/iopin.sym} 0 240 0 1 {name=p3 lab=GND sim_pinnumber=3}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qr
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 260 -170 0 0 {name=Rr
w=0.5e-6
l=190e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 500 120 0 0 {name=Re
w=100e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 760 -170 0 0 {name=Rb1
w=0.5e-6
l=19e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 100 -170 0 0 {name=Cr
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l1 lab=GND}
C {devices/lab_wire.sym} 370 0 0 0 {name=l2 lab=RB}
C {devices/lab_wire.sym} 500 60 0 0 {name=l3 lab=ER}
C {devices/lab_pin.sym} 500 170 0 1 {name=l4 lab=GND}
C {devices/lab_pin.sym} 540 0 0 1 {name=l5 lab=GND}
N 500 300 540 300 {}
C {sg13g2_pr/npn13G2.sym} 480 300 0 0 {name=Qr2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 270 0 1 {name=l6 lab=IB}
C {devices/lab_pin.sym} 460 300 0 0 {name=l7 lab=RB}
C {devices/lab_pin.sym} 500 330 0 1 {name=l8 lab=ER}
C {devices/lab_pin.sym} 540 300 0 1 {name=l9 lab=GND}

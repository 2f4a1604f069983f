v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} -400 -340 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {devices/opin.sym} 1400 -280 0 1 {name=p3 lab=OUTP sim_pinnumber=3}
C {devices/opin.sym} 1400 -220 0 1 {name=p4 lab=OUTN sim_pinnumber=4}
C {devices/ipin.sym} -400 -160 0 0 {name=p5 lab=VT sim_pinnumber=5}
C {devices/iopin.sym} 1400 -100 0 1 {name=p6 lab=VCC sim_pinnumber=6}
C {devices/iopin.sym} 1400 -40 0 1 {name=p7 lab=GND sim_pinnumber=7}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=GND}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=Rc1
w=2e-6
l=0.89e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l9 lab=VCC}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l10 lab=OUTN}
C {sg13g2_pr/rppd.sym} 520 -200 0 0 {name=Rc2
w=2e-6
l=0.89e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l11 lab=VCC}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l12 lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Qta
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=VT}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 lab=TE}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 lab=GND}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Qtb
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 480 170 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 440 200 0 0 {name=l18 lab=VT}
C {devices/lab_pin.sym} 480 230 0 1 {name=l19 lab=TE}
C {devices/lab_pin.sym} 480 200 0 1 {name=l20 lab=GND}
C {sg13g2_pr/npn13G2.sym} 620 200 0 0 {name=Qtc
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 640 170 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 600 200 0 0 {name=l22 lab=VT}
C {devices/lab_pin.sym} 640 230 0 1 {name=l23 lab=TE}
C {devices/lab_pin.sym} 640 200 0 1 {name=l24 lab=GND}
C {sg13g2_pr/rppd.sym} 780 300 0 0 {name=Rte
w=4.8e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 780 270 0 1 {name=l25 lab=TE}
C {devices/lab_pin.sym} 780 330 0 1 {name=l26 lab=GND}
T {Nx=1: least load on the
polyphase; 2.4 mA when switched
is under 3 mA per emitter} 300 50 0 0 0.25 0.25 {}
T {150 ohm: outputs 0.18 V under
VCC at the quads' bases. 220 ohm
with Nx=1 quads cost 0.7 dB of
conversion gain and 2 dB of IRR} 560 -230 0 0 0.25 0.25 {}
T {2.4 mA: Nx 24, 41.5 ohm ballast} 300 320 0 0 0.25 0.25 {}

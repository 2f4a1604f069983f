v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=IBM sim_pinnumber=1}
C {devices/opin.sym} -400 -80 0 0 {name=p2 lab=VT sim_pinnumber=2}
C {devices/opin.sym} -400 -20 0 0 {name=p3 lab=VTM sim_pinnumber=3}
C {devices/iopin.sym} -400 40 0 1 {name=p4 lab=VCC sim_pinnumber=4}
C {devices/iopin.sym} -400 100 0 1 {name=p5 lab=GND sim_pinnumber=5}
T {reference} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 80 -200 0 0 {name=Rc
w=0.5e-6
l=5.8e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l1 lab=IBM}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l2 lab=CR}
T {3k, 0.3 V: Qref's VCE would be two VBE,
over vce_max at -40 C without it} -260 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 60 -100 0 0 {name=Qref
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 80 -130 0 1 {name=l3 lab=CR}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l4 lab=VT}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l5 lab=ER}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l6 lab=GND}
C {sg13g2_pr/rppd.sym} 80 20 0 0 {name=Re
w=1e-6
l=3.58e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l7 lab=ER}
C {devices/lab_pin.sym} 80 50 0 1 {name=l8 lab=GND}
T {1k ballast with its two 35 ohm
contacts, 0.1 V at 100 uA:
every tail on VT copies it} 140 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 360 -100 0 0 {name=Qh
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l9 lab=VCC}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l10 lab=IBM}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l11 lab=VT}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l12 lab=GND}
T {beta helper, Nx=10 at about 30 uA:
its low VBE keeps IBM lowest} 440 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 380 20 0 0 {name=Rpd
w=0.5e-6
l=77e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 380 -10 0 1 {name=l13 lab=VT}
C {devices/lab_pin.sym} 380 50 0 1 {name=l14 lab=GND}
T {40k: keeps the helper on
when the tails draw little} 440 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 660 -100 0 0 {name=Cibm
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l15 lab=IBM}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l16 lab=GND}
T {0.6 pF: dominant pole of the
reference loop} 720 -130 0 0 0.25 0.25 {}
T {mixer bias} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 80 220 0 0 {name=Rm
w=4e-6
l=1.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 80 190 0 1 {name=l17 lab=VT}
C {devices/lab_pin.sym} 80 250 0 1 {name=l18 lab=VTM}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=Cm
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 190 0 1 {name=l19 lab=VTM}
C {devices/lab_pin.sym} 200 250 0 1 {name=l20 lab=GND}
T {100 ohm and 1.35 pF keep the RF and LO
that leak to the transconductor bases off
VT; the 10 uA of base current drops 1 mV} 260 190 0 0 0.25 0.25 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=RFIN sim_pinnumber=1}
C {devices/opin.sym} -300 20 0 0 {name=p2 lab=BX sim_pinnumber=2}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VB sim_pinnumber=3}
C {devices/iopin.sym} -300 140 0 1 {name=p4 lab=GND sim_pinnumber=4}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cblk
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=RFIN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=BX}
T {0.6 pF DC block; with Lb and Le
it sets the match at RFX} 60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rfeed
w=0.5e-6
l=1.9e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=VB}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=BX}
T {1k bias feed of both T1 bases through Lb.
At BX the line is near 50 ohm, so the shunt
costs about 0.2 dB of noise; a larger one
lets the base current pull T1 down hot} 360 -40 0 0 0.25 0.25 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {devices/opin.sym} 900 0 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {devices/opin.sym} 900 60 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=VT sim_pinnumber=5}
C {devices/iopin.sym} -200 180 0 1 {name=p6 lab=VCC sim_pinnumber=6}
C {devices/iopin.sym} -200 240 0 1 {name=p7 lab=GND sim_pinnumber=7}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qfp
model=npn13G2
spiceprefix=X
Nx=6
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VCC}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=OUTP}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qsp
model=npn13G2
spiceprefix=X
Nx=6
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=VT}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=EP}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=GND}
C {sg13g2_pr/rppd.sym} 220 330 0 0 {name=Rep
w=10e-6
l=6.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 220 300 0 1 {name=l9 lab=EP}
C {devices/lab_pin.sym} 220 360 0 1 {name=l10 lab=GND}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Qfn
model=npn13G2
spiceprefix=X
Nx=6
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l11 lab=VCC}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=INN}
C {devices/lab_pin.sym} 580 30 0 1 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 580 0 0 1 {name=l14 lab=GND}
C {sg13g2_pr/npn13G2.sym} 560 200 0 0 {name=Qsn
model=npn13G2
spiceprefix=X
Nx=6
}
C {devices/lab_pin.sym} 580 170 0 1 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} 540 200 0 0 {name=l16 lab=VT}
C {devices/lab_pin.sym} 580 230 0 1 {name=l17 lab=EN}
C {devices/lab_pin.sym} 580 200 0 1 {name=l18 lab=GND}
C {sg13g2_pr/rppd.sym} 580 330 0 0 {name=Ren
w=10e-6
l=6.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 580 300 0 1 {name=l19 lab=EN}
C {devices/lab_pin.sym} 580 360 0 1 {name=l20 lab=GND}
T {followers} 180 -120 0 0 0.3 0.3 {}
T {VT sinks} 180 120 0 0 0.3 0.3 {}
T {600 uA each: 0.25 V peak a side\ninto 1k differential takes 0.5 mA\nfrom the sink at the trough} 720 150 0 0 0.25 0.25 {}
T {Nx=6 at 0.1 mA a unit: a lower\nVBE leaves the sink 0.4 V of VCE\nat 1.8 V and -40 C} 720 -60 0 0 0.25 0.25 {}
T {167 ohm: 0.1 V at 0.6 mA} 720 320 0 0 0.25 0.25 {}

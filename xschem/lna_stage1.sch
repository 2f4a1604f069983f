v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode bias} 0 -370 0 0 0.3 0.3 {}
T {2.7k bias feed, isolates
the two stage bases} 300 -280 0 0 0.25 0.25 {}
T {1.35 pF holds the
base at RF ground} 300 -50 0 0 0.25 0.25 {}
T {supply filter} 480 -590 0 0 0.3 0.3 {}
T {20 ohm: isolates stage 1
from stage 2 on VCC} 480 -480 0 0 0.25 0.25 {}
T {2 x 58x58 um, 10 pF, undamped:
keeps the tank Q} 1240 -350 0 0 0.25 0.25 {}
T {cascode} 590 -260 0 0 0.3 0.3 {}
T {input pair} 590 260 0 0 0.3 0.3 {}
T {two Nx=10: lowest NF in .noise
(three and four were worse),
2.5 mA for the pair} 590 140 0 0 0.25 0.25 {}
T {repeated, not m=2:
the kit npn ignores m} 910 140 0 0 0.25 0.25 {}
T {same emitter
density as Q1} 590 -60 0 0 0.25 0.25 {}
T {two: less noise and
more gain than one} 910 -60 0 0 0.25 0.25 {}
N 0 -300 160 -300 {}
N 160 -300 160 -270 {}
N 160 -210 160 -100 {}
N 160 -100 540 -100 {}
N 160 -100 160 -60 {}
N 160 0 160 20 {}
N 0 -520 720 -520 {}
N 720 -520 720 -490 {}
N 720 -430 720 -380 {}
N 720 -380 1040 -380 {}
N 1040 -380 1200 -380 {}
N 1200 -380 1300 -380 {}
N 1200 -320 1200 -300 {}
N 1040 -320 1040 -300 {}
N 580 -70 580 0 {}
N 580 0 580 70 {}
N 580 -200 580 -130 {}
N 580 130 580 220 {}
N 900 -70 900 0 {}
N 900 0 900 70 {}
N 900 -200 900 -130 {}
N 900 130 900 220 {}
N 580 0 900 0 {}
N 580 -200 900 -200 {}
N 900 -200 1300 -200 {}
N 0 220 580 220 {}
N 580 220 900 220 {}
N 0 100 540 100 {}
N 820 100 860 100 {}
N 820 -100 860 -100 {}
N 580 100 620 100 {}
N 580 -100 620 -100 {}
N 900 100 940 100 {}
N 900 -100 940 -100 {}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=B1 sim_pinnumber=1}
C {devices/iopin.sym} 0 220 0 1 {name=p2 lab=E1 sim_pinnumber=2}
C {devices/opin.sym} 1300 -200 0 0 {name=p3 lab=C1 sim_pinnumber=3}
C {devices/iopin.sym} 1300 -380 0 0 {name=p4 lab=S1 sim_pinnumber=4}
C {devices/ipin.sym} 0 -300 0 0 {name=p5 lab=VCB sim_pinnumber=5}
C {devices/iopin.sym} 0 -520 0 1 {name=p6 lab=VCC sim_pinnumber=6}
C {devices/iopin.sym} 0 340 0 1 {name=p7 lab=GND sim_pinnumber=7}
C {sg13g2_pr/npn13G2.sym} 560 100 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/npn13G2.sym} 880 100 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/npn13G2.sym} 560 -100 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/npn13G2.sym} 880 -100 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/cap_cmim.sym} 160 -30 0 0 {name=Cb2
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 160 -240 0 0 {name=Rb2
w=0.5e-6
l=5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1040 -350 0 0 {name=Cs1a
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1200 -350 0 0 {name=Cs1b
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -300 0 1 {name=l20 lab=GND}
C {sg13g2_pr/rppd.sym} 720 -460 0 0 {name=Rs1
w=10e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_wire.sym} 350 -100 0 0 {name=l1 lab=CB}
C {devices/lab_pin.sym} 160 20 0 1 {name=l2 lab=GND}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l3 lab=GND}
C {devices/iopin.sym} 740 0 0 0 {name=p8 lab=X1 sim_pinnumber=8}
C {devices/lab_pin.sym} 820 100 0 0 {name=l5 lab=B1}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l6 lab=CB}
C {devices/lab_pin.sym} 620 100 0 1 {name=l7 lab=GND}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l8 lab=GND}
C {devices/lab_pin.sym} 940 100 0 1 {name=l9 lab=GND}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l10 lab=GND}
C {sg13g2_pr/rppd.sym} 1400 -290 0 0 {name=Rc1
w=1e-6
l=0.8e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 -320 0 1 {name=l11 lab=S1}
C {devices/lab_pin.sym} 1400 -260 0 1 {name=l12 lab=C1}
T {0.28k across Lc1: low interstage
gain, so Q3's current clips at a
higher input and the band moves
little with the MIM spread} 1440 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 100 0 0 {name=Qc1a
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=lc11 lab=X1}
C {devices/lab_pin.sym} 1480 100 0 0 {name=lc12 lab=X1}
C {devices/lab_pin.sym} 1520 130 0 1 {name=lc13 lab=XC}
C {devices/lab_pin.sym} 1520 100 0 1 {name=lc14 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1500 220 0 0 {name=Qc1b
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1520 190 0 1 {name=lc15 lab=XC}
C {devices/lab_pin.sym} 1480 220 0 0 {name=lc16 lab=XC}
C {devices/lab_pin.sym} 1520 250 0 1 {name=lc17 lab=GND}
C {devices/lab_pin.sym} 1520 220 0 1 {name=lc18 lab=GND}
T {standby clamp: two diodes
hold X1 near 1.2 V when the
references are off, so Q1 stays
under vce_max; off in use} 1560 90 0 0 0.25 0.25 {}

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
T {9 ohm feed: S2 is a net of
its own and the bulk bank
resonance stays damped} 480 -480 0 0 0.25 0.25 {}
T {10 pF bypass of S2,
2 x 58x58 um} 1240 -350 0 0 0.25 0.25 {}
T {cascode} 590 -260 0 0 0.3 0.3 {}
T {0.37 pF, large against the
input of Q3: the interstage
is tuned by Lc1} 240 140 0 0 0.25 0.25 {}
T {one Nx=10 at 1.5 mA, gain
set by the emitter coil} 590 140 0 0 0.25 0.25 {}
T {common base,
same size as Q3} 590 -60 0 0 0.25 0.25 {}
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
N 0 100 170 100 {}
N 230 100 460 100 {}
N 460 100 540 100 {}
N 0 300 460 300 {}
N 460 100 460 300 {}
N 580 -70 580 70 {}
N 580 -200 580 -130 {}
N 580 -200 1300 -200 {}
N 580 130 580 170 {}
N 580 230 580 360 {}
N 0 360 580 360 {}
N 580 100 620 100 {}
N 580 -100 620 -100 {}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} 0 300 0 0 {name=p2 lab=B3 sim_pinnumber=2}
C {devices/iopin.sym} 0 360 0 1 {name=p3 lab=E3 sim_pinnumber=3}
C {devices/opin.sym} 1300 -200 0 0 {name=p4 lab=C2 sim_pinnumber=4}
C {devices/iopin.sym} 1300 -380 0 0 {name=p5 lab=S2 sim_pinnumber=5}
C {devices/ipin.sym} 0 -300 0 0 {name=p6 lab=VCB sim_pinnumber=6}
C {devices/iopin.sym} 0 -520 0 1 {name=p7 lab=VCC sim_pinnumber=7}
C {devices/iopin.sym} 0 460 0 1 {name=p8 lab=GND sim_pinnumber=8}
C {sg13g2_pr/cap_cmim.sym} 200 100 3 0 {name=Cc
model=cap_cmim
w=15.6e-6
l=15.6e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 560 100 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/npn13G2.sym} 560 -100 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/cap_cmim.sym} 160 -30 0 0 {name=Cb4
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 160 -240 0 0 {name=Rb4
w=0.5e-6
l=5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1040 -350 0 0 {name=Cs2a
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1200 -350 0 0 {name=Cs2b
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -300 0 1 {name=l20 lab=GND}
C {sg13g2_pr/rppd.sym} 720 -460 0 0 {name=Rs2
w=23e-6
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
C {devices/iopin.sym} 580 0 0 0 {name=p9 lab=X3 sim_pinnumber=9}
C {devices/lab_pin.sym} 620 100 0 1 {name=l5 lab=GND}
C {sg13g2_pr/rppd.sym} 580 200 0 0 {name=Rs
w=10e-6
l=0.9e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_wire.sym} 580 150 0 0 {name=l7 lab=EQ}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l6 lab=GND}
C {sg13g2_pr/rppd.sym} 1400 -290 0 0 {name=Rc2
w=1e-6
l=8e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 -320 0 1 {name=l11 lab=S2}
C {devices/lab_pin.sym} 1400 -260 0 1 {name=l12 lab=C2}
T {2.1k across Lc2: damps the
output tank lightly, so the gain
is taken after Q3, whose current
clips first} 1440 -310 0 0 0.25 0.25 {}
T {30 ohm ballast, 45 mV at 1.5 mA:
five times the largest coil DC
drop, so the mirror holds the
current whatever Le2's DC
resistance; ten of it sit in
mirror 2's reference} 620 170 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 100 0 0 {name=Qc3a
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=lc31 lab=X3}
C {devices/lab_pin.sym} 1480 100 0 0 {name=lc32 lab=X3}
C {devices/lab_pin.sym} 1520 130 0 1 {name=lc33 lab=XC}
C {devices/lab_pin.sym} 1520 100 0 1 {name=lc34 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1500 220 0 0 {name=Qc3b
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1520 190 0 1 {name=lc35 lab=XC}
C {devices/lab_pin.sym} 1480 220 0 0 {name=lc36 lab=XC}
C {devices/lab_pin.sym} 1520 250 0 1 {name=lc37 lab=GND}
C {devices/lab_pin.sym} 1520 220 0 1 {name=lc38 lab=GND}
T {standby clamp: two diodes
hold X3 near 1.2 V when the
references are off, so Q3 stays
under vce_max; off in use} 1560 90 0 0 0.25 0.25 {}

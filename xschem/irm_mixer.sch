v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=RF sim_pinnumber=1}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=LOP sim_pinnumber=2}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=LON sim_pinnumber=3}
C {devices/opin.sym} -400 -160 0 0 {name=p4 lab=IFP sim_pinnumber=4}
C {devices/opin.sym} -400 -100 0 0 {name=p5 lab=IFN sim_pinnumber=5}
C {devices/iopin.sym} -400 -40 0 1 {name=p6 lab=E1 sim_pinnumber=6}
C {devices/iopin.sym} -400 20 0 1 {name=p7 lab=E2 sim_pinnumber=7}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=VB sim_pinnumber=8}
C {devices/iopin.sym} -400 140 0 1 {name=p9 lab=VCC sim_pinnumber=9}
C {devices/iopin.sym} -400 200 0 1 {name=p10 lab=GND sim_pinnumber=10}
T {loads} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -460 0 0 {name=RLp
w=5e-6
l=2.95e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 -490 0 1 {name=l1 lab=VCC}
C {devices/lab_pin.sym} 100 -430 0 1 {name=l2 lab=IFP}
C {sg13g2_pr/rppd.sym} 500 -460 0 0 {name=RLn
w=5e-6
l=2.95e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 500 -490 0 1 {name=l3 lab=VCC}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l4 lab=IFN}
T {about 170 ohm: 0.25 V at 1.5 mA keeps the IF
at VCC - 0.3 V or above at 1.8 V and -40 C,
and well under the IF polyphase's kilohms} 560 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 -460 0 0 {name=Cifp
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -490 0 1 {name=l5 lab=IFP}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l6 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 -460 0 0 {name=Cifn
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -490 0 1 {name=l7 lab=IFN}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l8 lab=GND}
T {0.5 pF each: IF corner near 1.9 GHz,
takes the RF and 2 LO residue to GND} 120 -400 0 0 0.25 0.25 {}
T {switching quad} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 60 -240 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 80 -270 0 1 {name=l9 lab=IFP}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l10 lab=LOP}
C {devices/lab_pin.sym} 80 -210 0 1 {name=l11 lab=X1}
C {devices/lab_pin.sym} 80 -240 0 1 {name=l12 lab=GND}
C {sg13g2_pr/npn13G2.sym} 260 -240 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l13 lab=IFN}
C {devices/lab_pin.sym} 240 -240 0 0 {name=l14 lab=LON}
C {devices/lab_pin.sym} 280 -210 0 1 {name=l15 lab=X1}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l16 lab=GND}
C {sg13g2_pr/npn13G2.sym} 460 -240 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l17 lab=IFP}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l18 lab=LON}
C {devices/lab_pin.sym} 480 -210 0 1 {name=l19 lab=X2}
C {devices/lab_pin.sym} 480 -240 0 1 {name=l20 lab=GND}
C {sg13g2_pr/npn13G2.sym} 660 -240 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l21 lab=IFN}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l22 lab=LOP}
C {devices/lab_pin.sym} 680 -210 0 1 {name=l23 lab=X2}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l24 lab=GND}
T {Nx=2: 0.75 mA per emitter when on,
fT near its peak, small load on the
LO buffer; bases sit at VCC - 0.15 V} 740 -280 0 0 0.25 0.25 {}
T {transconductors} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 60 0 0 0 {name=T1
model=npn13G2
spiceprefix=X
Nx=6
}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l25 lab=X1}
C {devices/lab_pin.sym} 40 0 0 0 {name=l26 lab=RF}
C {devices/lab_pin.sym} 80 30 0 1 {name=l27 lab=ET1}
C {devices/lab_pin.sym} 80 0 0 1 {name=l28 lab=GND}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=T2
model=npn13G2
spiceprefix=X
Nx=6
}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l29 lab=X2}
C {devices/lab_pin.sym} 440 0 0 0 {name=l30 lab=B2}
C {devices/lab_pin.sym} 480 30 0 1 {name=l31 lab=ET2}
C {devices/lab_pin.sym} 480 0 0 1 {name=l32 lab=GND}
T {no tail: each is a mirror output
from VT, degenerated to GND} -220 60 0 0 0.25 0.25 {}
T {Nx=6 at 1.5 mA: fT near 170 GHz, which
sets the gain from the matched input.
T2 carries the same current with its
base at AC ground, so the quad is balanced} 740 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 80 120 0 0 {name=Rbal1
w=10e-6
l=1.44e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 80 90 0 1 {name=l33 lab=ET1}
C {devices/lab_pin.sym} 80 150 0 1 {name=l34 lab=E1}
C {sg13g2_pr/rppd.sym} 480 120 0 0 {name=Rbal2
w=10e-6
l=1.44e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 90 0 1 {name=l35 lab=ET2}
C {devices/lab_pin.sym} 480 150 0 1 {name=l36 lab=E2}
C {sg13g2_pr/cap_cmim.sym} 200 120 0 0 {name=Cbyp1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 90 0 1 {name=l37 lab=ET1}
C {devices/lab_pin.sym} 200 150 0 1 {name=l38 lab=E1}
C {sg13g2_pr/cap_cmim.sym} 600 120 0 0 {name=Cbyp2
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 90 0 1 {name=l39 lab=ET2}
C {devices/lab_pin.sym} 600 150 0 1 {name=l40 lab=E2}
T {ballast 44 ohm, 67 mV: 0.1 V of the reference
less the 24 mV that the 2.5 times denser
emitters add to VBE and the base current's
drop in the feeds. 1.35 pF across it leaves
Le as the RF degeneration, without the
ballast's noise} 740 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 360 240 0 0 {name=Rb2
w=0.5e-6
l=3.8e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 360 210 0 1 {name=l41 lab=VB}
C {devices/lab_pin.sym} 360 270 0 1 {name=l42 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 460 240 0 0 {name=Cb2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 460 210 0 1 {name=l43 lab=B2}
C {devices/lab_pin.sym} 460 270 0 1 {name=l44 lab=GND}
T {2k feed, twice the RF feed that
serves two T1 bases: equal drops.
0.94 pF holds T2's base at AC ground} 520 220 0 0 0.25 0.25 {}

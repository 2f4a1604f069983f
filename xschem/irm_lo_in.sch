v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=LOIN sim_pinnumber=1}
C {devices/opin.sym} 1400 -340 0 1 {name=p2 lab=LOP sim_pinnumber=2}
C {devices/opin.sym} 1400 -280 0 1 {name=p3 lab=LON sim_pinnumber=3}
C {devices/ipin.sym} -400 -220 0 0 {name=p4 lab=VT sim_pinnumber=4}
C {devices/iopin.sym} 1400 -160 0 1 {name=p5 lab=VCC sim_pinnumber=5}
C {devices/iopin.sym} 1400 -100 0 1 {name=p6 lab=GND sim_pinnumber=6}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=Cin
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -130 0 1 {name=l1 lab=LOIN}
C {devices/lab_pin.sym} -200 -70 0 1 {name=l2 lab=LOX}
C {sg13g2_pr/rppd.sym} -40 -160 0 0 {name=Rt1
w=6.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -40 -190 0 1 {name=l3 lab=LOX}
C {devices/lab_pin.sym} -40 -130 0 1 {name=l4 lab=LOB}
C {sg13g2_pr/rppd.sym} -40 -40 0 0 {name=Rt2
w=10e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -40 -70 0 1 {name=l5 lab=LOB}
C {devices/lab_pin.sym} -40 -10 0 1 {name=l6 lab=VB}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=CN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=LOB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l10 lab=GND}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l11 lab=CP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l12 lab=VB}
C {devices/lab_pin.sym} 520 30 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 520 0 0 1 {name=l14 lab=GND}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=Rc1
w=2e-6
l=1.43e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l15 lab=VCC}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l16 lab=CN}
C {sg13g2_pr/rppd.sym} 520 -200 0 0 {name=Rc2
w=2e-6
l=1.43e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l17 lab=VCC}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l18 lab=CP}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=Cc1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l19 lab=CN}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l20 lab=LON}
C {sg13g2_pr/cap_cmim.sym} 1260 -300 0 0 {name=Cc2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l21 lab=CP}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l22 lab=LOP}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=Rl1
w=0.5e-6
l=3.6e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l23 lab=VLB}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l24 lab=LON}
C {sg13g2_pr/rppd.sym} 1260 -100 0 0 {name=Rl2
w=0.5e-6
l=3.6e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l25 lab=VLB}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l26 lab=LOP}
C {sg13g2_pr/rppd.sym} 1420 -300 0 0 {name=Rlt
w=0.5e-6
l=2.25e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l27 lab=VCC}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l28 lab=VLB}
C {sg13g2_pr/rppd.sym} 1420 -100 0 0 {name=Rlb
w=0.5e-6
l=16.6e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l29 lab=VLB}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l30 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1580 -200 0 0 {name=Clb
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l31 lab=VLB}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l32 lab=GND}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=Rb1
w=0.5e-6
l=1.09e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l33 lab=VCC}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l34 lab=VB}
C {sg13g2_pr/rppd.sym} 800 -60 0 0 {name=Rb2
w=0.5e-6
l=37.13e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 -90 0 1 {name=l35 lab=VB}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l36 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 960 -130 0 0 {name=Cvb
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -160 0 1 {name=l37 lab=VB}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l38 lab=GND}
C {sg13g2_pr/rppd.sym} 160 160 0 0 {name=Riso
w=2.5e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 160 130 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 160 190 0 1 {name=l40 lab=SINK}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Qta
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l41 lab=SINK}
C {devices/lab_pin.sym} 280 300 0 0 {name=l42 lab=VT}
C {devices/lab_pin.sym} 320 330 0 1 {name=l43 lab=TE}
C {devices/lab_pin.sym} 320 300 0 1 {name=l44 lab=GND}
C {sg13g2_pr/npn13G2.sym} 460 300 0 0 {name=Qtb
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 480 270 0 1 {name=l45 lab=SINK}
C {devices/lab_pin.sym} 440 300 0 0 {name=l46 lab=VT}
C {devices/lab_pin.sym} 480 330 0 1 {name=l47 lab=TE}
C {devices/lab_pin.sym} 480 300 0 1 {name=l48 lab=GND}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=Rte
w=6e-6
l=0.89e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l49 lab=TE}
C {devices/lab_pin.sym} 620 430 0 1 {name=l50 lab=GND}
T {DC block, 1 pF:
6.5 ohm at 24 GHz} -340 -40 0 0 0.25 0.25 {}
T {termination, 30 + 20 ohm to VB:
Q1 takes 0.4 of the LO. At 0.7 the
conversion gain rose by 1 to 4 dB but
IRR fell by 4 to 5 dB at the band edges} -40 -330 0 0 0.25 0.25 {}
T {Nx=2: 1 mA each,
2 mA when switched} 300 50 0 0 0.25 0.25 {}
T {220 ohm: 0.22 V drop, so LOP and
LON stay high enough for the
buffer tails at slow_cold} 360 -290 0 0 0.25 0.25 {}
T {VB at 0.965 VCC: the sink keeps
0.4 V of VCE at slow_cold with
Riso in its path} 840 -290 0 0 0.25 0.25 {}
T {3.8 pF: Q2's base and the
termination at RF ground} 1000 -100 0 0 0.25 0.25 {}
T {AC-coupled outputs, 0.93 pF (7 ohm at 24 GHz):
the single-ended pair's DC shifts with LO power
(29 mV at 0 dBm, 78 mV at +6 dBm at slow_cold)
and the DC-coupled buffers would put seven
times that on the quads' bases} 1100 -480 0 0 0.25 0.25 {}
T {2 kohm feeds from VLB: ten times the
polyphase's 200 ohm, so they load it little} 1100 -20 0 0 0.25 0.25 {}
T {VLB at 0.87 VCC, 0.2 mA: the buffers'
bases where the pair's collectors sat,
which keeps their tails 0.4 V of VCE
at slow_cold; 3.8 pF to GND} 1420 60 0 0 0.25 0.25 {}
T {80 ohm in series with the sink's
capacitance: common mode at 48 GHz
passes the polyphase unchanged and
skews I against Q in the buffers} -240 200 0 0 0.25 0.25 {}
T {2 mA: Nx 20, 50 ohm ballast} 300 420 0 0 0.25 0.25 {}

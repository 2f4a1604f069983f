v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {46 fF series arm of the
L-match, also the DC block} 200 -90 0 0 0.25 0.25 {}
T {17 fF trim of the output
tank} 20 120 0 0 0.25 0.25 {}
T {2k: DC level on RFOUT, lossy
below the band so mu > 1} 460 120 0 0 0.25 0.25 {}
N 0 0 250 0 {}
N 310 0 600 0 {}
N 140 60 140 80 {}
N 440 60 440 80 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=C2 sim_pinnumber=1}
C {devices/opin.sym} 600 0 0 0 {name=p2 lab=RFOUT sim_pinnumber=2}
C {devices/iopin.sym} 0 240 0 1 {name=p3 lab=GND sim_pinnumber=3}
C {sg13g2_pr/cap_cmim.sym} 280 0 3 0 {name=Cout
model=cap_cmim
w=5.5e-6
l=5.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 140 30 0 0 {name=Cp2
model=cap_cmim
w=3.3e-6
l=3.3e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 440 30 0 0 {name=Ro
w=0.5e-6
l=3.6e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 140 80 0 1 {name=l1 lab=GND}
C {devices/lab_pin.sym} 440 80 0 1 {name=l2 lab=GND}

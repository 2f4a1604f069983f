v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.7 pF DC block: its reactance is
part of the match with the base coil} 20 -90 0 0 0.25 0.25 {}
N 0 0 150 0 {}
N 210 0 360 0 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=RFIN sim_pinnumber=1}
C {devices/opin.sym} 360 0 0 0 {name=p2 lab=BX sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 180 0 3 0 {name=Cin
model=cap_cmim
w=21.5e-6
l=21.5e-6
m=1
spiceprefix=X
}

* names_core, extracted, with a third HBT beside Qa and Qb
.subckt names_core IN OUT VCC GND
X0 OUT VCC GND rppd l=0.8u w=1u b=0
X1 OUT IN net_40_2 GND npn13g2 nx=10
X2 IN GND cap_cmim l=72.99999u w=72.99999u
X3 OUT IN net_40_2 GND npn13g2 nx=10
X6 OUT IN net_40_2 GND npn13g2 nx=10
X4 net_40_2 GND GND rppd l=0.9u w=10u b=0
Xstage_XRb IN xstage_mid GND rppd l=5u w=0.5u b=0
X5 xstage_mid GND cap_cmim l=30u w=30u
Cw0 IN GND 1.2e-15
Cw1 net_7_7 GND 2e-17
Rfloat0 net_7_7 0 1e15
.ends names_core

* lna_core: the drawn core of the 24 GHz LNA (HBTs, mirrors, MIMs), coils outside

.subckt lna_core RFIN RFOUT VCC GND IB1 IB2 BX B1 E1 C1 S1 E3 C2 S2

* signal path
* The cascode midpoints X1 and X3 are nets of the core, so that benches probe
* them by one name on the schematic and on the extraction.
Xmatch_in RFIN BX lna_match_in
Xstage1 B1 E1 C1 S1 VCB VCC GND X1 lna_stage1
Xstage2 C1 B3 E3 C2 S2 VCB VCC GND X3 lna_stage2
Xmatch_out C2 RFOUT GND lna_match_out

* stage bias from the pins
Xmirror1 IB1 B1 GND lna_mirror1
Xmirror2 IB2 B3 GND lna_mirror2

* cascode base bias
* VCB sits one VBE plus the drop on Rbottom above ground, so Q1 and Q3 keep
* about 0.6 V of VCE at 1.8 V and -40 C while VBE tracks over temperature.
* Rtop 6.2 kohm and Rbottom 15.3 kohm draw about 60 uA, which keeps the supply
* power under 9 mW and still settles (13 ns with Cb2 and Cb4) before tran's quiet window.
XRtop VCC VCB GND rppd w=1u l=24u m=1 b=0
XQdiode VCB VCB VD GND npn13G2 Nx=1
XRbottom VD GND GND rppd w=1u l=60u m=1 b=0
* 0.15 pF, the shared node's own bypass
* Kept small because Cb2 and Cb4 already hold the node, and a larger one slows start-up.
XCvcb VCB GND cap_cmim w=10u l=10u

* bulk decoupling, 64 pF
* Three times the two 10 pF coil bypasses, damped with sqrt(1 nH / 64 pF), about
* 4 ohm, against the bond wire's resonance.
XCbulk1 VCC DAMP cap_cmim w=73u l=73u
XCbulk2 VCC DAMP cap_cmim w=73u l=73u
XCbulk3 VCC DAMP cap_cmim w=73u l=73u
XCbulk4 VCC DAMP cap_cmim w=73u l=73u
XCbulk5 VCC DAMP cap_cmim w=73u l=73u
XCbulk6 VCC DAMP cap_cmim w=73u l=73u
XCbulk7 VCC DAMP cap_cmim w=73u l=73u
XCbulk8 VCC DAMP cap_cmim w=73u l=73u
XRdamp DAMP GND GND rppd w=50u l=0.5u m=1 b=0

.ends lna_core

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_mirror} -820 -420 0 0 0.5 0.5 {}
T {MOS junction areas are left at 0, so the kit's subcircuits compute them} -820 -370 0 0 0.2 0.2 {}
T {enable inverter} -800 -170 0 0 0.2 0.2 {}
T {sinks iref and holds
the base line low
while en is low} -555 90 0 0 0.2 0.2 {}
T {base line wiring} -330 -200 0 0 0.2 0.2 {}
T {reference at the output units'
current density, 0.25 mA per Nx} -225 -260 0 0 0.2 0.2 {}
T {about 38 mV of degeneration at typical,
the same across RR, RP and RN} -220 140 0 0 0.2 0.2 {}
T {eight Nx = 4 units a side, 16:1 to QR
for 8 mA per side. Eight instances a
side, so the kit's per-instance area
draws average out} 880 -200 0 0 0.2 0.2 {}
T {output wiring} 170 -160 0 0 0.2 0.2 {}
T {tail noise filter: 112 fF, with the tail's
own 98 fF and the 200 pH inductor from
each emitter, resonates near 24 GHz, so
1/7 of the tail's noise current at 70 GHz
reaches the emitter} 320 -150 0 0 0.2 0.2 {}
N -820 -220 -620 -220 {}
N -620 -220 -570 -220 {}
N -620 -220 -620 -160 {}
N -620 -130 -570 -130 {}
N -570 -220 -570 -130 {}
N -820 -70 -700 -70 {}
N -700 -130 -700 -70 {}
N -700 -70 -700 -10 {}
N -700 -130 -660 -130 {}
N -700 -10 -660 -10 {}
N -620 -100 -620 -70 {}
N -620 -70 -620 -40 {}
N -620 20 -620 240 {}
N -620 -10 -570 -10 {}
N -570 -10 -570 240 {}
N -620 -70 -530 -70 {}
N -530 -70 -480 -70 {}
N -820 -300 -440 -300 {}
N -440 -300 -340 -300 {}
N -340 -300 -240 -300 {}
N -440 -300 -440 -100 {}
N -440 -40 -440 240 {}
N -440 -70 -390 -70 {}
N -390 -70 -390 240 {}
N -340 -300 -340 -270 {}
N -340 -210 -340 240 {}
N -240 -300 -240 -130 {}
N -240 -130 -240 -90 {}
N -240 -130 -160 -130 {}
N -160 -130 -160 -60 {}
N -200 -60 -160 -60 {}
N -160 -60 -20 -60 {}
N -240 -60 -310 -60 {}
N -310 -60 -310 240 {}
N -240 -30 -240 0 {}
N -240 0 -240 30 {}
N -240 90 -240 240 {}
N 20 -90 20 -280 {}
N 20 -280 160 -280 {}
N 160 -280 300 -280 {}
N 300 -280 1260 -280 {}
N 300 -280 300 -230 {}
N 300 -170 300 240 {}
N 160 -280 160 -230 {}
N 160 -170 160 240 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 90 20 240 {}
N 20 -60 90 -60 {}
N 90 -60 90 240 {}
N 540 -60 580 -60 {}
N 620 -90 620 -240 {}
N 620 -240 760 -240 {}
N 760 -240 1180 -240 {}
N 760 -240 760 -230 {}
N 760 -170 760 240 {}
N 1180 -240 1260 -240 {}
N 1180 -240 1180 -210 {}
N 1180 -150 1180 240 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 620 90 620 240 {}
N 620 -60 690 -60 {}
N 690 -60 690 240 {}
N -820 240 -620 240 {}
N -620 240 -570 240 {}
N -570 240 -440 240 {}
N -440 240 -390 240 {}
N -390 240 -340 240 {}
N -340 240 -310 240 {}
N -310 240 -240 240 {}
N -240 240 20 240 {}
N 20 240 90 240 {}
N 90 240 160 240 {}
N 160 240 300 240 {}
N 300 240 620 240 {}
N 620 240 690 240 {}
N 690 240 760 240 {}
N 760 240 1180 240 {}
C {iopin.sym} -820 -220 0 1 {name=p1 lab=vcc}
C {iopin.sym} -820 240 0 1 {name=p2 lab=vss}
C {iopin.sym} -820 -300 0 1 {name=p3 lab=iref}
C {iopin.sym} -820 -70 0 1 {name=p4 lab=en}
C {iopin.sym} 1260 -280 0 0 {name=p5 lab=tail_p}
C {iopin.sym} 1260 -240 0 0 {name=p6 lab=tail_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -130 0 0 {name=MP1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -10 0 0 {name=MN1 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -530 -70 0 0 {name=l1 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -70 0 0 {name=MN2 w=4e-6 l=0.13e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -340 -240 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -220 -60 0 1 {name=QR model=npn13G2 spiceprefix=X Nx=2}
C {lab_wire.sym} -240 0 0 0 {name=l2 lab=ref_emit}
C {sg13g2_pr/rppd.sym} -240 60 0 0 {name=RR value=82 w=1.8e-6 l=0.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=QP[8:1] model=npn13G2 spiceprefix=X Nx=4}
C {lab_wire.sym} 20 0 0 0 {name=l3 lab=degen_p}
C {sg13g2_pr/rppd.sym} 20 60 0 0 {name=RP value=4.9 w=30e-6 l=0.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 160 -200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CTP model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -60 0 0 {name=l4 lab=iref}
C {sg13g2_pr/npn13G2.sym} 600 -60 0 0 {name=QN[8:1] model=npn13G2 spiceprefix=X Nx=4}
C {lab_wire.sym} 620 0 0 0 {name=l5 lab=degen_n}
C {sg13g2_pr/rppd.sym} 620 60 0 0 {name=RN value=4.9 w=30e-6 l=0.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 -200 0 0 {name=CTN model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 -180 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}

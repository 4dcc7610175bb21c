v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {push_push_doubler} -1200 -480 0 0 0.5 0.5 {}
T {MOS junction areas are left at 0, so the kit's subcircuits compute them} -1200 -430 0 0 0.2 0.2 {}
T {en inverter} -1190 -220 0 0 0.2 0.2 {}
T {bias switch} -560 -270 0 0 0.2 0.2 {}
T {3.4 kohm sets about 0.19 mA
into the replica at typical} -530 -160 0 0 0.2 0.2 {}
T {replica at the current density of
the first cut's pair (two Nx = 10),
so the pair idles near class B} -900 60 0 0 0.2 0.2 {}
T {100 fF returns the H2 base current
and keeps the bias turn-on fast} -480 90 0 0 0.2 0.2 {}
T {six Nx = 1 a side gave the most
H2 per mA of average current} 220 -130 0 0 0.2 0.2 {}
N -1200 -340 -1040 -340 {}
N -1040 -340 -990 -340 {}
N -990 -340 -640 -340 {}
N -640 -340 -590 -340 {}
N -1040 -190 -1040 -340 {}
N -1040 -160 -990 -160 {}
N -990 -160 -990 -340 {}
N -1200 -100 -1120 -100 {}
N -1120 -160 -1120 -100 {}
N -1120 -100 -1120 -40 {}
N -1120 -160 -1080 -160 {}
N -1120 -40 -1080 -40 {}
N -1040 -130 -1040 -100 {}
N -1040 -100 -1040 -70 {}
N -1040 -10 -1040 200 {}
N -1040 -40 -990 -40 {}
N -990 -40 -990 200 {}
N -1040 -100 -900 -100 {}
N -900 -100 -720 -100 {}
N -720 -100 -720 -240 {}
N -720 -240 -680 -240 {}
N -640 -270 -640 -340 {}
N -640 -240 -590 -240 {}
N -590 -240 -590 -340 {}
N -640 -210 -640 -180 {}
N -640 -180 -640 -150 {}
N -640 -90 -640 -40 {}
N -640 -40 -640 -10 {}
N -640 -10 -640 10 {}
N -700 -10 -640 -10 {}
N -700 -10 -700 40 {}
N -700 40 -680 40 {}
N -640 70 -640 200 {}
N -640 40 -590 40 {}
N -590 40 -590 200 {}
N -640 -40 -500 -40 {}
N -500 -40 -360 -40 {}
N -500 -40 -500 0 {}
N -500 60 -500 200 {}
N -120 40 80 40 {}
N 120 10 120 -40 {}
N 120 -40 200 -40 {}
N 280 10 280 -40 {}
N 280 -40 200 -40 {}
N 200 -40 200 -160 {}
N 200 -160 480 -160 {}
N 320 40 480 40 {}
N 120 70 120 200 {}
N 120 40 170 40 {}
N 170 40 170 200 {}
N 280 70 280 200 {}
N 280 40 230 40 {}
N 230 40 230 200 {}
N -1200 200 -1040 200 {}
N -1040 200 -990 200 {}
N -990 200 -640 200 {}
N -640 200 -590 200 {}
N -590 200 -500 200 {}
N -500 200 120 200 {}
N 120 200 170 200 {}
N 170 200 230 200 {}
N 230 200 280 200 {}
C {iopin.sym} -1200 -340 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1200 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -1200 -100 0 1 {name=p3 lab=en}
C {iopin.sym} -120 40 0 1 {name=p4 lab=base_p}
C {iopin.sym} 480 40 0 0 {name=p5 lab=base_n}
C {iopin.sym} -360 -40 0 0 {name=p6 lab=bias}
C {iopin.sym} 480 -160 0 0 {name=p7 lab=col}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -160 0 0 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 -40 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -900 -100 0 0 {name=l1 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -240 0 0 {name=M3 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} -640 -180 0 0 {name=l2 lab=feed}
C {sg13g2_pr/rppd.sym} -640 -120 0 0 {name=R1 value=3.4k w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -660 40 0 0 {name=Q5[4:1] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} -500 30 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 100 40 0 0 {name=Q3[6:1] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 40 0 1 {name=Q4[6:1] model=npn13G2 spiceprefix=X Nx=1}

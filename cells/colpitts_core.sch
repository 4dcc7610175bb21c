v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colpitts_core: p half left of the axis, n half mirrored on the right, gated base bias on the far left} -1000 -600 0 0 0.4 0.4 {}
T {MOS junction areas are left at 0, so the kit's subcircuits compute them.} -1000 -560 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -480 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1000 420 0 1 {name=p2 lab=vss}
C {iopin.sym} -1000 0 0 1 {name=p3 lab=en}
C {iopin.sym} 1120 40 0 0 {name=p4 lab=vtune}
C {iopin.sym} 100 -300 0 1 {name=p5 lab=base_p}
C {iopin.sym} 900 -300 0 0 {name=p6 lab=base_n}
C {iopin.sym} -240 -180 0 0 {name=p7 lab=ct}
C {iopin.sym} 380 260 0 0 {name=p8 lab=emit_p}
C {iopin.sym} 620 260 0 1 {name=p9 lab=emit_n}

N -1000 -480 620 -480 {lab=vcc}
N -1000 420 1040 420 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -880 -60 0 0 {name=MI1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 60 0 0 {name=MI2 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1000 0 -900 0 {lab=en}
N -900 -60 -900 60 {lab=en}
N -860 -480 -860 -60 {lab=vcc}
N -860 -30 -860 30 {lab=en_b}
N -860 60 -860 420 {lab=vss}
T {en inverter, minimum size} -960 130 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -660 -360 0 0 {name=MS w=20e-6 l=0.13e-6 ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -860 0 -770 0 {lab=en_b}
N -770 0 -770 -270 {lab=en_b}
N -770 -270 -770 -360 {lab=en_b}
N -770 -360 -680 -360 {lab=en_b}
C {lab_wire.sym} -810 0 0 0 {name=l1 lab=en_b}
N -640 -480 -640 -360 {lab=vcc}
T {gated bias: the stack
is off with en low} -560 -400 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} -640 -250 0 0 {name=RF w=5.5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -640 -330 -640 -300 {lab=feed}
N -640 -300 -640 -280 {lab=feed}
C {lab_wire.sym} -640 -305 3 0 {name=l2 lab=feed}
T {bias feed: about 1.5 mA,
so the stack charges ct
quickly after en; MPD
holds feed, ct and the
bases at vss with en low} -470 -270 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -750 -270 0 0 {name=MPD w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -730 -300 -640 -300 {lab=feed}
N -730 -270 -730 -240 {lab=vss}
N -730 -240 -730 420 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -660 -100 0 0 {name=MB w=2880e-6 l=0.13e-6 ng=144 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -660 120 0 0 {name=QB[16:1] model=npn13G2 spiceprefix=X Nx=1}
N -640 -220 -640 -100 {lab=ct}
N -640 -70 -640 90 {lab=diode}
N -680 -100 -700 -100 {lab=diode}
N -700 -100 -700 120 {lab=diode}
N -700 120 -680 120 {lab=diode}
N -700 0 -640 0 {lab=diode}
C {lab_wire.sym} -670 0 0 0 {name=l3 lab=diode}
N -640 120 -640 420 {lab=vss}
T {pmos diode in its own
well on ct, 144 fingers of
20 um: its 1/f noise at ct
sets one FM term} -560 -120 0 0 0.25 0.25 {}
T {Vbe diode, sixteen Nx = 1
as drawn in the pair} -560 100 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} -360 -100 0 0 {name=RC w=2.3e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -360 60 0 0 {name=CM model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N -640 -180 -240 -180 {lab=ct}
N -360 -180 -360 -130 {lab=ct}
N -360 -70 -360 30 {lab=cmdamp}
C {lab_wire.sym} -360 -20 3 0 {name=l4 lab=cmdamp}
N -360 90 -360 420 {lab=vss}
T {RC and CM damp the
common mode at ct; CM
kept small so ct settles fast} -340 140 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 360 -300 0 0 {name=Q1[8:1] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 640 -300 0 1 {name=Q2[8:1] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -300 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l6 lab=vss}
N 380 -480 380 -330 {lab=vcc}
N 620 -480 620 -330 {lab=vcc}
N 100 -300 340 -300 {lab=base_p}
N 660 -300 900 -300 {lab=base_n}
N 380 -270 380 260 {lab=emit_p}
N 620 -270 620 260 {lab=emit_n}
T {eight Nx = 1 per side, so
the kit's per-instance
area draws average;
interleaved ABBA} 420 -450 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MV1 w=16e-6 l=1.0e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 1 {name=MV2 w=16e-6 l=1.0e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -300 180 -160 {lab=base_p}
N 820 -300 820 -160 {lab=base_n}
N 220 -190 220 -60 {lab=tune_p}
N 780 -190 780 -60 {lab=tune_n}
T {pmos accumulation
varactor, Q above 200
at 70 GHz; n-well on
the tune node} 420 -210 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 220 -30 0 0 {name=CB1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 -30 0 1 {name=CB2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 220 0 220 40 {lab=emit_p}
N 220 40 380 40 {lab=emit_p}
N 780 0 780 40 {lab=emit_n}
N 780 40 620 40 {lab=emit_n}
T {DC block, so vtune sets
the varactor's bias} 420 -40 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} 100 -120 0 1 {name=RT1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 -120 0 0 {name=RT2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 -90 220 -90 {lab=tune_p}
N 900 -90 780 -90 {lab=tune_n}
C {lab_wire.sym} 160 -90 0 0 {name=l7 lab=tune_p}
C {lab_wire.sym} 840 -90 0 0 {name=l8 lab=tune_n}
N 100 -150 100 -180 {lab=vtune}
N 900 -150 900 -180 {lab=vtune}
C {lab_pin.sym} 100 -180 0 0 {name=l9 lab=vtune}
C {lab_pin.sym} 900 -180 0 1 {name=l10 lab=vtune}
T {tune feed, 100 ohm:
its noise moves the varactor} -20 -50 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 500 120 3 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
N 380 120 470 120 {lab=emit_p}
N 530 120 620 120 {lab=emit_n}
T {floating tap cap:
twice its value per
emitter differentially,
none in common mode} 200 80 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 1040 100 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1040 40 1120 40 {lab=vtune}
N 1040 40 1040 70 {lab=vtune}
N 1040 130 1040 420 {lab=vss}
T {vtune decoupling} 1060 160 0 0 0.25 0.25 {}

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
C {iopin.sym} 2000 40 0 0 {name=p4 lab=vtune}
C {iopin.sym} 160 -300 0 1 {name=p5 lab=base_p}
C {iopin.sym} 1800 -300 0 0 {name=p6 lab=base_n}
C {iopin.sym} -240 -180 0 0 {name=p7 lab=ct}
C {iopin.sym} 860 300 0 0 {name=p8 lab=emit_p}
C {iopin.sym} 1100 300 0 1 {name=p9 lab=emit_n}

N -1000 -480 1420 -480 {lab=vcc}
N -1000 420 1920 420 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -880 -60 0 0 {name=MI1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 60 0 0 {name=MI2 w=4e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1000 0 -900 0 {lab=en}
N -900 -60 -900 60 {lab=en}
N -860 -480 -860 -60 {lab=vcc}
N -860 -30 -860 30 {lab=en_b}
N -860 60 -860 420 {lab=vss}
T {en inverter: MI1 minimum size,
MI2 wide enough to pull
MS's large gate down} -960 130 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -660 -360 0 0 {name=MS w=80e-6 l=0.52e-6 ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -860 0 -770 0 {lab=en_b}
N -770 0 -770 -270 {lab=en_b}
N -770 -270 -770 -360 {lab=en_b}
N -770 -360 -680 -360 {lab=en_b}
C {lab_wire.sym} -810 0 0 0 {name=l1 lab=en_b}
N -640 -480 -640 -360 {lab=vcc}
T {gated bias: the stack is off
with en low; long and wide,
since its 1/f noise dominated
the noise at ct} -560 -430 0 0 0.25 0.25 {}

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
sets one FM term; twice the
gate settled the base too
slowly at slow_cold} -560 -120 0 0 0.25 0.25 {}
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

C {sg13g2_pr/npn13G2.sym} 840 -300 0 0 {name=Q1[8:1] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1120 -300 0 1 {name=Q2[8:1] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -300 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1100 -300 0 0 {name=l6 lab=vss}
N 860 -480 860 -330 {lab=vcc}
N 1100 -480 1100 -330 {lab=vcc}
N 160 -300 820 -300 {lab=base_p}
N 1140 -300 1800 -300 {lab=base_n}
N 860 -270 860 300 {lab=emit_p}
N 1100 -270 1100 300 {lab=emit_n}
T {eight Nx = 1 per side, so
the kit's per-instance
area draws average;
interleaved ABBA} 900 -450 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=MVH1 w=14e-6 l=1.0e-6 ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -200 0 1 {name=MVH2 w=14e-6 l=1.0e-6 ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MVL1 w=18e-6 l=1.0e-6 ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 1 {name=MVL2 w=18e-6 l=1.0e-6 ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -300 200 0 {lab=base_p}
N 1760 -300 1760 0 {lab=base_n}
N 240 -170 240 0 {lab=tune_lo_p}
N 1720 -170 1720 0 {lab=tune_lo_n}
N 240 0 240 30 {lab=tune_lo_p}
N 1720 0 1720 30 {lab=tune_lo_n}
N 240 -230 240 -250 {lab=tune_lo_p}
N 1720 -230 1720 -250 {lab=tune_lo_n}
N 240 -250 340 -250 {lab=tune_lo_p}
N 1620 -250 1720 -250 {lab=tune_lo_n}
N 340 -250 340 -100 {lab=tune_lo_p}
N 1620 -250 1620 -100 {lab=tune_lo_n}
N 240 -100 340 -100 {lab=tune_lo_p}
N 1620 -100 1720 -100 {lab=tune_lo_n}
T {pmos accumulation
varactor, Q above 200 at
70 GHz, in two sections
of 1 um fingers. Source
and drain on tune_lo: on
vss the oxide saw the
whole base swing, and
tune_lo never rises far
enough to invert the
channel} -20 -270 0 0 0.25 0.25 {}
T {each section's n-well
on a tune node of its
own, set by its feed
divider, so the two C(V)
edges fall at different
Vtune} -20 -40 0 0 0.25 0.25 {}

N 240 -200 720 -200 {lab=tune_hi_p}
N 1240 -200 1720 -200 {lab=tune_hi_n}
C {lab_wire.sym} 460 -200 0 0 {name=l9 lab=tune_hi_p}
C {lab_wire.sym} 1500 -200 0 1 {name=l10 lab=tune_hi_n}
C {sg13g2_pr/rppd.sym} 390 -170 0 0 {name=RHA1 w=2e-6 l=2.31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1570 -170 0 1 {name=RHA2 w=2e-6 l=2.31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 390 -140 390 -120 {lab=vtune}
N 1570 -140 1570 -120 {lab=vtune}
C {lab_pin.sym} 390 -120 0 0 {name=l11 lab=vtune}
C {lab_pin.sym} 1570 -120 0 1 {name=l12 lab=vtune}
C {sg13g2_pr/rppd.sym} 540 -230 0 0 {name=RHB1 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1420 -230 0 1 {name=RHB2 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 -260 540 -480 {lab=vcc}
N 1420 -260 1420 -480 {lab=vcc}
T {high feed, 333 ohm from vtune
and 3 kohm from vcc: the n-well
sits at 0.9 vtune + 0.1 vcc,
300 ohm seen from the node} 560 -440 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 720 -170 0 0 {name=CBH1 model=cap_cmim w=18.71e-6 l=18.71e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 -170 0 1 {name=CBH2 model=cap_cmim w=18.71e-6 l=18.71e-6 m=1 spiceprefix=X}
N 720 -140 720 -100 {lab=emit_p}
N 1240 -140 1240 -100 {lab=emit_n}
N 720 -100 860 -100 {lab=emit_p}
N 1100 -100 1240 -100 {lab=emit_n}

N 240 0 720 0 {lab=tune_lo_p}
N 1240 0 1720 0 {lab=tune_lo_n}
C {lab_wire.sym} 460 0 0 0 {name=l15 lab=tune_lo_p}
C {lab_wire.sym} 1500 0 0 1 {name=l16 lab=tune_lo_n}
C {sg13g2_pr/rppd.sym} 390 30 0 0 {name=RLA1 w=2e-6 l=3.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1570 30 0 1 {name=RLA2 w=2e-6 l=3.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 390 60 390 80 {lab=vtune}
N 1570 60 1570 80 {lab=vtune}
C {lab_pin.sym} 390 80 0 0 {name=l17 lab=vtune}
C {lab_pin.sym} 1570 80 0 1 {name=l18 lab=vtune}
C {sg13g2_pr/rppd.sym} 540 30 0 0 {name=RLB1 w=2e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1420 30 0 1 {name=RLB2 w=2e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 60 540 420 {lab=vss}
N 1420 60 1420 420 {lab=vss}
T {low feed, 429 ohm from vtune
and 1 kohm to vss: the n-well
sits at 0.7 vtune, also 300 ohm
seen from the node} 390 -90 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 720 30 0 0 {name=CBL1 model=cap_cmim w=21.215e-6 l=21.215e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 30 0 1 {name=CBL2 model=cap_cmim w=21.215e-6 l=21.215e-6 m=1 spiceprefix=X}
N 720 60 720 80 {lab=emit_p}
N 1240 60 1240 80 {lab=emit_n}
N 720 80 860 80 {lab=emit_p}
N 1100 80 1240 80 {lab=emit_n}
T {DC blocks, 25 um^2 of MIM
(about 37 fF) per finger of
their section, so each feed
sets its own n-well} 620 130 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 980 140 3 0 {name=C2 model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
N 860 140 950 140 {lab=emit_p}
N 1010 140 1100 140 {lab=emit_n}
T {floating tap cap:
twice its value per
emitter differentially,
none in common mode;
sized for the band once
the tail filter took the
tail's own capacitance
off the emitters} 620 240 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 1920 100 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1920 40 2000 40 {lab=vtune}
N 1920 40 1920 70 {lab=vtune}
N 1920 130 1920 420 {lab=vss}
T {vtune decoupling} 1940 160 0 0 0.25 0.25 {}

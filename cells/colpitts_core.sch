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
C {iopin.sym} 1840 40 0 0 {name=p4 lab=vtune}
C {iopin.sym} 160 -300 0 1 {name=p5 lab=base_p}
C {iopin.sym} 1640 -300 0 0 {name=p6 lab=base_n}
C {iopin.sym} -240 -180 0 0 {name=p7 lab=ct}
C {iopin.sym} 780 300 0 0 {name=p8 lab=emit_p}
C {iopin.sym} 1020 300 0 1 {name=p9 lab=emit_n}

N -1000 -480 1020 -480 {lab=vcc}
N -1000 420 1760 420 {lab=vss}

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

C {sg13g2_pr/sg13_lv_pmos.sym} -660 -100 0 0 {name=MB w=5760e-6 l=0.15e-6 ng=288 m=1 model=sg13_lv_pmos spiceprefix=X}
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
well on ct, 288 fingers of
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

C {sg13g2_pr/npn13G2.sym} 760 -300 0 0 {name=Q1[8:1] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1040 -300 0 1 {name=Q2[8:1] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -300 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1020 -300 0 0 {name=l6 lab=vss}
N 780 -480 780 -330 {lab=vcc}
N 1020 -480 1020 -330 {lab=vcc}
N 160 -300 740 -300 {lab=base_p}
N 1060 -300 1640 -300 {lab=base_n}
N 780 -270 780 300 {lab=emit_p}
N 1020 -270 1020 300 {lab=emit_n}
T {eight Nx = 1 per side, so
the kit's per-instance
area draws average;
interleaved ABBA} 820 -450 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=MVH1 w=13e-6 l=1.0e-6 ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MVL1 w=15e-6 l=1.0e-6 ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -200 0 1 {name=MVH2 w=13e-6 l=1.0e-6 ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 0 0 1 {name=MVL2 w=15e-6 l=1.0e-6 ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -300 200 0 {lab=base_p}
N 1600 -300 1600 0 {lab=base_n}
N 240 -230 240 -260 {lab=vss}
N 1560 -230 1560 -260 {lab=vss}
C {lab_pin.sym} 240 -260 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1560 -260 0 0 {name=l8 lab=vss}
N 240 -170 240 -30 {lab=vss}
N 1560 -170 1560 -30 {lab=vss}
C {lab_wire.sym} 240 -100 3 0 {name=l19 lab=vss}
C {lab_wire.sym} 1560 -100 3 1 {name=l20 lab=vss}
N 240 30 240 420 {lab=vss}
N 1560 30 1560 420 {lab=vss}
T {pmos accumulation varactor,
Q above 200 at 70 GHz, in two
sections of 1 um fingers with
source and drain on vss, so
the channel cannot invert
(it did at fast_hot and
folded the tuning curve)} -30 -250 0 0 0.25 0.25 {}
T {each section's n-well on a
tune node of its own, set by
its feed divider, so the two
C(V) edges fall at different
Vtune} -30 -50 0 0 0.25 0.25 {}

N 240 -200 640 -200 {lab=tune_hi_p}
N 1160 -200 1560 -200 {lab=tune_hi_n}
C {lab_wire.sym} 450 -200 0 0 {name=l9 lab=tune_hi_p}
C {lab_wire.sym} 1350 -200 0 1 {name=l10 lab=tune_hi_n}
C {sg13g2_pr/rppd.sym} 330 -170 0 0 {name=RHA1 w=2e-6 l=2.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1470 -170 0 1 {name=RHA2 w=2e-6 l=2.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 330 -140 330 -120 {lab=vtune}
N 1470 -140 1470 -120 {lab=vtune}
C {lab_pin.sym} 330 -120 0 0 {name=l11 lab=vtune}
C {lab_pin.sym} 1470 -120 0 1 {name=l12 lab=vtune}
C {sg13g2_pr/rppd.sym} 460 -170 0 0 {name=RHB1 w=1e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1340 -170 0 1 {name=RHB2 w=1e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 460 -140 460 -120 {lab=ct}
N 1340 -140 1340 -120 {lab=ct}
C {lab_pin.sym} 460 -120 0 0 {name=l13 lab=ct}
C {lab_pin.sym} 1340 -120 0 1 {name=l14 lab=ct}
T {high feed, 353 ohm from vtune
and 2 kohm from ct: the n-well
sits at 0.85 vtune + 0.15 ct,
300 ohm seen from the node} 330 -290 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 640 -170 0 0 {name=CBH1 model=cap_cmim w=16.125e-6 l=16.125e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -170 0 1 {name=CBH2 model=cap_cmim w=16.125e-6 l=16.125e-6 m=1 spiceprefix=X}
N 640 -140 640 -100 {lab=emit_p}
N 640 -100 780 -100 {lab=emit_p}
N 1160 -140 1160 -100 {lab=emit_n}
N 1020 -100 1160 -100 {lab=emit_n}

N 240 0 640 0 {lab=tune_lo_p}
N 1160 0 1560 0 {lab=tune_lo_n}
C {lab_wire.sym} 450 0 0 0 {name=l15 lab=tune_lo_p}
C {lab_wire.sym} 1350 0 0 1 {name=l16 lab=tune_lo_n}
C {sg13g2_pr/rppd.sym} 330 30 0 0 {name=RLA1 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1470 30 0 1 {name=RLA2 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 330 60 330 80 {lab=vtune}
N 1470 60 1470 80 {lab=vtune}
C {lab_pin.sym} 330 80 0 0 {name=l17 lab=vtune}
C {lab_pin.sym} 1470 80 0 1 {name=l18 lab=vtune}
C {sg13g2_pr/rppd.sym} 460 30 0 0 {name=RLB1 w=2e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1340 30 0 1 {name=RLB2 w=2e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 460 60 460 420 {lab=vss}
N 1340 60 1340 420 {lab=vss}
T {low feed, 500 ohm from vtune
and 750 ohm to vss: the n-well
sits at 0.6 vtune, also 300 ohm
seen from the node} 330 -90 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 640 30 0 0 {name=CBL1 model=cap_cmim w=17.32e-6 l=17.32e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 30 0 1 {name=CBL2 model=cap_cmim w=17.32e-6 l=17.32e-6 m=1 spiceprefix=X}
N 640 60 640 80 {lab=emit_p}
N 640 80 780 80 {lab=emit_p}
N 1160 60 1160 80 {lab=emit_n}
N 1020 80 1160 80 {lab=emit_n}
T {DC blocks, 20 um^2 of MIM
(30 fF) per finger of their
section, so each feed sets
its own n-well} 540 130 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 900 140 3 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
N 780 140 870 140 {lab=emit_p}
N 930 140 1020 140 {lab=emit_n}
T {floating tap cap:
twice its value per
emitter differentially,
none in common mode} 540 240 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cmim.sym} 1760 100 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1760 40 1840 40 {lab=vtune}
N 1760 40 1760 70 {lab=vtune}
N 1760 130 1760 420 {lab=vss}
T {vtune decoupling} 1780 160 0 0 0.25 0.25 {}

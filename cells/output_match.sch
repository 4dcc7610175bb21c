v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_match} -700 -440 0 0 0.5 0.5 {}
T {MOS junction areas are left at 0, so the kit's subcircuits compute them} -700 -390 0 0 0.2 0.2 {}
T {34 ohm: the drop keeps the doubler
collectors under 1.6 V at fast_hot} -690 -250 0 0 0.2 0.2 {}
T {216 ohm. Its 4.8 mA of standing
current holds col below 1.45 V
before the doubler conducts} -690 -120 0 0 0.2 0.2 {}
T {standing-current switch on en} -690 70 0 0 0.2 0.2 {}
T {600 fF is 2 ohm at 140 GHz and 17 ps
with R1, so the drop follows the doubler} -320 -10 0 0 0.2 0.2 {}
T {31 pH collector feed, resonates col} -60 -110 0 0 0.2 0.2 {}
T {150 fF series arm
into 50 ohm} 60 10 0 0 0.2 0.2 {}
T {pad route} 160 180 0 0 0.2 0.2 {}
N -700 -300 -480 -300 {}
N -480 -300 -480 -250 {}
N -480 -190 -480 -140 {}
N -480 -140 -480 -110 {}
N -480 -50 -480 -20 {}
N -480 -20 -480 10 {}
N -480 70 -480 200 {}
N -480 40 -430 40 {}
N -430 40 -430 200 {}
N -700 40 -520 40 {}
N -480 -140 -340 -140 {}
N -340 -140 -220 -140 {}
N -220 -140 -100 -140 {}
N -340 -140 -340 -90 {}
N -340 -30 -340 200 {}
N -100 -140 -100 -80 {}
N -100 -20 -100 80 {}
N -220 80 -160 80 {}
N -160 80 -100 80 {}
N -100 80 0 80 {}
N -160 80 -160 110 {}
N -160 170 -160 200 {}
N 60 80 140 80 {}
N 140 80 260 80 {}
N 140 80 140 110 {}
N 140 170 140 200 {}
N -700 200 -480 200 {}
N -480 200 -430 200 {}
N -430 200 -340 200 {}
N -340 200 -160 200 {}
N -160 200 140 200 {}
C {iopin.sym} -700 -300 0 1 {name=p1 lab=vcc}
C {iopin.sym} -700 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -700 40 0 1 {name=p3 lab=en}
C {iopin.sym} -220 80 0 1 {name=p4 lab=col}
C {iopin.sym} 260 80 0 0 {name=p5 lab=rfout}
C {sg13g2_pr/rppd.sym} -480 -220 0 0 {name=R1 value=34 w=22.5e-6 l=2.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -220 -140 0 0 {name=l1 lab=vfeed}
C {sg13g2_pr/rppd.sym} -480 -80 0 0 {name=R2 value=216 w=2e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -480 -20 0 0 {name=l2 lab=stand}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 40 0 0 {name=M1 w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -340 -60 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {ind.sym} -100 -50 2 1 {name=L1 format="X@name @pinlist ind_q15 l=@value f0=@f0" value=31p f0=140g}
C {sg13g2_pr/cap_cpara.sym} -160 140 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 30 80 3 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 140 140 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interstage_match} -300 -260 0 0 0.5 0.5 {}
T {150 fF couples each base
tap to its doubler base} -190 -180 0 0 0.2 0.2 {}
T {250 pH resonates the doubler
base near 45 GHz, below the band,
so it never pulls the tank} 280 -80 0 0 0.2 0.2 {}
T {route loads go across the pair,
since the cell has no vss pin} -280 140 0 0 0.2 0.2 {}
N -300 -100 -200 -100 {}
N -200 -100 -30 -100 {}
N -200 -100 -200 -30 {}
N -300 100 -200 100 {}
N -200 100 -30 100 {}
N -200 30 -200 100 {}
N 30 -100 100 -100 {}
N 100 -100 220 -100 {}
N 220 -100 560 -100 {}
N 100 -100 100 -30 {}
N 220 -100 220 -80 {}
N 30 100 100 100 {}
N 100 100 220 100 {}
N 220 100 560 100 {}
N 100 30 100 100 {}
N 220 80 220 100 {}
N 220 -20 220 0 {}
N 220 0 220 20 {}
N 220 0 560 0 {}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=in_p}
C {iopin.sym} -300 100 0 1 {name=p2 lab=in_n}
C {iopin.sym} 560 -100 0 0 {name=p3 lab=out_p}
C {iopin.sym} 560 100 0 0 {name=p4 lab=out_n}
C {iopin.sym} 560 0 0 0 {name=p5 lab=bias}
C {sg13g2_pr/cap_cpara.sym} -200 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -100 3 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 100 3 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {ind.sym} 220 -50 0 0 {name=L1 format="X@name @pinlist ind_q15 l=@value f0=@f0" value=250p f0=70g}
C {ind.sym} 220 50 2 0 {name=L2 format="X@name @pinlist ind_q15 l=@value f0=@f0" value=250p f0=70g}

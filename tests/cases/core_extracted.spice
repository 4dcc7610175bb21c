* a shortened colpitts_core as Magic extracts it: devices X0, X1, ... and parasitic caps, with the
* varactor in hi and lo sections; the tail stays a schematic in the runs
.subckt colpitts_core vcc vss en vtune base_p base_n ct emit_p emit_n
X0 diode diode ct ct sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.13u
+ pre_layout=0
X1 tune_lo_n base_n tune_lo_n tune_lo_n sg13_lv_pmos ad=0.19p pd=1.38u as=45.5p ps=262.4u w=1u l=1u pre_layout=0
X2 tune_lo_n base_n tune_lo_n tune_hi_n sg13_lv_pmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=1u pre_layout=0
X5 tune_lo_p base_p tune_lo_p tune_hi_p sg13_lv_pmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=1u pre_layout=0
X6 tune_lo_p base_p tune_lo_p tune_lo_p sg13_lv_pmos ad=0.19p pd=1.38u as=45.5p ps=262.4u w=1u l=1u pre_layout=0
X21 feed ct vss rppd l=2.5u w=5.5u b=0
X58 vtune tune_lo_n vss rppd l=3.05u w=2u b=0
X59 vcc tune_hi_n vss rppd l=11.4u w=1u b=0
X82 tune_lo_n emit_n cap_cmim l=21.215u w=21.215u
X157 emit_p emit_n cap_cmim l=11.5u w=11.5u
X198 vcc base_p emit_p vss npn13g2 nx=1
X230 diode diode vss vss npn13g2 nx=1
Cw47 en_b feed 5.0915e-16
.ends
.subckt tail_mirror vcc vss iref en tail_p tail_n
XQR iref iref ref_emit vss npn13G2 Nx=2
XQP[1] tail_p iref degen_p vss npn13G2 Nx=4
XRP degen_p vss vss rppd w=30e-6 l=0.3e-6 m=1 b=0
.ends

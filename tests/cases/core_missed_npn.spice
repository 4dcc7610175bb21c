* the shortened extracted core with one pair device whose base Magic left on a net of its own,
* so the connection rule misses it
.subckt colpitts_core vcc vss en vtune base_p base_n ct emit_p emit_n
X1 tune_lo_n base_n tune_lo_n tune_lo_n sg13_lv_pmos ad=0.19p pd=1.38u as=45.5p ps=262.4u w=1u l=1u pre_layout=0
X2 tune_lo_n base_n tune_lo_n tune_hi_n sg13_lv_pmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=1u pre_layout=0
X5 tune_lo_p base_p tune_lo_p tune_hi_p sg13_lv_pmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=1u pre_layout=0
X6 tune_lo_p base_p tune_lo_p tune_lo_p sg13_lv_pmos ad=0.19p pd=1.38u as=45.5p ps=262.4u w=1u l=1u pre_layout=0
X58 vtune tune_lo_n vss rppd l=3.05u w=2u b=0
X198 vcc base_p emit_p vss npn13g2 nx=1
X199 vcc a_n312_488# emit_p vss npn13g2 nx=1
X230 diode diode vss vss npn13g2 nx=1
.ends
.subckt tail_mirror vcc vss iref en tail_p tail_n
XQR iref iref ref_emit vss npn13G2 Nx=2
XQP[1] tail_p iref degen_p vss npn13G2 Nx=4
.ends

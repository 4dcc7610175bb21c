doubler: push-push doubler driven at 0.2 V per base through the interstage match, rfout into 50 ohm

* supply and enable
vcc vcc 0 {vdd}
ven en_drive 0 pulse(0 {vdd} 20p 20p 20p 1 2)
ren en_drive en 1k

* Balanced 70 GHz source, 10 ohm per side. The core drives the match from a low impedance
* (1 - j19.5 ohm per base in the common mode at 140 GHz), and with 10 ohm this bench gives
* 0.5 dB less second harmonic than the whole LO does at the LO's own drive.
* vamp holds the open-circuit peak of each side.
vamp amp 0 0.3
bsrc_p src_p 0 v = v(amp) * sin(2 * 3.141592653589793 * 70e9 * time)
bsrc_n src_n 0 v = -v(amp) * sin(2 * 3.141592653589793 * 70e9 * time)
rsrc_p src_p drive_p 10
rsrc_n src_n drive_n 10

xmatch drive_p drive_n base_p base_n bias interstage_match
xdut vcc 0 en base_p base_n bias col push_push_doubler
xout vcc 0 en col rfout output_match
rload rfout 0 50

.control
save v(base_p) v(base_n) v(rfout)

* Each run rescales the source by the base swing it gave. The doubler's input is
* nonlinear, so the first step lands a few percent off; the fourth run is within 0.1%.
let base_target = 0.2
let source_v = 0.3
let step = 0
while step < 4
    alter vamp dc = $&source_v
    tran 0.2p 2.7n 0 0.2p

    * fundamental of half the base difference over the last 42 whole periods
    let half = (v(base_p) - v(base_n)) / 2
    let in_phase = half * cos(2 * pi * 70e9 * time)
    let quadrature = half * sin(2 * pi * 70e9 * time)
    meas tran in_phase_sum integ in_phase from=2.1n to=2.7n
    meas tran quadrature_sum integ quadrature from=2.1n to=2.7n
    let base_v = 2 * sqrt(in_phase_sum ^ 2 + quadrature_sum ^ 2) / 0.6n
    print source_v base_v

    let source_v = source_v * base_target / base_v
    let step = step + 1
end

set wr_vecnames
set wr_singlescale
wrdata doubler.dat v(base_p) v(base_n) v(rfout)
.endc
.end

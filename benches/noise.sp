Kazan-Anode noise bench: ENC estimate at 3 pF, 1 nA and 1 us
* .noise at vsh, input the charge source, 1 kHz to 100 MHz; leakage shot noise 2qI at 1 nA from
* a 1 MOhm resistor's noise current (held at 27 C) copied into IN with gain sqrt(2qI R / 4kT).
* A 10 fC fast transient of the same circuit, at the calibrated TAU code, gives the gain per
* electron; measure/enc.py integrates and divides. The same 10 fC as a 500 ns ramp gives the
* ramp's gain, to which enc_ramp_e refers the noise. Default (sparse) solver: KLU breaks .noise.
* `noise ... 1` also integrates each noise generator (plot noise2, written as noise_parts.raw):
* measure/enc.py groups them into the parts (M1, the reset Mf, the csa's fold and load, the
* shaper, the BLH, the bias block, the leakage, the bench's sources) and prints each in e.
.options num_threads=1 method=gear
.include frontend_fixture.spice
.control
set vsh_node = vsh
.endc
.include tau_calibration.spice
* 2qI = 3.204e-28 A2/Hz at 1 nA; 4kT/R = 1.6574e-26 A2/Hz for 1 MOhm at 300.15 K
Rsh nsh 0 1meg temp=27
Vsh nsh 0 0
Fsh inq in Vsh 0.13904
.control
set wr_singlescale
set wr_vecnames
alter @ifast[pulse] = [ 0 10e-6 0.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
tran 2n 2.4u 0 2n
let iq = i(vqm)
wrdata noise_cal_q010.txt vsh iq
destroy all
alter @ifast[pulse] = [ 0 0 0.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @iramp[pulse] = [ 0 20e-9 0.1e-6 1e-9 1e-9 499e-9 1 ]
tran 2n 2.4u 0 2n
let iq = i(vqm)
wrdata noise_ramp_q010.txt vsh iq
destroy all
alter @iramp[pulse] = [ 0 0 0.1e-6 1e-9 1e-9 499e-9 1 ]
noise v(vsh) Ifast dec 50 1k 100meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
set filetype=ascii
write noise_parts.raw
.endc
.end

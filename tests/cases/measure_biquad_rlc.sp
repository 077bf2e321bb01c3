Test record: 50 kHz and 150 kHz into a series RLC low-pass, f0 100 kHz, Q 0.7071
vlow a 0 sin(0 0.25 50k)
vhigh source a sin(0 0.25 150k)
rseries source mid 2250.79
lseries mid response 2.5330296m
cshunt response 0 1n
.options reltol=1e-6
.control
set wr_singlescale
set wr_vecnames
tran 20n 100u 55u 20n
wrdata measure_biquad_rlc.txt v(source) v(response)
.endc
.end

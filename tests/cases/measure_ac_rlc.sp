Test record: AC sweep of a series RLC low-pass, f0 100 kHz, Q 0.7071, from a source of 0.5 V at 30 degrees
vin source 0 dc 0 ac 0.5 30
rseries source mid 2250.79
lseries mid response 2.5330296m
cshunt response 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1meg
wrdata measure_ac_rlc.txt v(source) v(response)
.endc
.end

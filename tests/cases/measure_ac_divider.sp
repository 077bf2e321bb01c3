Test record: complex vector of an RC divider, as wrdata writes it
vin in 0 dc 0 ac 1
rtop in out 10k
cshunt out 0 1.5915n
.control
set wr_singlescale
set wr_vecnames
ac dec 1 1k 100k
wrdata measure_ac_divider.txt v(out)
.endc
.end

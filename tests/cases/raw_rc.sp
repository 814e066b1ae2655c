raw reader cases
* ------------------------------------------------------------------------------
* raw_rc.sp   Divider and RC low-pass written as raw files
* ------------------------------------------------------------------------------

vin in 0 dc 1 ac 1 sin(0 1 10meg)
r1  in  mid 1k
r2  mid 0   1k
r3  in  out 1k
c3  out 0   1n

.control
op
tran 5n 200n 0 5n
ac lin 5 100k 500k

* binary
write rc_tran.raw tran1.all
write rc_ac.raw ac1.all
write rc_all.raw op1.all tran1.all ac1.all
set appendwrite
write rc_append.raw op1.all
write rc_append.raw ac1.all
unset appendwrite

* ascii
set filetype=ascii
write rc_tran_ascii.raw tran1.all
write rc_ac_ascii.raw ac1.all
write rc_all_ascii.raw op1.all tran1.all ac1.all
.endc

.end

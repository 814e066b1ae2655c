op_read cases
* ------------------------------------------------------------------------------
* op_divider.sp   Divider operating point written as op raw files
* ------------------------------------------------------------------------------

* The let and write lines come from op_lines.sp, written beside the deck.
vin in  0   dc 2
r1  in  mid 3k
r2  mid 0   1k

.control
op
.include op_lines.sp
.endc

.end

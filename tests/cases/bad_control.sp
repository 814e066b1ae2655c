broken control block
* ------------------------------------------------------------------------------
* bad_control.sp   Deck writing a vector that does not exist
* ------------------------------------------------------------------------------

v1 in 0 dc 1
r1 in 0 1k

.control
op
write bad_control.raw v(nowhere)
.endc

.end

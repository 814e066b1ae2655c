broken deck
* ------------------------------------------------------------------------------
* bad_deck.sp   Deck naming a model that does not exist
* ------------------------------------------------------------------------------

v1 in 0 dc 1
x1 in 0 no_such_cell

.control
op
.endc

.end

* Aucab bench fixture: the part between its two networks, with its reference and code pins.
* The part as the benches run it, the product's netlists with the route between its leaves.
.include routed.spice
.include board.spice

* Aucab bench fixture for the drawn macro: its own extraction between the two networks.
.include macro_routed.spice
.include board.spice

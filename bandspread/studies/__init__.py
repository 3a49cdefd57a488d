"""Studies of the design outside the sign-off: sizing, the floor, mismatch and wiring."""

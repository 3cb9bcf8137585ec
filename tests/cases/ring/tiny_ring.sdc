# One cut at u2's input: the loop u1, u2, u3 has no other path.
set_disable_timing [get_pins u2/A]

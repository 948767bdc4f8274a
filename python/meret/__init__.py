"""meret-shunt's product code in Python: the loop solver, the bitstream mean and the SNDR."""

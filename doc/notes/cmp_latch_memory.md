# Latch decision depends on the previous one

The first output stage was a NAND SR latch driven straight from the StrongARM outputs a and b. The NAND gate that holds q low presents a different gate capacitance to its input than the one that holds q high, so a and b were loaded unequally after each decision. The latch then decided wrongly for inputs below about 1 mV whenever the previous result was the other way (latch alone, typical, schematic, alternating inputs).

a and b now drive equal inverters, whose input state is the same in every precharge whatever q holds, and the inverters set a NOR SR latch. The same test resolves 0.1 mV both ways.

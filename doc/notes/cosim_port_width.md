# d_cosim output port wider than 32 bits

The first co-simulation wrapper of kobra_ctrl had one 38-bit output port (the 32 DAC lines and six controls). ngspice hung at the first time step with no message. The Icarus shim of d_cosim holds each Verilog port in one 32-bit word, so a wider port does not work.

We split the outputs into two ports, `dac_n[31:0]` and `control_n[5:0]`. Icarus keeps the declared port order, so the d_cosim instance still has a single output vector. Its first node is the MSB of the first port (d31), and the six controls follow. The input stays one 4-bit port.

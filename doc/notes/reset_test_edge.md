# Reset test and the missing edge at time zero

The first reset test declared rst_n with an initial value of 0 and found all 38 outputs unknown before the first clock edge. An initial value is assigned before any always block waits on it, so the flip-flops see no falling edge of rst_n, and Icarus resets them only at the next clock edge. The hardware resets on the level.

The test now starts rst_n unknown and drives it low 0.1 ns later, as at power-up. A flip-flop left without a reset value still shows up (21 unknowns with sdo's reset removed).

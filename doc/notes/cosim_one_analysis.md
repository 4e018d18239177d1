# d_cosim and a second analysis

The first selftest deck ran `op`, then `sp` at the tone, then the transient. ngspice then warned "mismatched XSPICE/co-simulator input counts: 4/0" and ran the transient with a controller that never answered, for 19 CPU minutes.

Cause: d_cosim loads the Icarus image once. A second analysis in the same run instantiates it again with no ports. The same happened in the controller's own bench with an `op` ahead of its transient.

Fix: every deck that holds kobra_ctrl runs exactly one analysis. The selftest bench is a command bench with two decks, the S-parameters at the tone and the sequence. bench/rundeck.tcl treats "mismatched" and "unable to open" in the log as errors.

# Selftest transient stall at a falling clock edge

With trapezoidal integration on a step of a tenth of the tone's period, the selftest sequence stopped with "Timestep too small ... trouble with xdut.xbias.xqk1" at the start of a falling edge of the pulse clock. At typ and 5 GHz it stopped at 128.5 ns on a 20 ps step, and at typ and 20 GHz at 293.5 ns on a 5 ps step, after 16 CPU minutes (selftest bench, schematic). The same 5 GHz deck ran through at fast_cold, and on a 19.2 ps or 19.7 ps step at typ. Gear did not stall there.

What we tried at typ and 5 GHz, each run to 135 ns:

- A clock delayed by 1.2 ps, gmin 1e-11, rshunt 1e12, and self-heating off in XQK1 all stalled at the same edge.
- A sine clock that crosses vddl/2 at the same instants as the pulse ran through, with no rejected steps.

Nothing happens at a falling edge but the clock's breakpoint and its input bridge event, and clk drives nothing but that bridge. So we took the sine clock into the selftest fixture. The bench still retries a stall on a step 4% and 8% shorter and keeps the stalled log.

XQK1, the sink for the input detector's gain stage, sits with its base-collector junction forward biased in test mode (at typ the base is at 1.035 V, the emitter at 0.264 V and the collector at 0.608 V, so Vce is 0.34 V). We have not shown that this causes the stall, but the device is named in every stall we saw.

## Stall in the bias generator after the cell and detector changes

With the stacked gain cell and the buffered detectors, the same trapezoidal transient stalled at typ and 5 GHz on all three steps (20, 19.2 and 18.4 ps), between 60 and 70 ns, naming XQHD1 and XQREF of kobra_bias (selftest bench, typ, schematic). A trapezoidal run of the detector bench stalled at XQREF in the same way, at 0.56 ns. Gear ran through in both benches.

The selftest transient now uses trapezoidal integration with xmu of 0.4, which damps the trapezoidal rule a little. It ran the whole sequence at typ in 8.9 CPU minutes without a stall (code 14, selftest bench, typ, schematic, before the input termination was re-centred). Gear on a 10 ps step, which keeps the tone's error near that of trapezoidal integration on 20 ps, took more than 15 CPU minutes at typ and was stopped there.

That damping read the amplifier's gain at 5 GHz 0.14 to 0.22 dB below its S21 at every corner, which moved the self-test's code edges up by as much. xmu is now 0.48, as the note "Self-test code-12 threshold at slow_hot" describes.

# DAC switches at slow_cold

The first DAC used 1 um switches. Their gates swing to vddl and their channels sit at the gain stages' output common mode, so at slow_cold (1.14 V, -20 C, ss) they have only about 0.55 V of gate drive against a threshold near 0.5 V. One switch measured 200 kohm there (11 kohm at typical). Behind the preamp's 0.12 pF input the DAC outputs then moved by a few percent over a 20 ns decision (detector bench, slow_cold, schematic).

The switches are now 6 um in two fingers, and the gain stages' loads set their output common mode just under vddl/2 (0.52 V at typical, 0.55 V at slow_cold) to give the switches more drive. Wider switches load the shared output bus in turn, 32 of them on each side.

This is not closed. At slow_cold the tone-on step at pa and pb still settles with a time constant near 8 ns, so the 0.1% at 20 ns is missed, although both paths lag alike and the ratio error stays at 0.04 dB. The remedies are a smaller preamp input, a lower common mode at slow_cold only, or a two-level switch tree with fewer devices on the output bus.

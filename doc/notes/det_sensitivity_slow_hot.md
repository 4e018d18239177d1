# Detector sensitivity at slow_hot

The budget asks for 3.5 mV per dB of gain or more at the preamp input at balance, at every corner. The buffered detector gives 3.70 mV per dB at typ, 5.10 at fast_cold and 6.00 at slow_cold, but 2.46 at slow_hot (detector bench at each corner, schematic).

The squarer's conversion goes as the square of the tone over the thermal voltage, so from -20 C to 85 C it falls to about half at a fixed tail current. The input detector's signal at the offset capacitors is 7.19 mV at slow_cold, 5.08 mV at typ and 3.60 mV at slow_hot (same runs). The gain stage is nearly flat over the corners, a gain of 5.0 to 5.8, so the spread reaches the preamp whole.

- Raising the load drop at slow_hot is not open. The quad has 0.355 V of Vce left there, and its base level cannot come down, because in standby at 3.78 V and -20 C the quad's Vce must stay at 1.4 V or less with only a tenth of the tail current.
- A resistor with a positive temperature coefficient (rsil) as the squarer load would add drop when hot, which the quad's Vce at slow_hot cannot take.
- Raising the gain stage's gain to lift slow_hot to 3.5 mV per dB would put the output detector's gain stage at about 0.35 V at 14 dB of gain at slow_cold, beyond its 0.3 V linear range.

What would close it is a tail current that rises with temperature, roughly as its square, or a gain stage whose gain rises with temperature. The tail follows vbdet, which kobra_bias sets. A PTAT tail from kobra_bias, or a detector bias that stays at its full current in standby, which would free the quad's Vce and allow a larger load drop, would each need a change there.

# Output tap loading rfout below 2 kohm

With 1 kohm and 1 kohm in the output divider, the detector behind it (its two 16 kohm base bias resistors to decoupled nodes) put about 8 kohm across the lower resistor, so rfout saw 1.9 kohm at 1 GHz with mute low (typical, schematic, AC run).

We raised the base bias resistors to 20 kohm and the divider to 1.05 kohm and 1.05 kohm. rfout now sees 2.0 kohm at 1 GHz, falling to 1.65 kohm at 5 GHz where the detector's input capacitance takes over. rfin sees 9 kohm at 1 GHz and 2.2 kohm at 5 GHz. The input tap was then trimmed to match the divider, as the note on the tap ratio describes.

# rppd of the drawn core with no EXTBlock

The first GDS of kobra_core failed LVS in the core configuration (`signoff run signoff/core.toml --only drc,lvs`): the layout held no rppd at all against 28 in the schematic, and every port that meets an rppd lacked a resistor end.

- Magic's rppd generator writes the poly, SalBlock and pSD of the resistor but not the EXTBlock layer (111/0), and without that marker the extraction sees plain poly.
- We add EXTBlock to every rppd cell of the GDS after Magic writes it, over the extent of its pSD and SalBlock, which is where the kit's own rppd PCell draws it.
- The same run then matched, with Re, Rb, Rs1, Rs2, R1, R2 and R3 within 1% of the schematic (Rs1 and Rs2 extract at 0.66 um long for 0.655 um).

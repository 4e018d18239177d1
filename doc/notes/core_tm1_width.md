# TopMetal1 neck at the Cd2 top plate

The first drawn core gave 8 TM1.a errors (TopMetal1 narrower than 1.64 um) in the kit's DRC deck, two in each cell, at the top plate of Cd2 (`signoff run signoff/core.toml --only drc,lvs`).

- The bridge from the via stack overlapped the 2.2 um top plate of Cd2 only at one corner, so the two shapes met in a diagonal neck 1.39 um wide.
- We drew the bridge as a band 2.8 um tall that meets the whole lower edge of the plate. The next run had no DRC errors.

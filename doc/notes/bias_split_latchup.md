# Sink reference fed from a split branch latched off

The first sink reference took a 50 uA branch of the replica split into a grounded reference device, diode-connected through a follower. A split branch is an NPN cascode, so it sinks current from its collector and cannot feed a grounded device; the DC solution and a power-up transient both settled with the reference off, vk at 0.27 V and the split device saturated (bias op, typical, schematic, scratch deck).

The split branch now pulls its 50 uA through a 26 kohm rppd load from vcc, the grounded reference pulls its own current through a matched load, and an NPN pair drives vk until the two load voltages agree. With vk at zero the reference load sits at vcc, the pair drives vk up, and the loop starts from iref alone.

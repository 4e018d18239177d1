# Latch kick turned into offset by the stored preamp offset

After autozero the latch inputs float behind the OOS capacitors. When the latch fires, its input pair pulls their common mode down by 0.15 to 0.2 V, and the charge runs through the OOS capacitors into op and on. Those nodes then sit about 0.3 V apart, because the muted offsets are stored there, so their junction loads differ and part of the common-mode kick arrives as a difference. With no mismatch at all the trip point moved to -0.9 mV (comparator bench, typical, schematic), and it scaled with the stored offset.

We added 220 fF of cap_cmim from op and from on to ground, which makes the load at those nodes mostly linear. The nominal trip point is now within the 0.16 mV search step. The extra load raises the preamp time constant to about 5 ns. Within the 30 ns of autozero the muted step then settles to about 0.4%, some 0.06 mV at the preamp input.

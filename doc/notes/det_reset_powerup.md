# Offset capacitors lift gp and gn when vcc ramps after vddl

With vddl ramped first at slow_cold, gp and gn of both detectors reached 1.326 V, above the 1.32 V that an sg13_lv terminal may see (powerup bench, slow_cold, schematic). The controller idles with az_det high, so the NMOS reset switches should hold the far side of the offset capacitors at vrefl. But at slow_cold az_det is only 1.14 V, and against a source at vrefl (0.57 V, lifted to 0.64 V by the same charge) the switches have about 0.5 V of gate drive, near their threshold. The 3 uA that each capacitor carries while vcc ramps by 3.4 V in 1 us then needed 0.7 V across the switch. The peak came at the end of the ramp, before the bias started.

- We gave each reset switch a 4 um PMOS half, gated by an inverter of az_det inside the detector. Its gate sits at 0 V while az_det is high, so it conducts harder the higher gp or gn rises.
- The PMOS halves also inject charge of the opposite sign to the NMOS halves when az_det falls. Whatever remains is stored by az_cmp, which falls one cycle later.
- With vcc first and vddl at 0 V the PMOS wells sit at 0 V, and their junctions clamp gp and gn as the existing clamp devices do.

gp and gn now peak at 0.70 V with vddl first at slow_cold (powerup bench deck, slow_cold, schematic, every node written out). The powerup bench gives 1.20 V in both orders at slow_cold, 1.20 V at typ and slow_hot and 1.26 V at fast_cold (powerup bench, schematic). At slow_cold the largest is a controller output at t = 0, not a detector node.

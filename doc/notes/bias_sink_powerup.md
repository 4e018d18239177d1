# Sink lines above 1.32 V at power-up

The power-up bench ramps vcc over 1 us with vddl still at 0 V, then vddl, and the other way round. With vcc first, the lines ibgs_i, ibgs_o and ibpre reached 1.80 V, and 1.37 V once vddl had risen (schematic, typ). They drive the gates and drains of sg13_lv PMOS diodes in the detectors and the preamp.

Cause: with vddl at 0 V the servo of the sink reference has no current, so it drives vk up to about 1.3 V, and during the vddl ramp to 1.5 V. The sink HBTs, whose emitter-leg switches are off, pull their collectors up through the base-collector junction. Once vk settled, the PMOS diode at zero current left each line floating above vddl.

Fix: a 2 um sg13_lv PMOS on each line to gnd with its gate on vddl, on only while vddl is low, and 100 kohm rppd across each emitter-leg switch, so each sink keeps about 3 uA with test_en low. The largest lv voltage is now 1.20 V in both orders (powerup bench, typ, schematic).

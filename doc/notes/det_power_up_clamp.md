# Offset capacitors couple vcc onto the lv gates at power-up

When vcc rises before vddl, the rppd loads pull the squarer outputs up to vcc, and the series capacitors carry that step onto the floating gates of the lv gain stage. The reset switches are off because az_det is at 0 V with vddl, and an NMOS junction only clamps negative steps. A 10 ns ramp of vcc to 3.78 V left the gates at 3.45 V (fast_cold, schematic, scratch deck).

Each far-side node now has a small PMOS whose gate and well sit on vddl and whose drain is on gnd. With vddl at 0 V it conducts once the node passes its threshold, and its junction to the well also clamps. The gates now peak at 0.98 V for a 10 ns ramp and 1.02 V for a 1 ns ramp. Once vddl is up the PMOS is off, because its gate is above the node. If vddl comes first, the controller idles with az_det high and the reset switches hold the nodes at vrefl.

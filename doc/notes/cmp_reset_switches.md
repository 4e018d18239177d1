# OOS reset too slow

The first reset switches were 0.5 um transmission gates to the latch common-mode divider. The difference between the latch inputs then settled through two switches in series, about 28 kohm against the 0.5 pF OOS capacitors, and was still 4.5 mV at the end of the 30 ns autozero (comparator transient, typical, schematic, scratch deck).

The gates are now 2 um NMOS and 4 um PMOS, and a third gate shorts the two latch inputs, so the stored difference settles through one switch. At release the inputs now differ by less than 10 uV.

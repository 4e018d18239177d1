# ngspice crash on a crossing measure after .sp

`meas sp f3h when s21=th cross=last` on the dB vector of an .sp analysis made ngspice 45 stop with a segmentation fault, with no message in the log.

Fix: the sp bench writes the S-parameter table with wrdata, and bench/sparam.tcl finds the -3 dB points, K and delta. These measurements have their own tests.

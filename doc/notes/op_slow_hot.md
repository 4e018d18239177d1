# Operating point at slow_hot

The whole circuit's operating point failed at slow_hot ("Transient op failed, timestep too small"), after gmin and source stepping, with a NaN warning from the HBT self-heating model. It converged with the detectors, the comparator or the core left out, so no single block was at fault.

Fix: the configuration's [spice] options carry abstol=1e-10 and vntol=1e-5 besides method=gear. Results at typ moved by less than 0.01 dB. Gear alone also cut the whole bench from 5.2 to 3.7 CPU minutes against trapezoidal integration at reltol=1e-4, with the same figures.

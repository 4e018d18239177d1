# HBT self-heating NaN at the operating point

Every deck that holds kobra_bias prints "The temperature limiting function received NaN" once, ahead of "Starting dynamic gmin stepping". We saw it in the sp deck and both selftest decks at typ, and in an operating point of the sp deck at slow_hot, fast_cold and slow_cold (schematic).

What we found:

- kobra_bias alone gives it. An operating point of kobra_bias with its outputs loaded by 10 kohm prints it and needs 441 iterations. With self-heating off in all 22 of its HBTs (selft=0 on each instance), the direct Newton solve converges in 15 iterations and prints nothing.
- With self-heating left on in one HBT only, nine devices each bring it back on their own: XQS3, XQDB, XQDD1, XQDD2, XQKH and the four sink devices XQK1 to XQK4. The other thirteen (XQHD1, XQHD2, XQH, XQREF, XQS1, XQS2, XQKC, XQKD, XQDA, XQU1 to XQU4) do not.
- It comes in the first Newton iterations of the operating point, from ngspice's initial junction guess. With itl1=1 it is still printed before gmin stepping starts, and with noopiter it moves into the gmin stepping. It is not a bias state of the circuit. The NaN lives in an early Newton iterate, and the converged operating point has finite thermal nodes (XQK1 sits 0.2 K above ambient in test mode).
- ngspice's limiter for the thermal node zeroes only the first NaN and then prints this notice once a process. The direct solve fails, and dynamic gmin stepping converges. For the whole circuit this costs the operating point 689 iterations against 465 with self-heating off (sp deck at typ, 3 s).

Neither the bench nor an option removes it. noopiter, gmin=1e-11 and rshunt=1e12 each leave it in place (kobra_bias deck at typ). A nodeset on the thermal nodes would name internal nodes of the cells, which are being redesigned. The operating point still converges at every corner, so we leave it and keep this note.

The runs were operating points of the sp deck and of a kobra_bias deck at typ, with the kit's HBT models (schematic).

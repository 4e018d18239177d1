# Decision noise with repeated strobes

This is the analysis of a controller that strobes the latch several times in a trial, against the 0.1 dB decision-noise row. The bench, the spectra and the first attempts are in the note on detector shot noise.

We asked whether the controller could strobe the latch k times at the end of a trial, at 5 ns spacing, and take the majority, or average the analog decision. The decision at strobe j is the latch input noise x at t = 25 + 5 j ns after az_cmp falls, less x at the az_cmp release, plus the stored noise. Their covariance follows from the autocorrelation of x, the integral of S^2 cos(2 pi f tau) over the decision-state spectrum (each interval integrated exactly, as the bench does for its weighting), and from the stored variance. The average of k decisions then has a closed-form variance. For the majority we drew 100 000 correlated Gaussian sets with a fixed seed and took half the width between the 16% and 84% points of the probability of a 1 against the signal. With two strobes a tie needs a rule, and we kept the bit only when both strobes say 1, which moves the threshold.

The noise at the latch inputs is correlated by 0.48 over 5 ns at typ and by 0.55 at slow_hot, as a pole near 30 MHz would suggest. Two decisions 5 ns apart are correlated by 0.74 and 0.78, and no two decisions fall below 0.51, because the noise that az_cmp sampled and the stored noise are common to every strobe. That shared part is about half of each decision's variance, and no number of strobes removes it.

| Strobes | Sequence | Average, typ | Average, slow_hot | Majority, typ | Majority, slow_hot |
|---|---|---|---|---|---|
| 1 | 99 cycles | 0.269 dB rms | 0.403 dB rms | 0.269 dB rms | 0.403 dB rms |
| 2 | 104 cycles | 0.251 dB rms | 0.380 dB rms | 0.261 dB rms, threshold +0.08 dB | 0.394 dB rms, threshold +0.11 dB |
| 3 | 109 cycles | 0.240 dB rms | 0.364 dB rms | 0.248 dB rms | 0.377 dB rms |
| 5 | 119 cycles | 0.226 dB rms | 0.344 dB rms | 0.234 dB rms | 0.356 dB rms |
| 100 | | 0.194 dB rms | 0.293 dB rms | | |

The table is computed from the spectra and gains of the detnoise bench at typ and at slow_hot with the 1.6 mA tail (schematic). With the spectra of attempt 3, five averaged strobes give 0.218 dB at typ and 0.332 dB at slow_hot.

The first strobe stays in cycle 12, so the 0.1% settling before it is unchanged, and each later strobe waits one cycle more. Each trial grows from 12 to 11 + k cycles, and the sequence by 5 (k - 1) cycles, which lengthens the selftest transient by up to 100 ns. The controller would need a vote counter. Each strobe kicks the OOS nodes (see the note on the latch kick turned into offset), so the next strobe sees them disturbed unless the kick dies out within a cycle. That was not simulated. Strobing earlier than cycle 12 costs no cycles but strobes before the tone-on step has settled to 0.1%.

Repeating the whole trial (az_det, az_cmp and the strobe) makes the decisions independent. A majority of k independent decisions is steeper at the threshold by k C(k-1, (k-1)/2) / 2^(k-1), which reaches 0.099 dB at typ with 11 trials and 0.100 dB at slow_hot with 25. That would be 12 extra cycles a repeat, or about 1540 cycles for the whole sequence in place of 99.

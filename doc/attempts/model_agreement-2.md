# model_agreement, attempt 2: the drive at the model's own frequency

## Before

Attempt 1 met the row at the four corners, with 0.921% at ff_cold (band 000, Vtune 1.0 V).
There the stopped core's frequency, at which the describing function drove the tank, is 10%
above the running one, and the describing function's capacitance depends on the drive's
frequency at that corner's swing: in band 000 at Vtune 0.6 V, with the transistor point's own
waveform, it read 1143.5 fF at 3.024 GHz and 1154.7 fF at 2.695 GHz, a 1% rise for an 11% fall
(ff_cold, extracted core, single runs of the describing-function deck, 14 ns). At ss_hot a 4.6%
fall had moved it 0.07%. The small-signal capacitance of the stopped core moves only 0.1% over
the same span (`.ac`, 2.0 to 3.0 GHz), so the dependence is the large swing's.

## What was tried

The drive's frequency became the model's own with the describing function's C_run, as the
review's plan allows ("iterate once"): a first run of band 000 alone, 6 ns long and read over
its last 3 ns, drives at the stopped core's frequency; its C_run puts the model's frequency at
both bands, and the final runs, 12 ns long, drive there. To hold the bench's CPU time the
running points end at 16 ns (amplitude, harmonics and gate levels only), and the `.ac` of the
bank with every unit off, which equalled the C-V's level at 0.6 V, is read from the C-V.

## Figures

`signoff sim signoff/vco.toml model --corner CORNER`, extracted core, design runs of the tree
committed as "Model bench: the describing function drives at the model's own frequency after a
short first run of band 000":

| Corner | Largest error | Where | Stopped core alone | C_run | C_unit | DF C, band 000 / 111 | DF G, band 000 / 111 |
|---|---|---|---|---|---|---|---|
| tt | 0.308 % | band 010, Vtune 1.0 V | 7.63 % | 144.1 fF | 76.9 fF | 1068.3 / 1606.7 fF | -1.641 / -2.467 mS |
| ss_cold | 0.476 % | band 000, Vtune 1.0 V | 5.72 % | 106.4 fF | 88.7 fF | 1043.3 / 1664.3 fF | -1.060 / -1.784 mS |
| ss_hot | 0.151 % | band 111, Vtune 1.0 V | 4.67 % | 86.9 fF | 86.8 fF | 1018.3 / 1626.0 fF | -1.814 / -2.981 mS |
| ff_cold | 0.603 % | band 000, Vtune 1.0 V | 10.76 % | 202.2 fF | 67.7 fF | 1122.2 / 1596.2 fF | -1.289 / -1.834 mS |

## Why it worked

At ff_cold the final drive sits at 2.750 GHz in band 000 (the first run's: 3.024 GHz), and C_run
rose from 194.6 to 202.2 fF; the worst error fell from 0.921% to 0.603%, and at the other
corners from 0.510 to 0.308% (tt), 0.531 to 0.476% (ss_cold) and 0.184 to 0.151% (ss_hot). G,
the in-phase part, balances the coil winding's parallel conductance within 0.06 mS at tt and
ff_cold (-1.641 against 1.633 mS in band 000 at tt), as it should at the running amplitude; at
the slow corners the core gives 0.10 to 0.15 mS less than the winding takes, since G still
drifts with the bias lines at 12 ns (band 000, ss_hot, sine drive: -1.38 mS at 12 ns, -1.62 mS
at 36 ns), far more than C does. What is left grows with Vtune in every band (ff_cold, band 000:
-0.24% at 0.2 V, +0.48% at 0.6 V, +0.60% at 1.0 V): one describing function at 0.4 V gives a
C_run that does not follow Vtune. A describing function with the points' own waveform at 0.6 and
1.0 V (a check only) matched the capacitance that those points need within 0.15%, so a C_run
against Vtune would close most of it, at the cost of more runs.

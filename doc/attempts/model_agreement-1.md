# model_agreement, attempt 1: the describing function driven with the running waveform

## Before

The running capacitance `c_run` and the running bank unit came from a describing function of
the tank at band 000 and band 111, Vtune 0.4 V: the whole chain driven by a floating sine
across the tank at the running point's fundamental and at the model's own frequency of the
stopped core there, the coil's winding taken out exactly, C from the quadrature part of the
fundamental current. The model's largest error was 1.065% at ss_hot (band 000, Vtune 0.6 V),
against 1% (`signoff sim signoff/vco.toml model --corner ss_hot`, extracted core, design run of
the bench with the sine drive, a 2 ps step and 37 ns runs). The model read high in every band,
by 0.96 to 1.07% in band 000 and 0.35 to 0.49% in band 111.

The capacitance that the running points' own frequencies need (a check only; it feeds
nothing) was 1019.6 fF in band 000 and 1626.2 fF in band 111; the sine gave 998.4 and
1613.7 fF. Driving at the running frequency instead changed the sine's figure by 0.7 fF, so the
drive's frequency was not the cause.

## What was tried

The running tank voltage is no sine: its third harmonic was 5.7% of the fundamental in band
000 and 3.1% in band 111 (5th: 0.5% and 0.2%) at ss_hot, and at ff_cold 9.9% and 6.9%. In a
tank whose loss is a nonlinear conductance, the harmonics' reactive power lowers the
frequency by about half the sum of (n^2 - 1)(V_n/V_1)^2: 1.3% in band 000 at ss_hot, which the
sine drive cannot see. The drive became the running waveform: the fundamental with the third
and fifth harmonics at their measured size and phase (`benches/model_df.sp`, a behavioural
source), the fundamental current over the fundamental voltage still giving C and G. With it
the tank's common mode while driven came to 576.2 mV against 576.4 mV running (the sine:
570.2 mV), and C to 1016.2 and 1623.1 fF (ss_hot, 2 ps, 20 ns).

At the same time the drive's time step became the 24 points' own, 5 ps: at 2 ps C read 0.5%
lower, while the points themselves run 0.22% slower at 5 ps than at 1 ps (band 000, Vtune 0.6
and 1.0 V, ss_hot), so the model matches the points as simulated. The running points now only
give amplitude, harmonics and gate levels, so they end at 18 ns, and the describing function's
runs at 16 ns, which holds the bench's CPU time.

## Figures

`signoff sim signoff/vco.toml model --corner CORNER`, extracted core, design runs of the tree
committed as "Model bench: the running capacitance and bank unit come from a describing
function of the tank driven with the running waveform":

| Corner | Largest error | Where | Stopped core alone |
|---|---|---|---|
| tt | 0.510 % | band 000, Vtune 1.0 V | 7.63 % |
| ss_cold | 0.531 % | band 000, Vtune 1.0 V | 5.70 % |
| ss_hot | 0.184 % | band 000, Vtune 0.6 V | 4.65 % |
| ff_cold | 0.921 % | band 000, Vtune 1.0 V | 10.76 % |

## Why it worked

The row is met at the four corners: the harmonics' share of the running capacitance (16 fF of
85 fF in band 000 at ss_hot) was what the sine left out. The margin at ff_cold is small; the
error there grows with Vtune from +0.10% at 0.2 V to +0.92% at 1.0 V in band 000 (attempt 2).

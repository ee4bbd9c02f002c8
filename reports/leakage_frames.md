# Leakage of sliced variants in the two supply frames

Signoff reads the leakage of a sliced whole-cell variant with VDD at 0.7 V, while our decks hold VDD at 0 V and VSS at -0.7 V. Here each state is read by our leakage op (the characterisation's write transient and near-rail `.nodeset`) in both frames, at our gmin of 1e-18 S and at ngspice's default, with ngspice's sparse solver and with KLU, which signoff's deck selects. The held transient of the second leakage simulation reads the same state in the ground frame. Power is given for VDD alone, as our Liberty takes it, and for every source with the inputs held high, as signoff takes it.

The readings are from run 20261220-170729-305840 (`python -m utmost_fin.report.leakage_frames build --jobs 2`). Signoff's figures are quoted from its `arcs` run started at 2026-12-20T16:26:04Z (signoff 1.6c, a scratch configuration that named only the six sliced whole-cell variants, with a scratch Liberty whose leakage groups were put back from the committed cell reports (equivalent figures); `--only arcs`, 267 s on 2 cores). Its ground-frame figures come from its own leakage deck of that run with every source and `.nodeset` moved by -0.7 V and run in ngspice. Neither was simulated again here.

| variant | state | Liberty | signoff | our op, ground | our op, supply | held |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R__all_neck7 | (CLK * !D * QN) | 161.59 | 154.38 (-4.5%) | 161.27 (-0.19%) | 153.21 to 170.62 | 161.17 (-0.26%) |
| SDFHx1_ASAP7_75t_R__all_neck7 | (CLK * D * SE * SI * !QN) | 177.47 | 194.02 (+9.3%) | 177.35 (-0.07%) | 183.35 to 189.77 | 177.25 (-0.12%) |
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | (CLK * !D * !RESETN * SETN * QN) | 193.88 | 217.94 (+12.4%) | 193.03 (-0.44%) | 212.86 to 219.01 | 193.24 (-0.33%) |

Liberty is our equivalent cell's figure, the other columns read the sliced netlist. The signoff column counts every source, the others VDD alone. Signoff strays furthest on DFFASRHQNx1_ASAP7_75t_R__all_neck7 (CLK * !D * !RESETN * SETN * QN).

In the ground frame our op, the held transient and signoff's own deck read VDD within 0.44% of the Liberty in every case. Changing only the linear solver moves our op by up to 0.33% in the ground frame and 10.8% in the supply frame, so a supply-frame reading of a sliced netlist is no better than that. The inputs held high add up to 2.5% to the VDD figure, which signoff counts and our Liberty does not.

## DFFHQNx1_ASAP7_75t_R__all_neck7 (CLK * !D * QN)

Liberty (equivalent) 161.59 pW, cell report of the sliced netlist 161.27 pW.

| reading | frame | gmin | solver | VDD (pW) | against Liberty | every source (pW) | against Liberty |
|---|---|---|---|---|---|---|---|
| signoff, arcs run | supply | default and 1e-15 | klu | 153.61 | -4.93% | 154.38 | -4.46% |
| signoff's deck | ground | default and 1e-15 | klu | 161.10 | -0.30% | 161.86 | +0.17% |
| our op | ground | 1e-18 | sparse | 161.27 | -0.19% | 162.04 | +0.28% |
| our op | ground | default | sparse | 161.27 | -0.19% | 162.04 | +0.28% |
| our op | supply | 1e-18 | sparse | 170.62 | +5.59% | 171.39 | +6.07% |
| our op | supply | default | sparse | 170.62 | +5.59% | 171.39 | +6.07% |
| our op | ground | 1e-18 | klu | 161.80 | +0.13% | 162.56 | +0.61% |
| our op | ground | default | klu | 161.80 | +0.13% | 162.56 | +0.61% |
| our op | supply | 1e-18 | klu | 153.21 | -5.19% | 153.97 | -4.71% |
| our op | supply | default | klu | 153.21 | -5.19% | 153.97 | -4.71% |
| held transient | ground | default | sparse | 161.17 | -0.26% | 161.93 | +0.22% |

| node | our op, ground | our op, supply | held | signoff seed | signoff, supply | signoff's deck, ground |
|---|---|---|---|---|---|---|
| MH (`xdut.n_m6_g`) | 0.7000 | 0.7000 | 0.7000 | 0.6999 | 0.7000 | 0.7000 |
| MS (`xdut.n_m5_g`) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| SH (`xdut.n_m11_g`) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| SS (`xdut.n_m9_g`) | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 |
| QN (`qn`) | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 |

Node voltages are in volts against VSS. Over every node of the cell, our ground-frame op and the held transient differ by at most 0.07 mV (`xdut.n_m2_d`), so no node flipped.

## SDFHx1_ASAP7_75t_R__all_neck7 (CLK * D * SE * SI * !QN)

Liberty (equivalent) 177.47 pW, cell report of the sliced netlist 177.35 pW.

| reading | frame | gmin | solver | VDD (pW) | against Liberty | every source (pW) | against Liberty |
|---|---|---|---|---|---|---|---|
| signoff, arcs run | supply | default and 1e-15 | klu | 189.50 | +6.78% | 194.02 | +9.33% |
| signoff's deck | ground | default and 1e-15 | klu | 177.25 | -0.12% | 181.77 | +2.43% |
| our op | ground | 1e-18 | sparse | 177.35 | -0.07% | 181.87 | +2.48% |
| our op | ground | default | sparse | 177.35 | -0.07% | 181.87 | +2.48% |
| our op | supply | 1e-18 | sparse | 183.35 | +3.32% | 187.87 | +5.86% |
| our op | supply | default | sparse | 183.35 | +3.32% | 187.87 | +5.86% |
| our op | ground | 1e-18 | klu | 177.43 | -0.02% | 181.95 | +2.52% |
| our op | ground | default | klu | 177.43 | -0.02% | 181.95 | +2.52% |
| our op | supply | 1e-18 | klu | 189.77 | +6.93% | 194.29 | +9.48% |
| our op | supply | default | klu | 189.77 | +6.93% | 194.29 | +9.48% |
| held transient | ground | default | sparse | 177.25 | -0.12% | 181.77 | +2.43% |

| node | our op, ground | our op, supply | held | signoff seed | signoff, supply | signoff's deck, ground |
|---|---|---|---|---|---|---|
| MH (`xdut.n_m9_g`) | 0.0000 | 0.0000 | 0.0000 | 0.0001 | 0.0000 | 0.0000 |
| MS (`xdut.n_m8_g`) | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 |
| SH (`xdut.n_m15_g`) | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 |
| SS (`xdut.n_m12_g`) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| QN (`qn`) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

Node voltages are in volts against VSS. Over every node of the cell, our ground-frame op and the held transient differ by at most 0.16 mV (`xdut.n_20_4`), so no node flipped.

## DFFASRHQNx1_ASAP7_75t_R__all_neck7 (CLK * !D * !RESETN * SETN * QN)

Liberty (equivalent) 193.88 pW, cell report of the sliced netlist 193.03 pW.

| reading | frame | gmin | solver | VDD (pW) | against Liberty | every source (pW) | against Liberty |
|---|---|---|---|---|---|---|---|
| signoff, arcs run | supply | default and 1e-15 | klu | 215.67 | +11.24% | 217.94 | +12.41% |
| signoff's deck | ground | default and 1e-15 | klu | 193.99 | +0.06% | 196.27 | +1.23% |
| our op | ground | 1e-18 | sparse | 193.03 | -0.44% | 195.30 | +0.74% |
| our op | ground | default | sparse | 193.03 | -0.44% | 195.30 | +0.74% |
| our op | supply | 1e-18 | sparse | 219.01 | +12.96% | 221.28 | +14.14% |
| our op | supply | default | sparse | 219.01 | +12.96% | 221.28 | +14.14% |
| our op | ground | 1e-18 | klu | failed | | failed | |
| our op | ground | default | klu | failed | | failed | |
| our op | supply | 1e-18 | klu | 212.86 | +9.79% | 215.14 | +10.97% |
| our op | supply | default | klu | 212.86 | +9.79% | 215.14 | +10.97% |
| held transient | ground | default | sparse | 193.24 | -0.33% | 195.51 | +0.85% |

ngspice stopped on ground/ours/klu, ground/default/klu (ngspice command 'op' failed: stderr Warning: singular matrix:  check node xdut.n_d_3 (deck 'DFFASRHQNx1_ASAP7_75t_R__all_neck7 leakage (CLK * !D * !RESETN * SETN * QN) ground/ours/klu: VDD at 0 V and VSS at -0.7 V')), so those readings have no figure.

| node | our op, ground | our op, supply | held | signoff seed | signoff, supply | signoff's deck, ground |
|---|---|---|---|---|---|---|
| MH (`xdut.n_m8_g`) | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 |
| MS (`xdut.n_m5_g`) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| SH (`xdut.n_m15_g`) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| SS (`xdut.n_m11_g`) | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 |
| QN (`qn`) | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 | 0.7000 |

Node voltages are in volts against VSS. Over every node of the cell, our ground-frame op and the held transient differ by at most 1.71 mV (`xdut.n_m5_d`), so no node flipped.


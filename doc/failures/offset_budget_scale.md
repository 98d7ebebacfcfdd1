# Offset budget 1.35 times the sampled sigma

The offset budget script weighs each MOS's DC sensitivity d(Iout)/d(vth0) by the kit's threshold sigma and adds the products in quadrature. On the first transistor circuit it gave 860, 1040 and 723 nA at tt, ss_cold and ff_hot, about 1.35 times the 631, 759 and 531 nA of ten mismatch samples (Plan review, section Offset budget from sensitivities).

## Mismatch in the kit

signoff includes the sky130A combined models with `MC_MM_SWITCH=1` and `mismatch_factor=1` for a mismatch sample. Each MOS subcircuit adds to its delvto

    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)

AGAUSS(0,1.0,1) is one Gaussian draw of unit sigma per instance, not a 3-sigma spread. w is the total width, so nf does not enter.

| Device | sw_mm_vth0 (V um) | Threshold sigma |
|---|---|---|
| nfet_g5v0d10v5 | 8.2e-3 | sw_mm_vth0 / sqrt(W L mult) |
| pfet_g5v0d10v5 | 12e-3 | sw_mm_vth0 / sqrt(W L mult) |
| pfet_01v8 | 5.856e-3 | sw_mm_vth0 / sqrt(W L mult) |
| nfet_01v8 | 3.356e-3 | the same, times (0.008*8/L + 0.992)(0.035*7/W + 0.965)(0.001*56/(W L) + 0.999) |

nfet_01v8 carries the term inside swx_vth, which its delvto scales by the size factor (1.098 at W = 4, L = 1). The mobility and oxide terms (mulu0, deltox) are commented out, so the threshold is the only parameter that varies. The kit's `mult` divides the area in the mismatch term but does not multiply the device. Copies made with ngspice's `m` share one draw.

## Evidence

All figures come from the schematic with the kit's models at tt unless a corner is named. Each sample is a separate `signoff sim --samples N` run of ngspice, one thread, seeds 1 to N (20001 to 20400 and 30001 to 30800 for the further draws by `--seed 2` and `--seed 3`).

One device of each kind at a fixed bias (5 V devices W/L 8/4 and 24/4, 1.8 V devices 4/1, drains at 0.9 V), 1600 samples:

| Device | Kit sigma (mV) | Sampled delvto sigma (mV) | Budget (nA) | Sampled current sigma (nA) |
|---|---|---|---|---|
| nfet_g5v0d10v5 8/4 | 1.450 | 1.430 | 60.3 | 59.5 |
| pfet_g5v0d10v5 24/4 | 1.225 | 1.232 | 50.9 | 51.1 |
| nfet_01v8 4/1 | 1.842 | 1.799 | 115.8 | 113.3 |
| pfet_01v8 4/1 | 2.928 | 2.989 | 81.3 | 83.0 |

The standard error of a 1600-sample sigma is 1.8 %. Without its size factor nfet_01v8 would budget 105.5 nA. Over the first 400 samples a fit of each current against its own delvto leaves under 0.02 nA, so no other parameter varies. The vth0 sensitivity from `sens` matches a 1 mV step of delvto within 0.7 %. Of three 5 V NMOS at W/L 8/4 over 200 samples, the one with `mult=4` draws 0.80 mV against 1.51 mV for the plain one and keeps its current, and the one with `m=2` draws 1.50 mV at twice the current.

The sens bench's own circuit (bias, input stage and core, ocore held at mid-rail) with `op` in place of `sens`. The budget is the script's on `signoff sim benches/blocks/blocks.toml sens --corner CORNER`, and the start-up figures are those recorded in the Plan review:

| Corner | Budget (nA) | Sigma of 400 samples (nA) | Sigma of seeds 1 to 10 (nA) | Start-up bench, 10 samples (nA) |
|---|---|---|---|---|
| tt | 860 | 858 | 640 | 631 |
| ss_cold | 1040 | 1038 | 768 | 759 |
| ff_hot | 723 | 721 | 538 | 531 |

The standard error of a 400-sample sigma is 3.5 %. The start-up bench instantiates the bias, input stage and core first and in the same order, so its first draws fall on the same devices; its ten samples come within 1.5 % of the first ten seeds on this deck.

## Cause of the ratio

The budget is right and the ten samples are low. Sample k of a signoff run sets `.option seed=k`, so every corner draws the same ten thresholds, and these ten happen to give an offset sigma about 0.74 times the true one. A ten-sample sigma falls that low about one time in six (chi-square, 9 degrees of freedom), and because the draws repeat, every corner shows the same ratio. No part of the gap is left unexplained.

## Script

The budget now takes the size factor of nfet_01v8 and the kit's `mult`, reads no `m`, and fails where a kit MOS of the deck has no vth0 sensitivity, so a truncated sens file can no longer pass as a small budget. Its figures for the present circuit do not change, since the circuit uses 5 V devices without `mult`. Ten samples put the sampled sigma anywhere from 0.55 to 1.45 times the true one (95 %); a sampled check of the budget needs a few hundred.

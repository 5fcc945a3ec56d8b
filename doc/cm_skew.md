# Common-mode noise from P/N skew

The lane's common-mode noise is the AC RMS of (V(padp) + V(padn))/2 at the near-end pads during PRBS7 (`cm_noise_mv`, limit 17.5 mV). The budget in the design review (R7) puts the share of 5 ps of P/N skew at about 10.8 mV at tt with the long preset. To see what 5 ps does on the lane itself, we ran the whole transistor lane at tt twice: once as the sign-off bench builds it, and once with 5 ps of extra delay in leg N between the pad and the channel.

## Method

Both runs are the whole transistor lane at tt on the long channel with the stored long preset. The output stage is the drawn one, from its extracted netlist (`build/layout/out_stage_extracted.spice`, `make layout`), and every other block is its schematic in `spice/`, which are the netlists that the sign-off benches simulate. The channel's pulse deck and the model comparison are left out (`corner.lane(..., model=False)`), because no figure here reads them.

The delay is a lossless 50 ohm line of 5 ps from `padn` to a new node `chan_inn`, which feeds the channel's N input (`corner.lane_deck(..., skew_n_ps=5)`). Leg P goes straight from `padp` to the channel, as in the sign-off deck. The line is drawn as ten LC sections of 25 pH and 10 fF with half capacitors at its ends, which is a 50 ohm, 5 ps line up to a cutoff of about 640 GHz. We did not use an ngspice T element because it needs time steps below its delay. On the behavioural lane of `tests/behavioural.py` at the lane's 25 ps step ceiling, a 5 ps T line stalled at 32.7 ns after 16 CPU-min (the same deck without it takes 43 s), and with `rel=10` it ran but the N pad rang between 0.04 and 1.32 V within 30 ps. With a 2.5 ps ceiling the T line ran cleanly, and the ladder at 25 ps gave the same median skew at the channel input to within 0.1 ps and the same common mode to within 0.6 mV. Those checks were single decks on the behavioural stand-in, edited from the deck that the T-element version of the option wrote (commit 035f50a), and have no make target.

The 0 ps reference is the second run, without the line. The tt margin scan (`doc/margin_scan_tt.md`) was run on the schematic output stage, so it could not serve.

Both figures are read at the channel's input, that is `padp` and `chan_inn` in the skewed run and `padp` and `padn` in the reference, over the window of the lane's own `cm_noise_mv`: from two UI after the pad slot of the first PRBS bit to one UI before the end, 291 bits. The common-mode noise is `measure.ac_rms` of the mean of the two legs, and the skew is `measure.pn_skews` of the two legs (t_P - t_N at every transition), printed as the largest magnitude (as `pn_skew_ps`) and the median. The noise that the line adds is the AC RMS of the difference between the two runs' common modes, which the runs allow because they are the same deterministic lane apart from the line.

## Results

`make cm-skew-run` at commit 536f734 ran both lane decks side by side in 47.6 minutes on a shared machine (load average about 10 on eight cores). The reference took 29.9 CPU-min and the skewed run 29.2. The table was read again from the same waveforms by `make cm-skew-table` at commit d1b6457, which adds the first-order estimate.

| Figure | 0 ps | 5 ps in leg N |
|---|---|---|
| Common-mode noise at the channel input | 10.38 mV | 11.77 mV |
| P/N skew at the channel input, largest | +15.6 ps | -21.0 ps |
| P/N skew at the channel input, median | -9.9 ps | -14.6 ps |
| Common-mode noise at the pads (`cm_noise_mv`) | 10.38 mV | 10.36 mV |
| P/N skew at the pads (`pn_skew_ps`) | +15.6 ps | -15.3 ps |
| Far-end bit errors | 0 | 0 |
| Far-end eye width | 0.854 UI | 0.854 UI |
| Far-end eye height | 302.1 mV | 302.1 mV |

All 141 transitions in the window paired in both runs. The line moves the median skew at the channel input by 4.7 ps, and the pads themselves hardly change. Their largest skew flips sign only because the extremes of +15.6 and -15.3 ps are nearly equal. The reference's +15.6 ps is the figure that lane_long printed at tt in CI on the drawn stage.

The line adds 5.55 mV of common-mode noise (the AC RMS of the difference). It adds in quadrature to what was already there: the square root of 10.38² + 5.55² is 11.77 mV, the skewed run's figure. A first-order estimate, half the delay times the RMS slope of leg N in the reference run (2.11 V/ns), gives 5.27 mV.

## Against the budget

On the lane with the drawn output stage, 5 ps of skew adds about 5.6 mV at tt, half of the 10.8 mV in the budget of R7. The budget's figure corresponds to an RMS slope of about 4.3 V/ns on one leg, twice what the drawn stage's pad edges give, so the budget is conservative for this stage. The reference already carries 10.4 mV with a skew of up to 15.6 ps at the pads, and with the extra 5 ps the channel input reads 11.8 mV, below the 17.5 mV that the specification gives the pads. Note that the pads' own skew of 10 to 16 ps, far from the 3 ps budget at ss, remains open in `signoff/pending` (pn_skew_ss), and this run does not change that.

## On the gated segment's stage

`make cm-skew-run` ran again at commit 69fbbee, whose netlists are those of the CI run of e97c680: the drawn stage of the gated segment as extracted, every other block its schematic, both lane decks side by side, 20.7 CPU-min each.

| Figure | 0 ps | 5 ps in leg N |
|---|---|---|
| Common-mode noise at the channel input | 7.11 mV | 9.76 mV |
| P/N skew at the channel input, largest | -9.1 ps | -14.3 ps |
| P/N skew at the channel input, median | -5.7 ps | -11.7 ps |
| Common-mode noise at the pads (`cm_noise_mv`) | 7.11 mV | 7.23 mV |
| P/N skew at the pads (`pn_skew_ps`) | -9.1 ps | -9.4 ps |
| Far-end bit errors | 0 | 0 |
| Far-end eye width | 0.852 UI | 0.852 UI |
| Far-end eye height | 347.1 mV | 346.7 mV |

The line adds 6.74 mV of common-mode noise as the AC RMS of the difference of the two common modes, against 6.28 mV from the first-order estimate (5 ps over twice the RMS slope of leg N, 2.51 V/ns) and the 10.8 mV budgeted, and the channel input stays at 9.76 mV against the 17.5 mV limit. The window is 291 bits with 141 transitions paired in both runs. The reference's figures equal those of `lane_long` at tt in the CI run of e97c680.

## With the predriver's gate nfets at 1.91 and 1.89 um

`make cm-skew-run` ran again at commit 7e93f39, whose circuits are those of the CI run of 7cefaa5 (the predriver's gate nfets set for the P/N skew at the pads, `doc/failures.md`), with the drawn stage as extracted and every other block its schematic, both lane decks beside the two margin scans, 16.8 and 16.6 CPU-min.

| Figure | 0 ps | 5 ps in leg N |
|---|---|---|
| Common-mode noise at the channel input | 4.10 mV | 7.92 mV |
| P/N skew at the channel input, largest | +5.4 ps | -11.3 ps |
| P/N skew at the channel input, median | -3.3 ps | -8.0 ps |
| Common-mode noise at the pads (`cm_noise_mv`) | 4.10 mV | 4.34 mV |
| P/N skew at the pads (`pn_skew_ps`) | +5.4 ps | -6.1 ps |
| Far-end bit errors | 0 | 0 |
| Far-end eye width | 0.850 UI | 0.850 UI |
| Far-end eye height | 348.0 mV | 347.5 mV |

The line adds 6.81 mV as the AC RMS of the difference of the two common modes, against 6.33 mV from the first-order estimate (5 ps over twice the RMS slope of leg N, 2.53 V/ns) and the 10.8 mV budgeted. The channel input reads 7.92 mV against the 17.5 mV limit, where the earlier predriver gave 9.76 mV. The window is 291 bits with 141 transitions paired in both runs, and the reference's figures equal those of `lane_long` at tt in the CI run of 7cefaa5.

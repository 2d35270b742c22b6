# The BER estimate printed zero

The first statistical BER summed the band probabilities of the three samples that feed each decision in linear terms. At tt both modes printed a BER of exactly 0, because the least decision distance was 35 to 45 sigma and every term fell below the smallest double (model, `python3 -m benches.run_lane --corner tt --model-only --figures tests/cases/model_figures_tt_standin.json`). A printed zero reads like a check that did not run. We now keep the band probabilities and their sums in natural logs and print the mean rate from its logarithm, so the same run gives 1.63e-316 (long) and 2.02e-466 (short). The least decision distance in sigma is printed beside it as a cross-check.

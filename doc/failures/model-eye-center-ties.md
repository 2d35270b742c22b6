# The short-mode sampling phase sat at the edge of the eye

With the earlier CTLE every short-mode code clipped, so the worst margin was the same 7 LSB over a 62 ps span of phases and the eye center search took the first phase of that span (245.5 ps, schematic pulse response at tt). The model then gave the short mode 23 ps of early phase margin against 62 ps late (model, `python3 -m benches.run_lane --corner tt --model-only --figures tests/cases/model_figures_tt_standin.json`). We now take the middle phase of a tie, 275.5 ps on the same pulse response, which gave 53 and 54 ps. Phases with a unique best margin, such as the long mode's, are not affected.

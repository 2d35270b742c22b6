# Short mode's main cursor sits above its budget at ss_hot

The plan budgets the main cursor at the hold node to 100 mV ± 25 % in each mode, so that the FFE sees
codes and not a clipped slicer. With the pulse deck that carries the lane's mismatch and loads the CTLE as
the lane does (see the note on the model's pulse response), the model stage gives these short-mode
figures (model, `python3 -m benches.run_lane --corner CORNER --reuse` on schematic block runs):

| Corner | Main cursor, short mode | Codes at 0 or 7 |
|---|---|---|
| tt | 124.7 mV | 86 % |
| ss_hot | 136.0 mV | 95 % |
| ff_cold | 103.0 mV | 6 % |

The nominal pulse deck had given 117.3 mV and 22 % at ss_hot. The transistor lane confirms the larger
figure: in short mode at ss_hot it gave an eye of 241.9 mV against the model's 237.8 mV, with the held
values 1.7 mV rms apart and no bit errors in 143 (`python3 -m benches.lane_stage --corner ss_hot --mode
short` on the same model stage, schematic, 946 CPU-s). The link still decides every bit, but at ss_hot and
tt the short mode works as a slicer, against the plan's budget. The low boost's gain or the ladder step in
short mode needs another look, and the long mode (116.5 mV at ss_hot) stays within its budget.

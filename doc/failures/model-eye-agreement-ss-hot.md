# Model and transistor eye heights disagreed at ss_hot

The lane bench at ss_hot gave a transistor eye of 205.4 mV at the comparator inputs and a model eye of
159.5 mV, 22.4 % apart against the 20 % limit (`python3 -m benches.run_lane --corner ss_hot --folder
build/eye_work/ss_hot`, model and schematic lane, 2799 CPU-s). The earlier recorded attempt had the same
figures.

Comparing the model's held values with the lane's bit by bit showed three causes, each taken up in its own
note. The T/H carry came from a block run with the wrong window and source, and was 60 times too large
(see the note on the T/H carry). The pulse response ran with nominal devices, so it missed the bias cell's
mismatch, and with four T/Hs tracking instead of two (see the note on the model's pulse response). The
sampling instant and the CTLE offset were not causes. With the slice instants measured in the lane in
place of the model's, the model's eye moved by less than 0.3 mV. Moving every model sample by 2 ps either
way changed the rms difference of the held values by less than 0.6 mV, with the least near −2 ps. A common offset leaves
the eye unchanged.

A fourth error sat in the lane's own measurement: it read the held samples after the comparators had
kicked them at tt and ff_cold (see the note on the held read). After the fixes the lane bench gave, with
the pulse and carry block runs repeated and the other block runs reused from the first runs:

| Corner | Transistor eye | Model eye | Error | Held difference (rms) | CPU |
|---|---|---|---|---|---|
| ss_hot, long mode | 206.2 mV | 204.8 mV | 0.7 % | 3.5 mV | 143 s model stage, 1003 s lane stage |
| tt, long mode | 206.7 mV | 206.7 mV | 0.0 % | 3.0 mV | 155 s model stage, 1047 s lane stage |
| ff_cold, long mode | 169.6 mV | 164.9 mV | 2.8 % | 3.5 mV | 163 s model stage, 1143 s lane stage |
| ss_hot, short mode | 241.9 mV | 237.8 mV | 1.7 % | 1.7 mV | 946 s lane stage |

The model stage figures include the repeated carry run (107 to 126 CPU-s). The reused block runs took
1442, 1286 and 1290 CPU-s at ss_hot, tt and ff_cold, and the pulse runs 117 to 142 CPU-s. All runs are
the stages of `python3 -m benches.run_lane --corner CORNER --reuse` (short mode through
`python3 -m benches.lane_stage --mode short`) on the leaf cells as committed, schematic lanes with the
fixed-seed mismatch and the codes trained on the model, 143 or 144 bits and no bit errors. The held
difference is taken with each slice's mean removed. The short-mode run read its samples 30 ps after the
switch opened, which at ss_hot is still before the comparators fire.

# Clocking: detector averagers pulled by the toggle clear

The loop clears the toggles for one word before every search and every tracking decision, and decides
four words after the release. In the first detector the averagers hung on the products all the time.
While DETCLR held the toggles, every product and its complement sat at opposite rails, so each averager
ran towards a rail for the whole word and the next decisions saw a kick of a few mV that had not died
away. The note "RTL: duty searches misled by the toggle clear" describes what this did to the duty
searches on the stand-in lane. The detector now holds its averagers while the clear is asserted.

## First holds

A transmission gate at each product's output, ahead of the first resistor and the fast bypass, opening
with rst (the retimed clear), still moved the averagers. In a run of the detector alone on ideal clocks
at tt (schematic, nominal devices, +2 ps, DETCLR for one word at 12 ns), rst rose 22 ps after the fall
of CKQB and the switches opened 45 ps after it, but the products only settled from Qb's own toggle
about 60 ps after that fall. So the averagers missed a piece of the last product level before the hold
and saw the new one too soon after it. The fine pair and duty Q, whose products change on Qb's fall,
moved by about 5 mV, and duty I by 0.6 mV. Because the clear reaches the toggles through their
transparent slaves at about the same time as the products settle, no delay of the switches alone can
fit between the two.

The switches now open a fixed delay after rst (a slow inverter into 5 fF, then two inverters), and the
toggles' clear is the NAND of rst and that delayed signal, so it reaches the toggles only after the
switches have opened. Its release still follows rst at once, so the toggles are free well before I
falls. At tt the switches open 90 to 100 ps after the fall of CKQB, about 30 ps after the products have
settled and 85 ps before the next product edge.

With this timing the averagers still moved by 2.8 mV (fine), 4.2 mV (duty I) and 7.5 mV (duty Q), now
with the clear at 28 ns, where the averagers had settled. The first capacitor is caught at a point of
its ripple, which is about 25 mV peak to peak there, and the later stages settle towards it for the
whole word. A ladder model of the averagers gave the same picture. It also showed that the error
depends on where in the ripple the hold starts, and that no one point suits all three pairs, since
their products have different periods and phases.

## Fix

A second switch a side now parts the first capacitor from the rest of the ladder, so every capacitor
keeps its charge. Each switch is 2 fins slvt of each type, about 3 kohm, taken out of the resistor
behind it (first resistor 7 kohm, second 27 kohm), so the poles stay where they were. The hold adds 36
devices and one capacitor.

`python3 -m benches.blocks.quad_detector --corner tt --hold` (schematic, commit 4cbd057, nominal
detector on ideal clocks at +2 ps, DETCLR from 28.03 to 30.03 ns) compares each run with a run without
the clear, delayed by the clear's length, up to 8 ns after the release.

| Case | Pair | Held drift (mV) | Largest after release (mV) | Same in ps | At the decision (mV) |
|------|------|-----------------|----------------------------|------------|----------------------|
| clear | fine | 0.34 | 0.34 | 0.06 | 0.01 |
| clear | duty I | 0.52 | 0.58 | 0.21 | 0.14 |
| clear | duty Q | 0.63 | 0.77 | 0.28 | 0.18 |
| CHOP flipped in the clear | fine | 0.36 | 0.36 | 0.06 | 0.10 |
| CHOP flipped in the clear | duty I | 0.53 | 0.59 | 0.21 | 0.00 |
| CHOP flipped in the clear | duty Q | 0.64 | 0.79 | 0.28 | -0.01 |
| a period later | fine | 0.30 | 0.29 | 0.05 | -0.11 |
| a period later | duty I | 0.51 | 0.59 | 0.21 | 0.36 |
| a period later | duty Q | 0.60 | 0.78 | 0.28 | 0.54 |

The ps column divides by the expected averager gain (5.9 mV/ps fine, 2.8 mV/ps duty). With CHOP flipped
in the clear the comparator inputs swapped and matched the reference to within 0.71 mV. The residual on
the duty pairs is the second capacitor's ripple, which the later stages settle towards in the same way.
A third switch a side would remove most of it.

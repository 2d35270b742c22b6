# The model's pulse response ran on nominal devices with four T/Hs tracking

The model took the front end's pulse response from a deck with nominal devices and all four T/Hs
tracking, while the lane stage ran a second pulse deck with the lane's mismatch to find its sampling
phase. Both differ from the lane. At ss_hot, long mode, pulse decks gave these cursors at the hold node
(schematic runs, cursors 125 ps apart around 638.5 ps, the model's eye center then):

| Pulse deck | Pre | Main | Post 1 | Post 2 | Post 3 | Post 4 |
|---|---|---|---|---|---|---|
| Nominal devices, four T/Hs tracking (the model's) | 5.1 | 107.6 | 10.2 | −8.4 | −3.6 | −0.3 mV |
| Lane mismatch, four T/Hs tracking, CTLE offset code 0 | 5.2 | 111.9 | 19.8 | −0.8 | 0.9 | 2.4 mV |
| Lane mismatch on the CTLE only | 5.2 | 110.3 | 11.4 | −7.4 | −2.9 | 0.2 mV |
| Lane mismatch on the bias cell only | 5.3 | 107.4 | 17.2 | −2.6 | −0.3 | 1.6 mV |
| Lane mismatch, two T/Hs tracking | 6.2 | 116.5 | 14.4 | −1.4 | 1.0 | 2.4 mV |

Most of the change from nominal devices comes from the bias cell. At the fixed seed its mirror PMOS
(`xlane.xbias.nsource`) draws +18.6 mV and its output diode (`xlane.xbias.nout_diode`) −21.6 mV, which
moves NBIAS and so the current of every CTLE tail, and the CTLE's response changes shape with it. The
lane stage's own deck, at the trained CTLE offset code, gave 110.9 mV of main cursor, so the code matters
little. The
response stays linear enough for superposition: a negative pulse gives a main cursor of −108.7 mV
against 111.9 mV, and the other cursors agree within 1.4 mV.

The load differs as well. In the lane a slice tracks for about 218 ps of each 500 ps period, so in the
last 90 ps before it samples only the next slice tracks with it and the other two hold. Four tracking
T/Hs load the CTLE twice as much and take 4.6 mV off the main cursor at ss_hot.

The model stage now runs one pulse deck a mode, with the lane's mismatch and two T/Hs tracking, and the
lane stage samples at that deck's eye center instead of running its own. We checked the choice bit by bit
against the held values of the transistor lane at ss_hot (run `python3 -m benches.run_lane --corner
ss_hot --folder build/eye_work/ss_hot`, 143 bits, sampled at 638.5 ps). With each slice's mean taken out,
the held values of the model differed from the transistors' by these rms amounts:

| Model | Held difference (rms) | Model eye |
|---|---|---|
| Nominal pulse, carry 5.2 % (as run) | 16.6 mV | 159.5 mV |
| Nominal pulse, carry from the front-end run | 13.1 mV | 179.2 mV |
| Mismatched pulse, four tracking, same carry | 8.6 mV | 201.0 mV |
| Mismatched pulse, two tracking, same carry | 4.4 mV | 207.2 mV |
| Mismatched pulse, two tracking, carry and kick | 3.5 mV | 202.3 mV |

The transistor eye of that run was 205.4 mV.

# Flow: two word-clock paths longer than the word at the slow corner

With the divider repaired, the synthesized logic still missed the 2 ns word clock at the slow corner
with ideal clocks, by 1.43 ns in the training sequencer and by 0.40 ns in the equalizer.

The sequencer's idle detector took the lowest and highest code of a word through a chain of 16
compares (about 70 cells deep). It now marks which of the eight codes are present and takes the
lowest and highest from that set, which is the same function in a few levels.

The equalizer's sums went through the platform's adder map, which makes ripple-carry chains of full
adder cells that abc cannot restructure. Without the map (`ADDER_MAP_FILE` left empty), abc maps the
sums for delay. Every word-clock path then met with 329 ps to spare before placement, and the area
grew from 1338 to 1931 um².

The adder map is back since the equalizer takes its FFE products from one eight-entry table a tap
(see the failure note on the detailed router's cost). Each symbol then adds three table entries and
compares the sum with ±h1, and with the map those chains left 356 ps at the slow corner after
placement, ideal clocks, in 11,843 cells.

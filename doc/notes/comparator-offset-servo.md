# Comparator offset servo

The offset bench (benches/offset.sp, and its copy for the model bench, benches/model_offset.sp) finds
the comparator's trip point at five common modes, vref/2 down to vref/32, with a servo on the
differential input in one transient. After each decision a 2 ns strobe moves the input one step
towards the trip point. The step halves down to 0.25 mV and the last step is repeated once, so the
input of the last cycle of a level and the input it leaves behind lie on either side of the trip
point. Their mean is the level's figure, within 0.125 mV of the trip point, and two servo paths can
give figures up to 0.25 mV apart. offset_mv is the figure of largest magnitude over the five levels.

| Level | start | first step | cycles | trip points reached |
|---|---|---|---|---|
| vref/2 | +1 mV | 16 mV | 8 | within 32 mV of the start |
| vref/4 to vref/32 | the result of the level before | 4 mV | 6 each | within 8 mV of the start |

One cycle from the operating point comes first, and decide_ns is taken in the first servo cycle,
whose input is still 1 mV when the comparator decides. The clock period is 100 ns with 30 ns of
reset, 33 cycles in all.

## Range

A trip point beyond a level's range makes every step of that level go one way. Every reversed step
shortens the level's travel by twice the resolution, so the deck compares the travel with the range,
and where it lies within 1.5 times the resolution of it, the deck prints "servo range exceeded" and
stops without offset_mv. The sample then has no figure, and signoff reports the row as not
measured and exits with an error. A trip point in the
last 0.25 mV of the range is reported the same way. `signoff sim signoff/midstep_sar.toml offset
--corner typ --samples 2 --at top_halvings=1`, which narrows the first level to 1 mV, stopped seed 1
(offset -1.11 mV) at vref/2 with a travel of 1.000 mV, and printed "1 of 2 runs gave no value" for
the row with exit status 1, while seed 2 (1.63 mV, within the range) gave its figure.

The ranges come from the 40 seeds of the earlier deck at each corner. There the offset at vref/2 lay
at most 4.69 mV from the 1 mV start (at fast), against 32 mV, and the offset of a seed changed
between adjacent levels by at most 0.97 mV (at fast), against 8 mV.

## Clock period

The period stays at 100 ns. The decisions leave 60 ns between the falling clock and the strobe. The
deck at the slow corner, copied with a measure of each cycle added and run by hand for the 40 seeds,
decided in at most 23.9 ns after the falling clock (seed 34, in the first cycle at vref/4) and in at
most 23.2 ns at vref/32 (seed 16), and the outputs were fully apart at every strobe. Most time points
of a cycle lie at its edges. In seed 1 at slow, 34 % of them fall in the first 5 ns after the reset
edge, 16 % in the nanosecond of the falling clock and 21 % in the 10 ns of the decision, against 9 %
between 55 and 89 ns. A 70 ns period would leave about 6 ns above the slowest decision and remove at
most those 9 %.

## Before and after

The 40 seeds at each corner were run with the earlier deck (a copy of the project before the change:
52 cycles, 64 mV first step at every level, ten cycles a level) and with this one, each with
`/usr/bin/time -v signoff sim signoff/midstep_sar.toml offset --corner CORNER --samples 40`. decide_ns
is the same in every seed. CPU time is the user time of the whole command, children included, on a
machine that other work shared, with -j 1 to 3 (three ngspice runs at most at once).

| Corner | sigma before | sigma after | worst seed before | worst seed after | largest move of offset_mv | largest move at one level | CPU before | CPU after |
|---|---|---|---|---|---|---|---|---|
| typ | 2.246 mV | 2.227 mV | 5.735 mV (20) | 5.589 mV (20) | 0.165 mV (35) | 0.234 mV (38, vref/4) | 1246 s | 790 s |
| slow | 2.066 mV | 2.035 mV | 4.850 mV (15) | 4.874 mV (20) | 0.207 mV (11) | 0.226 mV (2, vref/4) | 1103 s | 788 s |
| fast | 2.869 mV | 2.880 mV | 7.452 mV (20) | 7.575 mV (20) | 0.851 mV (9) | 0.225 mV (25, vref/32) | 1192 s | 739 s |

At every level of every seed the figure moved by less than the servo's 0.25 mV resolution. offset_mv
moved by more in one seed only, seed 9 at fast, whose offset changes sign between the common modes.
Its figures at vref/2, vref/4 and vref/32 were -0.486, -0.308 and 0.150 mV before and -0.356, -0.359
and 0.364 mV after, so offset_mv went from -0.486 mV (vref/2) to 0.364 mV (vref/32), which is larger
in magnitude than the -0.359 mV at vref/4 and vref/8 by about 6 uV. Its magnitude moved by 0.122 mV.

The sigmas are those that signoff printed for the row. With this deck the offset at vref/2 lay at most 4.62 mV
from the 1 mV start, and a seed's offset changed by at most 1.00 mV between adjacent levels (both at
fast), close to the earlier deck's figures.

The model bench runs the same servo for seeds 11 to 14. With this deck, `/usr/bin/time -v signoff sim
signoff/midstep_sar.toml model --corner typ` gave their five figures as in the 40-seed run at typ,
offset_shift_sigma_mv = 0.2955 and offset_shift_worst_mv = 0.7363, 60.61 dB for the row resolve and
0.94 % for the row agree, in 740 s of user time.

# Layout key of the comparator

The comparator's layout key is in signoff/mairo.toml with `extracted =
"build/reduced/comparator.spice"`, so every bench that holds the comparator simulates Magic's
extraction with its parallel fingers merged and its shorted dummies dropped (55 to 38 MOS
devices, note on merged fingers). With that netlist all rows of the comparator and trim benches
at tt (30 offset samples, 10 trim samples and the trim variants) took 1,412 s of user CPU
against 1,087 s on the schematic, both sets run side by side with two runs each (`signoff sim
CONFIG comparator trim --corner tt -j 2`). The CMRR bench's two-pass operating point saved
more than that, so the key fits CI's time.

The key was first tried with Magic's own netlist (81 devices and 390 coupling capacitors) and
left out, because the comparator and trim benches together then cost about 6 % more CPU than
on the schematic. The sections below record that attempt. The comparator bench was made
shorter for it, and on the schematic it takes about 40 % less CPU with the same figures.

## Where the time goes

Both benches are dominated by the strobe and clock edges. In the comparator bench at tt each
10 us strobe period took about 180 time points within 100 ns of its two edges, against about
20 for the rest of the period once the step could grow. With `.tran 20n 850u` and no maximum
step, ngspice caps every step at the 20 ns print step, and the extracted cell took 57,778
points (67 s of user time) where a 1 us maximum took 16,837 points (33 s) with the same figures.

The maximum step cannot be raised, because ngspice stops with 'timestep too small' once a step
falls below 1e-11 of the maximum step, and some strobe edges converge only at steps near
2.5e-19 s. Every failure below stopped at a step of exactly one eighth of that limit
(1.25e-18 s at 1 us, 6.25e-19 s at 0.5 us, 2.5e-19 s at 0.2 us) within 13 ns of a strobe
edge, mostly at the bench's bias node nbias and otherwise at ibias or inp. With the 20 ns maximum no run has failed. The trim bench's
supply ramp behaves the same way (supplies together at tt stopped at 19.4 us with a 2 us
maximum step).

The trim bench spends 82 % of its time loading devices (`rusage all` at tt), and most of its
points follow the clock edges of the search. The extracted comparator adds 5 % of points
there (8,133 against 7,749 at tt).

## Bench changes

| Bench | Change | Reason |
|---|---|---|
| comparator | ramp of 0.3 mV a strobe within 4.8 mV of balance and 1.2 mV a strobe beyond, out to 10.8 mV either side, so 43 strobes instead of 79 and 490 us instead of 850 us | the fine steps stay where every trip has fallen, and a far trip is still found |
| comparator | preamplifier gain taken at 184.9 and 344.9 us | the same inputs (-2.42 and +2.38 mV) on the same 0.3 mV slope as before, latch in reset |
| comparator | decision delay counted from the output's first rise after 20.5 us | the first strobe resolves the latch from its operating point, and in sample 16 the output rose for 1 ns at 5.0055 us, so the bench printed -20000 ns |

The kickback edges (5, 10, 35 and 40 us), the two 20 mV decisions, the source impedances, the
strobe's 10 ns edges through 1 kohm, the idle current and the trip band are as before. A trip
beyond 10.8 mV prints 999 and fails row comparator_offset. The trim bench is unchanged.

## Trials

Each trial below was run with the key in place, and none of them is kept.

| Trial | Command | Result |
|---|---|---|
| comparator with a 1 us maximum step and KLU, former ramp | `signoff sim signoff/mairo.toml comparator -j 3` | samples 3 and 6 of 30 stopped at 315 and 155 us ('timestep too small' at nbias and ibias) |
| comparator with a 1 us maximum step, present ramp | same | sample 3 stopped at 135 us |
| comparator with a 0.5 us maximum step | same | sample 11 stopped at 135 us |
| comparator with a 0.2 us maximum step | same | all 33 runs met every row, 13.5 CPU-minutes, but the same deck on the schematic (`--schematic`) stopped at tt, ss and in 23 of 30 samples |
| comparator with KLU, former bench, tt | ngspice on the run folder | 59.4 s against 67.5 s of user time |
| trim with KLU, tt | ngspice on the run folder | 31.5 s against 31.7 s, no gain |
| trim with a 2 us maximum step | `signoff sim signoff/mairo.toml trim -j 3` | 7 % fewer points, but supplies together at tt stopped at 19.4 us |

## Results

Before is the schematic comparator with the former benches. The other columns use the present
benches. All runs were made in this worktree with `-j 3` while other jobs shared the machine.

| Row | Corner | Before | Schematic | Extracted |
|---|---|---|---|---|
| kickback (mV, at most 1) | tt | 0.0033 | 0.0033 | 0.1799 |
| | ss | 0.1537 | 0.1537 | 0.1585 |
| | ff | 0.0033 | 0.0033 | 0.2060 |
| preamp_gain (at least 10) | tt | 20.5107 | 20.5107 | 20.5928 |
| | ss | 28.6355 | 28.6355 | 28.7442 |
| | ff | 12.7777 | 12.7777 | 12.8336 |
| comparator_offset (mV, 3 sigma of 30, within 6) | tt | -2.9406, 2.5706 | -2.9404, 2.5707 | -2.6443, 2.2534 |
| cell_preamp_gain (at least 12, signoff/comparator.toml) | tt, ss, ff | 20.5928, 28.7442, 12.8336 (extracted) | | 20.5928, 28.7442, 12.8336 |

| Command | Runs | CPU-minutes |
|---|---|---|
| `signoff sim signoff/mairo.toml comparator --schematic -j 3`, former bench | 33 | 21.60 |
| `signoff sim signoff/mairo.toml comparator -j 3`, present bench, no key | 33 | 13.87 |
| the same with the key | 33 | 20.07 |
| `signoff sim signoff/mairo.toml trim --schematic -j 3` | 48 | 30.21 |
| `signoff sim signoff/mairo.toml trim -j 3` with the key | 48 | 26.93 |

CPU is the sum over the runs of the span from each run's command file to its newest file. The
load of the other jobs changed between the runs (a load average of 2 to 13 on 8 cores), so the
sums do not compare well. Pairs of tt runs were therefore made side by side on copies of the run
folders (`ngspice -b run.sp` under `/usr/bin/time`, user time):

| Bench at tt | Schematic, former bench | Schematic, present bench | Extracted, present bench |
|---|---|---|---|
| comparator | 38.2 s | 23.0 s | 37.2 s |
| trim | 26.2 s | 26.2 s (bench unchanged) | 29.9 s |

Scaled by their run counts (33 and 48), the two benches take about 42 CPU-minutes as they were,
34 with the present comparator bench, and 44 with the key.

Every trim row was met with the key, with the same figures as before except in six runs. Two of
them are mismatch samples at ff whose code moved by one, towards the nearest code (sample 8 from
0.643 % to 0.266 %, sample 10 from 0.474 % to 0.471 %), and the other four moved by less than
0.0001 %. The worst trim errors were 0.812 % (tt), 0.644 % (ss) and 0.471 % (ff).

## Decision delay

The extracted comparator decides in 9.96 ns at tt, 5.62 ns at ss and 38.1 ns at ff, against
1.35, 0.86 and 4.86 ns for the schematic (bench comparator, decision_ns, 20 mV of input). The
delay at ff is not a measurement artefact: the output rises once, at 25.043 us. A run to 26 us
at ff with the latch's nodes saved splits the path (times after the strobe's edge at 25 us):

| Node | Schematic | Extracted |
|---|---|---|
| strobe at half supply | 5.0 ns | 5.0 ns |
| latch clock | 5.1 ns | 5.8 ns |
| o2 falls | 9.0 ns | 37.2 ns |
| ob2 rises | 9.5 ns | 41.7 ns |
| out rises | 9.9 ns | 43.1 ns |

The time is spent in the strongarm latch before it regenerates. Its wiring puts 68 fF on o1
and on o2 (25 fF of it between them), 41 fF on a1 and a2 (15 fF between them) and 66 fF on ob1
and ob2 (24 fF between them). The layout runs each logic twin on the track beside its partner,
with one vss track for the pair. The latch's input pair is driven by the preamplifier outputs,
which sit at 0.52 and 0.77 V at ff against 0.74 and 1.15 V at tt, so near the nMOS threshold it
discharges that capacitance slowly. With the 70 coupling capacitors on a1, a2, o1 and o2 deleted
from the extracted netlist the delay at ff is 5.1 ns, and with only the 40 on ob1 and ob2
deleted it is 34.7 ns. The output node (15 fF) adds 0.2 ns. The controller holds the strobe high
for a whole clock cycle (at least 6.7 us), so the delay costs no margin.

## Next

The key fits once the edges converge at ordinary steps. The failing edges should be traced in
one failing sample (the schematic at tt with a 0.2 us maximum step stops at 310 us), starting
from the bench's ideal 1 uA source into the nbias diode. A maximum step of 0.2 us then saves about a third
of the extracted comparator bench (13.5 against 20.1 CPU-minutes with the key), which is enough
to cover the trim bench's 14 %.

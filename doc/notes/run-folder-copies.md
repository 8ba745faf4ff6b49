# The run folder's copies are written whole

A command bench that simulates the whole channel gets its include lines from `includes` in
mairo/decks.py. That function copies the controller's image (cal_ctrl.vvp) and the two files that
name it (cal_ctrl.spice and channel.spice) into the run folder, because ngspice lowers the case of
sim_args. Bench lfp runs its small-signal, tone and held decks in two threads, and each deck calls
`includes`, so one thread writes these copies while another thread's ngspice is reading them.

## What failed

In the project's CI run of 9b2c3fa, lfp at ff stopped in its small-signal deck with "unknown
subckt: xdut ... channel_core" and "incomplete or empty netlist". The copies were written in
place: a write first truncates the file, and that ngspice read channel.spice while another thread
was rewriting it. The four lfp rows had no value at ff, so the sign-off failed. The same bench had
passed in the three clean-clone runs before, because the writes happened to fall outside the other
thread's read.

## Fix

Each copy is now written under a name of its own in the run folder and renamed into place
(`replaced` in mairo/decks.py). A rename swaps the whole file at once, and a reader that has the
file open keeps reading the old one. tests/test_decks.py has four writers call `includes` while a
reader reads the copies 3,000 times over, and checks that every read is the whole file. Run
against the old in-place writes, the same loop gave 3,134 reads that were not (one run, outside
the test suite). The bench's decks and figures are unchanged.

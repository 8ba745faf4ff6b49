# MAIRO

MAIRO is one neural-recording front-end channel for IHP SG13G2, delivered as IP for a head-worn
closed-loop neurostimulator chip. A capacitively coupled input amplifier (26 dB) drives a
second-order active-RC multiple-feedback Butterworth low-pass filter (6 dB, 7.5 kHz), which
drives the 2 pF sampling inputs of an on-chip ADC. A static pin selects a second setting for
local field potentials, in which switched capacitors move the filter's cutoff to 2 kHz with the
same gain and calibration. A bias block mirrors a 1 uA reference into every
block, and a calibration block trims the filter's rhigh banks against an off-chip 1 Mohm
resistor under a SystemVerilog controller, then switches its currents off. Every analog device
is an sg13_hv transistor, rhigh or cap_cmim at 3.3 V, and the controller runs at 1.2 V.

```
                ┌────────────────────────┐      ┌────────────────────────────┐
 inp ── 10 kΩ ──┤ LNA, 26 dB             │      │ FILTER, 6 dB, 7.5 or 2 kHz ├── outp ── ADC
                │ Cin/Cf = 20, pseudo-R  ├──────┤ MFB of rhigh banks and     │
 inn ── 10 kΩ ──┤ folded-cascode OTA     ├──────┤ cap_cmim, two-stage op-amp ├── outn ── ADC
                └───────────▲────────────┘      └──────▲──────────────▲──────┘
                            │ settle                   │ lfp          │ code[5:0]
 iref 1 uA ──► BIAS ──► currents and vcm to every block
 rext 1 MΩ ──► CAL: replica bank, 2 x 1 uA, clocked comparator, level shifters
                            ▲ cmp, code, cal_en, strobe, settle
 clk, rst_n ─► CONTROLLER (rtl/cal_ctrl.sv, 1.2 V)
```

## Results

Three cells are drawn: the filter op-amp (layout/filter_opamp.py), the input amplifier's OTA
(layout/lna_ota.py) and the comparator (layout/comparator.py). Every bench that contains one of
them simulates the netlist that signoff extracts from its GDS, with its parallel fingers merged
and its shorted dummies dropped (`make reduced`, doc/notes/merged-fingers.md). Every other block
is simulated from its schematic. Unless its Run column says otherwise, a figure below comes from
the one `signoff run signoff/mairo.toml` of `bash .ci/run` in a clean clone of df8a2d6 with an
empty HOME (run "CI df8a2d6"), whose values `make record` copied to doc/records/. The channel
bench calibrates with the controller acting, applies a 40 mVpp differential 1 kHz tone after
done and then runs .ac and .noise with the code it found. Typical is tt, 3.3 V and 27 C, and the
worst is taken over tt, ss (3.0 V, 0 C, wcs) and ff (3.6 V, 70 C, bcs).

| Figure | Bench | Typical | Worst of tt, ss, ff | Limit | Run |
|---|---|---|---|---|---|
| Gain at 1 kHz | channel | 31.79 dB | 31.76 dB | 31 to 33 dB | CI df8a2d6 |
| Cutoff (-3 dB) | channel | 7.597 kHz | typical only | 7.125 to 7.875 kHz | CI df8a2d6 |
| THD, 40 mVpp at 1 kHz | channel | -121.2 dB | -104.6 dB | -60 dB | CI df8a2d6 |
| Input-referred noise, 300 Hz to 7.5 kHz | channel | 3.98 uVrms | 4.16 uVrms | 8 uVrms | CI df8a2d6 |
| Supply current after calibration | channel | 78.1 uA | typical only | 90 uA | CI df8a2d6 |
| Sampled THD into the ADC's sampler, 40 mVpp at 1 kHz | adc_load | -85.5 dB | -84.2 dB | -70 dB | CI df8a2d6 |
| Sample error against the plain 2 pF at the end of the track | adc_load | 0.130 mV | 0.154 mV | 0.5 mV | CI df8a2d6 |
| LFP cutoff (-3 dB) | lfp | 2.018 kHz | typical only | 1.90 to 2.10 kHz | CI df8a2d6 |
| LFP gain at 100 Hz | lfp | 31.78 dB | 31.75 dB | 31 to 33 dB | CI df8a2d6 |
| LFP input-referred noise, 1 Hz to 2 kHz | lfp | 4.90 uVrms | 6.31 uVrms | 8 uVrms | CI df8a2d6 |
| LFP THD, 40 mVpp at 100 Hz | lfp | -115.0 dB | -84.8 dB | -60 dB | CI df8a2d6 |
| Settling after a setting change at an output peak under a 40 mVpp 100 Hz tone, worse direction | lfp | 0 us | 0 us | 1000 us | CI df8a2d6 |
| Input amplifier's high-pass corner at ff, 70 C | lna_ac | | 0.176 Hz | 0.7 Hz | CI df8a2d6 |
| Trim error under mismatch, 10 samples a corner | trim | | 0.81 % | 3 % | CI df8a2d6 |
| Trim error, reference 0.97 or 1.03 Mohm | trim | | 0.59 % | 3 % | CI df8a2d6 |
| Phase margin, input amplifier in the channel, vcm from the bias block, filter at the calibrated code, both settings | lna_loop | 117.8 deg | 114.0 deg | 50 deg | CI df8a2d6 |
| Phase margin, input amplifier CM loop in the channel, vcm from the bias block, filter at the calibrated code, both settings | lna_loop | 84.9 deg | 65.9 deg | 50 deg | CI df8a2d6 |
| Phase margin, filter op-amp in the channel, vcm from the bias block, codes 0 and 63, both settings | filter_loop | 95.7 deg | 85.7 deg | 50 deg | CI df8a2d6 |
| Phase margin, filter stage-1 CM loop in the channel, vcm from the bias block, codes 0 and 63, both settings | filter_loop | 57.9 deg | 57.5 deg | 50 deg | CI df8a2d6 |
| Phase margin, filter output CM loop in the channel, vcm from the bias block, codes 0 and 63, both settings | filter_loop | 82.4 deg | 80.0 deg | 50 deg | CI df8a2d6 |
| Start-up, supply at 90 % to settled, any supply order, rst_n released after both supplies, both settings | startup | 427 us | 437 us | 1000 us | CI df8a2d6 |
| CMRR at 1 kHz under mismatch, 10 samples (stretch) | cmrr | 69.8 to 99.0 dB, one sample below 70 dB | tt only | 70 dB | CI df8a2d6 |
| Dynamic range, 14.1 mVrms over the model's noise, 300 Hz to 7.5 kHz | model | 71.01 dB | 70.61 dB | 64 dB | CI df8a2d6 |
| Model's integrated noise against the channel's .noise | model | 0.013 dB | 0.013 dB | 1 dB | CI df8a2d6 |
| Model's gain at 1 kHz (project row) | model | 31.81 dB | 31.77 dB | 31 to 33 dB | CI df8a2d6 |
| Controller: failed checks of testbench and reset test | logic | 0 | | 0 | CI df8a2d6 |
| Controller: worst slack, slow and fast corners, 5 % derate | flow | 0.34 and 0.111 ns | | 0 ns | CI df8a2d6 |
| Controller: detailed-route and DRC violations | flow | 0 | | 0 | CI df8a2d6 |

The filter op-amp's three phase-margin rows come from filter_loop, which breaks each loop of the
extracted op-amp in the channel as built: vcm and the bias currents from the bias block, the
input amplifier (OTA extracted) ahead of the filter through 10 kohm electrodes, the code (0 and
63) and lfp lines from their level shifters, channel_core's wire loads, and each output into the
ADC's track gate and 2 pF, tracking and holding. Each figure is the worst of both settings.
The input amplifier's two rows come from lna_loop, which breaks its loops at the OTA's output
pins and at cm/cmg in the same channel as built, with the filter at the code that the search
finds at each corner and the ADC tracking (doc/notes/lna-cm-loop-filter-load.md). Every loop
of both amplifiers meets its 50 deg limit in these benches at tt, ss and ff.

The setting change's 0 us was read twice: the same run prints each direction's largest departure
from the held run after the change, 0.75 to 1.19 mV into LFP and 1.00 to 1.39 mV back into the
spike setting, all inside the 20 mV band, so the output never leaves it. With the C2 extension
shorted to the output instead of held at vcm, the same bench at tt gave 427.7 us and a departure of
555 mV (doc/notes/lfp-setting.md). Start-up in both settings ends 427 to 437 us after the supply,
which is when calibration ends. The outputs alone reach their band 5 to 44 us after the supply.
In the spike setting with the logic supply first or both together, c2hold follows the outputs
as they rise, overshoots vcm and returns through its 2 Mohm, which holds vcm up to 38 mV high for
some tens of microseconds at tt (doc/notes/filter-cm-loops-vcm.md); calibration does not use vcm.

The project's own rows hold the blocks to their design targets. Their worst figures in the same
run are: comparator kickback 0.21 mV (at most 1 mV), preamplifier gain 12.8 (at least 10),
comparator offset 3.2 mV at three sigma of 30 samples at tt (at most 6 mV), the input
amplifier's high-pass corner 0.176 Hz at ff, 70 C (at most 30 Hz; 0.36 mHz at tt, where the
1e14 ohm shunt of the small-signal run sets it), its loop gain at 1 kHz in the channel 29.7 at
ff (at least 28), its static output common-mode error 2.55 mV at ss (at most 10 mV), the input
level where its THD crosses -60 dB 179.5 mVpp at ss (at least 150 mVpp), its output common-mode
shift at 40 mVpp 0.07 mV (at most 20 mV), and the filter op-amp's recovery from a rail 4.35 mV
(at most 20 mV).
The code found is the nearest code at every corner and at 150 kHz.
The three planted circuit faults below were each caught at tt, ss and ff in the same run.

Each drawn cell passes its own configuration in the same CI run (SIGNOFF PASS): DRC with no
violation, LVS, extraction, one row on the cell alone with a limit fixed from its schematic, and
an electrical layout fault that LVS refuses. The sizes are from each GDS.

| Cell | LVS | Area | Row on the cell alone (tt, ss, ff) | Limit |
|---|---|---|---|---|
| filter_opamp | 41 devices, 13 ports | 123.1 by 298.2 um, 36,711 um² | input noise at 1 kHz in a gain of -1: 89.5, 86.2, 95.9 nV/rtHz | 100 nV/rtHz |
| lna_ota | 38 devices, 10 ports | 47,802 um² | input noise at 1 kHz in its own capacitive feedback: 43.3, 41.9, 46.0 nV/rtHz | 52 nV/rtHz |
| comparator | 42 devices, 8 ports | 105.6 by 161.8 um, 17,094 um² | preamplifier gain: 20.6, 28.7, 12.8 | at least 12 |

The kit's rule LU.b asks that no part of an N+ active in the substrate lie more than 20 um from a
substrate tie. The kit's DRC deck, as the sign-off runs it, flags an N+ active only when the
whole of it lies out of reach, so a long gate tied at its ends passes there with its middle out
of reach. `make test` therefore draws the three cells and measures every part of their N+
active (mairo/latchup.py, tests/test_latchup.py): no part lies farther than 20 um from a
substrate tie, and the layout script of the OTA without the tie above xn8's 40 um gate, a
planted patch (tests/faults/lna_ota_long_gate_untied.patch), fails the measure
(doc/notes/lna-ota-layout.md).

The op-amp's output stage carries 14 uA a side so that it settles the ADC's kick within the
track (doc/notes/adc-load.md), and the halves of its sense resistors are interleaved. `make
couplings` sums its extracted coupling capacitors by twin nets: no two twins differ by more than
0.36 fF (o1p and o1n to vss; doc/notes/filter-opamp-layout-symmetry.md). The OTA's input pair is
a cross-quad with dummies, its sinks are interdigitated and the halves of each common-mode sense
resistor are interleaved (doc/notes/lna-ota-layout.md). Its two output capacitors, 0.8 pF each,
set the dominant pole of both its loops with the filter as load, and vss tracks run on both sides
of the pair's gate tracks, so the outputs and the sense sources couple to the summing nodes by
0.5 fF at most (doc/notes/lna-cm-loop-filter-load.md). Its fold nodes couple unequally to their
neighbours, which review item 40 keeps open. The comparator's cascodes keep at least 0.12 V of
saturation margin at the trip point at every corner (doc/notes/comparator-cascodes.md,
schematic), and its extracted latch decides in 38 ns at ff against 4.9 ns on the schematic,
because of the wiring on its nodes (doc/notes/comparator-key.md).

The CMRR stretch row, which gates nothing, missed at one of its ten samples: 69.78 dB at sample
1, against 70.31 dB as the lowest of ten on the schematic OTA and comparator of CI 5fb10a2. The
extracted cells draw other mismatch samples than the schematics, so the two sets compare only
in distribution. In a run of two samples with the mismatch of the OTA's input pair alone turned
off (mm_ok=0 in a scratch copy of the merged netlist), the two samples gave 87.8 and 89.8 dB.
Whether those runs kept the other devices' draws was not checked, so the pair is a suspect and
not a finding (doc/notes/cmrr-extracted-cells.md). The miss is kept open with review item 40.

THD figures below about -90 dB are at the level of the transient's own accuracy (reltol of 1e-4,
steps of at most 0.5 us), so they show only that the distortion is far below the limit. The
small-signal runs of the channel, lfp and cmrr benches shunt every node with 1e14 ohm and pin the
input amplifier's outputs and vcm at DC to their values in the calibration transient, so that
Newton's iteration reaches the transient's own state. Against 1e16 ohm the shunt moves the
integrated noise by less than 0.1 % at tt and ss, and it solves the cold corners where 1e16 ohm
failed (doc/notes/channel-operating-point.md). The sampled THD is taken from each sampling
capacitor at the instant its track gate starts to fall, so the ADC switches' own charge injection
(1.9 to 2.4 mV, printed by the bench) is left out of the row.

The sign-off run's benches took these CPU minutes over tt, ss and ff, each ngspice run on one
thread, read from the start and end of each run's log in build/signoff/mairo (CI df8a2d6, eight
runs at a time): startup 34.1 (12 runs), trim 30.2 (48), adc_load 27.7 (3), comparator 20.9 (33),
channel 14.7 (3), cmrr 13.9 (10), model 11.7 (3), lfp 9.5 (3), filter_loop 9.4 (3), lna_loop 3.4
(3), flow 2.0, opamp_rail 1.2, lna_swing 1.0, lna_ac and logic below 0.1, 179.8 in all; the
faults' reruns took 394 s of wall time. The whole of `bash .ci/run` took 33.8 minutes on 8 cores,
more than the 30 minutes that CI allows, with all four configurations ending SIGNOFF PASS.

The drawn comparator passes `signoff run signoff/comparator.toml` in the same CI run: DRC, LVS,
extraction, its preamplifier gain alone (at least 12, fixed from the schematic before drawing) and
a layout fault that LVS refuses. Its cell measures 105.6 by 161.8 um (17,094 um², from its GDS).
Its cascodes keep at least 0.12 V of saturation margin at the trip point at every corner
(doc/notes/comparator-cascodes.md, schematic).

### Model

`mairo/model.py` is the error and noise model: the input amplifier as (Cin/Cf)·T/(1+T) with a
single-pole loop gain and a high-pass corner, the filter as K·ω0²/(s² + s·ω0/Q + ω0²), the input
amplifier's noise as a white level with a flicker corner times (Cin + Cf + Cp)/Cin, the filter
block's output noise referred point by point through both transfers, and a cubic term for each
block. The model bench fits it at each corner from block runs in the same job: the calibrated
channel's .ac with the summing nodes (which give Cin/Cf, Cp/Cin and the loop gain), .noise at the
input amplifier's outputs, the filter alone at the code found, and 1 kHz tones of the loaded input
amplifier and of the filter at reltol 1e-6 with 4000 steps a period and a linear stand-in for the
floor. The same bench runs the whole channel's .noise for comparison. The noise, gain and
dynamic-range figures are printed before the distortion fits, and no fit can stop them. Where no
three steps of a block's ladder follow the cube, its term is an upper bound (doc/notes/model-fits.md).

| Figure (model bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Dynamic range, 14.1 mVrms over the model's noise, 300 Hz to 7.5 kHz | 71.01 dB | 71.21 dB | 70.61 dB | at least 64 dB |
| Model's noise against the channel's .noise in the same run | 0.013 dB | 0.008 dB | 0.005 dB | at most 1 dB |
| Model's noise / channel's .noise | 3.970 / 3.976 uVrms | 3.881 / 3.885 uVrms | 4.156 / 4.159 uVrms | |
| Model's gain at 1 kHz | 31.81 dB | 31.82 dB | 31.77 dB | 31 to 33 dB (row model_gain) |
| Model's cutoff | 7.592 kHz | 6.901 kHz | 8.447 kHz | |
| Model's THD at 40 mVpp, 1 kHz | ≤ -116.6 dB | ≤ -116.0 dB | ≤ -97.6 dB | |
| Fitted Cin/Cf, loop gain at DC, noise gain | 19.97, 36.3, 1.170 | 19.97, 38.6, 1.160 | 19.96, 32.5, 1.182 | |

These figures come from `make sweeps` on the circuits of 76c6335 (`signoff sim signoff/mairo.toml
model --corner tt,ss,ff`, with the OTA, the comparator and the op-amp extracted and merged), as do
sweeps/linearity.md, sweeps/model/ and doc/plots/, and the first three rows agree with CI 76c6335.
A THD marked ≤ is an upper bound, because the filter's term is a bound at tt and ss: its own
fifth-order term steepens the top of its ladder and the transient's residue flattens the bottom,
so no three steps follow the cube. At ff the input amplifier's third harmonic grows by 21 to 37 dB
a decade over its ladder, not 40, so its term, and the model's THD at every input, is a bound there.
With two of the twenty Cin units left out of each half (the planted fault) the model's gain falls
to 30.91, 30.92 and 30.88 dB at tt, ss and ff (faults of CI 76c6335), so row model_gain refuses it.

`make sweeps` records the model's THD and gain from 1 mVpp to full scale and from 1 Hz to 20 kHz
at tt, ss and ff in sweeps/linearity.md and doc/plots/, and compares the model's THD at 40 mVpp
and tt with the channel bench's.

### Calibration controller

`rtl/tb/cal_ctrl_tb.sv` drives the controller with a ladder model of the replica and comparator
and checks the code found at 14 reference positions (21.4 and 21.6 among them, and both ends),
every output's waveform edge by edge through the 42-cycle sequence and 18 cycles after it, and a
reset in mid-search followed by a full search. `rtl/tb/cal_ctrl_reset_tb.sv` checks every output
bit for X or Z after reset in four cases, with the comparator's output unknown. Bench `logic` runs
both in Icarus. Bench `flow` runs the kit's stock OpenROAD flow (flow/run.py) on the controller for
ihp-sg13g2 at 1 MHz with the slow and fast corners and a 5 % derate, and then times the routed
design at each corner alone.

| Figure | Value | Limit |
|---|---|---|
| Failed checks of the testbench and the reset test (bench logic, RTL) | 0 of 686 (152 and 534) | 0 |
| Worst setup and hold slack at the slow corner, 5 % derate (bench flow, routed) | 0.34 ns | at least 0 |
| Worst setup and hold slack at the fast corner, 5 % derate (bench flow, routed) | 0.111 ns | at least 0 |
| Detailed-route and DRC violations (bench flow, routed) | 0 | 0 |

The flow's DRC deck also reports 15 markers of its whole-die density and coverage rules (Activ,
GatPoly, Metal1 to Metal5, TopMetal1 and 2) on the 140 um die. They are met by the chip's fill,
not by a block of 2,750 um² of cells, so flow/run.py prints them as density_violations and
leaves them out of violations. The kit's larger deck found no other marker on the same layout.

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Comparator's instance in cal with rep and refs swapped | tests/faults/comparator_inputs_swapped.patch | row trim_rounding |
| Two of the twenty Cin units left out of each half of the input amplifier | tests/faults/lna_two_cin_units_left_out.patch | row model_gain (the model's gain) |
| Cross-quad row of the op-amp's input pair on the other row's drains | tests/faults/layout_pair_drain_swapped.patch | LVS of filter_opamp |
| One unit of the comparator's preamplifier pair (xmp1, row 4) draining into db | tests/faults/comparator_pair_drain_swapped.patch | LVS of comparator |
| One unit of the OTA's input pair (xp2, row 7) draining into foldn | tests/faults/lna_ota_pair_finger_swapped.patch | LVS of lna_ota |
| No tie above the OTA's 40 um gate of xn8 (row 3), whose middle then lies 21.3 um from a substrate tie | tests/faults/lna_ota_long_gate_untied.patch | tests/test_latchup.py (the sign-off's DRC passes it) |
| Controller's wait shortened from 24 to 16 cycles | tests/faults/cal_ctrl_wait_short.patch | row logic |

### Corners and mismatch

The tables of `make corners` in sweeps/ were made on the circuits before this release's output
stage, pseudo-resistors and LFP capacitors, so they describe the previous channel and must run
again. On those circuits the trim error stayed within 0.96 % over 100 fixed-seed samples at tt and
within 0.90 % and 0.64 % over 30 samples at ss and ff, the CMRR over 30 samples at tt ranged from
71.2 to 103.0 dB, and the output offset, which calibration does not trim, had a mean of 0.66 mV and
a standard deviation of 3.0 mV (sweeps/mismatch.md). In its channel grid (sweeps/channel.md) 55 of
61 corners met every binding row, and six corners at 0 C found no small-signal operating point with
the 1e16 ohm shunt. With 1e14 ohm, three of them (tt/wcs and sf/bcs at 3.0 V, ss/wcs at 3.6 V) solve
by Newton on the present circuits (`signoff sim sweeps/corners.toml channel`), and the other three
were not rerun. Every open item, with its reason, is listed in `signoff/pending`, which `make check`
prints.

## Running it

The project needs `signoff` (the sign-off command, at /usr/local/bin), ngspice 45 with the
XSPICE code models and Icarus Verilog 13 for d_cosim, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout 0.30 with the kit's PCells, Magic and Netgen (which signoff runs for LVS and
extraction), Yosys and OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`, or /opt/orfs/flow
when it is not set), GNU make and Python 3 with NumPy, Matplotlib and pytest. `.ci/run` installs
the Debian and Python packages and then calls `make check`.

```
make gds         # draws the filter op-amp, the input amplifier's OTA and the comparator into build/gds/
make reduced     # the drawn cells as Magic extracts them, with parallel fingers merged, into build/reduced/
make png         # their layout plots, doc/*_layout.png
make couplings   # extracts the op-amp and prints the largest difference between twin nets' couplings
make typical     # the channel and lfp benches at tt: both settings' gain, cutoff, THD and noise
make model       # the model bench at tt: block runs, fits, prints the dynamic range and the noise agreement
make sweeps      # the model's linearity at tt, ss and ff into sweeps/linearity.md and doc/plots/
make logic       # the controller's testbench and reset test in Icarus
make corners     # corners, crossings and mismatch outside CI, recorded in sweeps/ (hours on 8 cores)
make check       # measurement tests, signoff run on every configuration in turn, a summary of failed items, signoff/pending
make record      # after make check: the sign-off values into doc/records/ for the datasheet
make datasheet   # doc/datasheet.md from doc/records/, sweeps/ and the drawn cells
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows or parts of the
specification are open, the best the run can end with is `SIGNOFF OPEN`, which means that every
failing item is on the pending list.

## Operation

After `rst_n` rises, the controller asserts `settle` and `cal_en`. Settle closes a switch across
each feedback capacitor of the input amplifier, and cal_en turns on two matched 1 uA currents,
one into the replica bank and one through a half-LSB rhigh segment into `rext`. The controller
waits 24 cycles for the reference node (1 Mohm and at most 20 pF), then runs a six-bit
successive-approximation search of two cycles a bit: the trial code is applied, the comparator
is strobed for the next cycle, and the bit is kept when the replica voltage is below the
reference. The final code is held for two cycles, cal_en falls, settle is released four cycles
later and `done` rises, 42 cycles after reset (420 us at 100 kHz). The clock may run at up to
150 kHz. The supplies may come up in either order or together, but `rst_n` must rise only after
`vdd` and `vddd` are both up: released while `vdd` is down, the search runs on an unpowered
replica and comparator, and the code that it ends with, not the trimmed one, holds until the
next reset. Every bench that releases `rst_n` (startup, trim, and the channel's transients through
benches/channel/start.inc) does so 10 us after the later supply is full; none releases it earlier.

The static pin `lfp` selects the local-field-potential setting when high. It is level-shifted
once, and its transmission gates switch extra cap_cmim in parallel with C1 and C2 of the filter,
3.75 times each, so the cutoff moves from 7.5 to 2 kHz while the gain, the Butterworth shape and
the calibration code stay. A capacitor switched out has its floating plate held at vcm, so the C2
extension already carries the output's voltage when it is switched in. The two C2 extensions are
held through one 2 Mohm rhigh, so that the outputs' common mode does not drive vcm, which is the
reference of the op-amp's common-mode loops. The setting may change while the channel runs, even
under signal, and no new calibration is needed.

The outputs drive a sampling ADC. The figures of bench adc_load hold for each output sampled onto
2 pF through a transmission gate (nMOS 2u/0.45u with pMOS 4u/0.4u, gates driven from the 3.3 V
supply with 20 ns edges) that tracks for 10 us in every 33.3 us (30 kS/s), with the capacitor
reset to vdd/2 for 2.3 us before each track.

| Port | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | electrode | differential input, capacitively coupled |
| outp, outn | out | vdd/2 ± 0.4 V | to the ADC, 2 pF a side |
| iref | in | 1 uA into the pin | bias reference |
| rext | analog | about 1 V | off-chip 1 Mohm ± 3 % to vss, at most 20 pF in total |
| clk | in | vddd | calibration clock, 100 to 150 kHz |
| rst_n | in | vddd | reset, active low; calibration starts when it rises. It must rise after vdd and vddd are both up; released while vdd is down, calibration holds a wrong code until the next reset |
| lfp | in | vddd, static | high for the 2 kHz setting, low for 7.5 kHz |
| vdd, vddd, vss | supply | 3.3 V, 1.2 V, 0 V | in any order, rst_n released after both |

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, lna_ota, lna, filter_opamp, rbank, filter, comparator, level_shift, cal, cal_ctrl (d_cosim wrapper), channel |
| layout/ | the klayout.db scripts that draw the filter op-amp, the input amplifier's OTA and the comparator |
| rtl/ | the calibration controller, its one-vector wrapper for d_cosim, and its testbenches (rtl/tb/) |
| flow/ | the controller's OpenROAD flow: configuration, constraints and the script of bench flow |
| benches/ | ngspice decks; the command benches channel, lfp, adc_load, cmrr, model and logic, and the decks that they fill in (benches/channel/, benches/lfp/, benches/model/), with the ADC's sampler in benches/channel/sampler.inc; the post script of lna_swing; filter_ac and cal_dc are block decks for design work, which no row reads |
| mairo/ | THD of records and of sampled data, noise integration, settling time and cutoff, the error and noise model, the deck runner of the command benches, the device-area estimate, the sum of the extracted op-amp's couplings by twin nets, the merge of parallel fingers in the extracted netlists, and the parts of a drawn cell's N+ active beyond 20 um of a substrate tie |
| tests/ | known-answer tests of that code, the run folder's copies written whole while other threads read them (doc/notes/run-folder-copies.md), the latch-up reach of the drawn cells, test inputs (tests/cases/) and the planted faults (tests/faults/) |
| sweeps/ | make corners and make sweeps, the generated corners configuration, and their recorded tables and model parameters |
| signoff/ | the channel's configuration, one for each drawn cell, the locked limits and the pending list |
| doc/ | the datasheet and its generator, the sign-off records, the design-review table, notes on design failures, and plots |

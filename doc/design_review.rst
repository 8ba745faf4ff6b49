Design review
=============

The plan was reviewed before design work by reading and hand calculation (items 1 to 8), the plan for
corners, layout, model, controller and faults again after the first cut (items 9 to 13), and the first
cut was then run outside CI at other clocks, references, supply orders, crossings and mismatch samples
(items 14 to 22). The signed-off channel was then run against loads and events that no bench applied,
its netlists, layout, model and flow were read, and the plan for the LFP setting and the next drawn
blocks was reviewed (items 23 to 35). The LFP setting and the sampling-load repair were then run
under signal, with other source impedances and under mismatch, and the model bench's failure at ff
was reproduced from its own decks (items 36 to 39). The drawn OTA's couplings were read from its
merged netlist (item 40). Items 26, 29 and 34 were repaired before the
comparator was drawn. Item 28's first repair was withdrawn, and its second landed before the OTA was redrawn. Each fault is kept below with the test or run
that covers it. An item marked open has no repair yet, and names the test that will come with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Latch kickback through an input pair of about 50 fF lifts the replica node (0.3 pF) by 45 to 95 mV
       and the pad by only 3 to 6 mV, so the search drops bits and trims 4 to 9 % low.
     - Breaks trim and the typical cutoff
     - A continuous-time pMOS preamplifier, gain about 10, biased only while ``cal_en``, isolates both
       inputs from the latch.
     - Bench ``comparator`` with both real source impedances prints ``kickback_mv`` (row ``kickback``,
       at most 1 mV) and ``trip_mv`` at every corner. Bench ``trim`` prints the code found and the code
       nearest the reference from the replica's own resistance.
   * - 2
     - Keeping a bit while the replica is below the reference truncates, so the error is -1 to 0 LSB.
       At ss and 0 C one LSB is 1.66 % of the reference and the stack reaches 3.26 %.
     - Breaks trim at ss
     - A half-LSB rhigh segment in series with the reference on chip, sensed above it, so the search
       rounds. It tracks the sheet like the LSB.
     - Bench ``trim`` without mismatch prints ``rounding_lsb``, the distance between the code found and the
       nearest code (row ``trim_rounding`` at every corner). The controller's self-checking testbench
       (bench ``logic``, row ``logic``) drives a ladder model at positions 21.4 and 21.6, at both ends of
       the code and at eight more positions, and expects the nearest code at each.
   * - 3
     - The model divided the filter's output noise by the input amplifier's gain only, so the filter's own
       gain of 2 stayed in and the model read 1.3 to 2.1 dB high.
     - Breaks model_noise
     - Each block's noise is referred point by point through the transfers ahead of it, on the channel's
       .noise grid.
     - ``mairo/model.py`` refers the filter block's output noise through both fitted transfers, and its
       known-answer test (noiseless input amplifier, flat 400 nV/rtHz at the filter input) gives
       1.697 uVrms. Bench ``model`` at every corner compares the model's integrated noise with the
       whole channel's .noise in the same run (row ``model_noise``).
   * - 4
     - R3 reaches the output with a gain of 1 + R2/R1 that rises with frequency, so the filter's share of
       the noise was under-budgeted, up to 4.2 uVrms at the input with a large R3.
     - Degrades noise and DR margin
     - R3 near 0.89 Mohm, C1/C2 = 8, op-amp input noise at most 100 nV/rtHz.
     - Bench ``channel`` integrates the input-referred noise from .noise and logs each element's
       contribution at every corner.
   * - 5
     - A back-to-back pseudo-resistor pair conducts as sinh(V/2nUT) and its conductance rises 150 to 340
       times from tt, 27 C to ff, 70 C. THD reaches -46 to -53 dB there, and a tone present when settle
       opens freezes up to 0.2 V across the pair.
     - Breaks THD at ff
     - Four to six elements in series across each Cf, corner at most 10 Hz at ff, 70 C. Benches start
       their tone at zero phase after ``done``.
     - Bench ``channel`` THD at every corner. Bench ``lna_ac`` prints the high-pass corner (row
       ``highpass``).
   * - 6
     - A DC sweep cannot give the model its cubic term, because Cin is open at DC and the pseudo-resistors
       depend on frequency.
     - Wrong linearity records
     - Third-order terms from short 1 kHz transients of the loaded input amplifier and of the filter,
       each on a ladder of three amplitudes where its third harmonic follows the cube.
     - Bench ``model`` at every corner. ``make sweeps`` compares the model's THD at 40 mVpp and tt with
       the channel bench's (sweeps/linearity.md).
   * - 7
     - The op-amp was budgeted into 2 pF, while its real load is about 3 pF a side at a feedback factor
       of 0.92, so 60 degrees drop to 45 to 48.
     - Can break pm_filter and pm_filter_cm2
     - Op-amp designed into 3.5 pF a side at a feedback factor of 0.92, gm2 at least 35 uS a side.
     - Bench ``filter_loop`` with the CM-sense network, bank parasitics and the 2 pF load, worst of codes
       0 and 63, at every corner.
   * - 8
     - With a real pin the reference node carries package and trace capacitance too. At 15 pF and a
       150 kHz clock the first strobe after eight cycles comes at 4 time constants, with the reference
       1.8 % low, so bit 5 is rejected and the search ends two codes low (-2.3 %, 4 % with the other
       errors).
     - Breaks trim
     - At most 20 pF in total at ``rext``. The controller waits 24 cycles before the first trial,
       8 time constants at 150 kHz, so the sequence takes 42 cycles (420 us at 100 kHz).
     - Benches ``trim``, ``channel`` and ``startup`` carry 20 pF at ``rext``. Row ``trim_fast_clock``
       runs the trim bench at 150 kHz at every corner, and row ``trim_fast_clock_rounding`` holds the
       code found to the nearest code there. With the controller rebuilt for an eight-cycle wait, the
       same bench (``signoff sim``, schematic, no mismatch) ended one code low at tt and ss (21 and 1
       against 22 and 2), so that row fails on the old sequence.
   * - 9
     - A circuit fault aimed at a model row cannot fail it, because the model refits from the faulty
       blocks, and a slip in the drawn op-amp's schematic reaches LVS only once the op-amp has its
       layout key.
     - Breaks the fault checks
     - Circuit faults go in schematic blocks, and a project row will hold the model's gain to 31 to
       33 dB.
     - The circuit faults of ``signoff/mairo.toml`` are planted in schematic blocks. One swaps the gates
       of the comparator's preamplifier pair and fails ``trim_rounding``. The other leaves two of the
       twenty Cin units out of each half of the input amplifier, and fails row ``model_gain``, which
       holds the model's gain (bench ``model``) to 31 to 33 dB.
   * - 10
     - The filter op-amp has a second operating point with its outputs near a rail when its input common
       mode follows its output common mode, and the only start-up bench brought vddd up first.
     - Can stall the channel
     - A 1 uA bleed on each output pulls the outputs down when the input pair starves. Start-up from
       every supply order.
     - Bench ``opamp_rail`` forces the outputs to either rail and to opposite rails, in the filter and
       as a differential follower (row ``opamp_rail``, within 20 mV of vcm at every corner). Rows
       ``startup``, ``startup_analog_first`` and ``startup_supplies_together`` at every corner.
   * - 11
     - At 40 mVpp the third harmonic lies below the transient's accuracy floor, so a cubic fit from
       three amplitudes returns the floor.
     - Wrong linearity records
     - Distortion transients at a tight reltol and fixed step, a linear stand-in for the floor, and
       only points 20 dB above it fitted.
     - Bench ``model`` runs its tones at reltol 1e-6 with a fixed step of 4000 points a period, prints the
       linear stand-in's floor beside each harmonic, fits only points 20 dB above it, and fails when the
       fitted slope is more than 3 dB a decade off 40 dB a decade.
   * - 12
     - Metal1 to Metal3 cannot reach a cap_cmim, whose plates are on Metal5 and TopMetal1, and the
       Miller capacitors' plates carry the outputs over whatever runs beneath.
     - Breaks LVS, couples output to input
     - Plates reached through the kit's via_stack, and nothing routed under a Miller capacitor.
     - DRC, LVS and extraction of ``filter_opamp`` in ``signoff/filter_opamp.toml``. Bench
       ``filter_loop`` runs on the extracted cell.
   * - 13
     - ``signoff sim`` accepts only corners that its configuration defines, and corners added in
       ``signoff/`` would run whole in CI.
     - Breaks CI or hides the crossings
     - ``sweeps/corners.toml``, written by ``sweeps/corners.py``, includes ``signoff/mairo.toml`` and
       adds the corners.
     - ``make corners`` records every result, misses too, in a table for each of its parts in
       ``sweeps/`` (channel grid, crossings, mismatch).
   * - 14
     - Comparator offset. In 100 samples of trim at tt the worst error was 2.05 % and 36 samples
       missed the nearest code, because the preamplifier's gain was about 5 and the pMOS latch's
       offset was not divided down.
     - Thins the trim margin
     - A weak-inversion preamplifier pair into 2 Mohm loads (gain above 10 at every corner) ahead of
       an nMOS-input latch biased near its threshold.
     - Row ``preamp_gain`` at every corner and row ``comparator_offset`` (3 sigma of 30 samples at
       tt, at most 6 mV). ``make corners`` runs trim with 100 samples at tt and 30 at ss and ff.
   * - 15
     - Trim range. The search ended at codes 2 and 59 at ss and ff, so a reference 3 % off nominal
       landed on code 0 or 63.
     - Breaks trim for a real resistor
     - Bank base 0.705 Mohm and LSB 13.5 kohm, half-LSB segment 6.75 kohm.
     - Rows ``trim_low_reference`` and ``trim_high_reference`` (0.97 and 1.03 Mohm) at every corner.
   * - 16
     - Supply order. With both supplies ramped together the trim bench and the channel's ramp stopped
       at node iref while the level shifters' outputs were undefined.
     - Stalls start-up
     - Each level shifter has a keeper on the vdd side that holds its output low while its input is
       low, with or without vddd.
     - Rows ``trim_analog_first``, ``trim_supplies_together``, ``startup_analog_first`` and
       ``startup_supplies_together`` at every corner, besides ``trim`` and ``startup`` with vddd first.
   * - 17
     - The channel's small-signal operating point failed at cold crossings and a mismatch sample, and
       the transient fallback once landed in a false state.
     - Leaves noise and gain unmeasured
     - The small-signal decks tie each summing node to its output with a 1e24 H inductor and shunt every
       node with 1e16 ohm, and accept no transient fallback. The shunt's noise is stated in the
       channel bench and in the note on the channel's operating point.
     - Bench ``channel`` fails when its operating point lies more than 20 mV differential or 50 mV
       common mode from the outputs' mean over the tone's last periods. ``make corners`` and its
       crossing runs.
   * - 18
     - The filter op-amp's second operating point (item 10).
     - Can stall the channel
     - The output bleed of item 10, in the schematic before drawing.
     - Row ``opamp_rail``.
   * - 19
     - The input amplifier's common-mode sense was linear to about 0.2 V a side, so at 150 mVpp the
       output common mode fell by 0.27 V and THD reached -60 dB near 128 mVpp at ss.
     - Narrows the artifact range
     - Each output is compared with vcm by a pMOS pair degenerated by 4.76 Mohm of rhigh at 0.25 uA a
       tail, linear to about 1 V a side.
     - Bench ``lna_swing``: rows ``lna_full_scale`` (THD crossing -60 dB at 150 mVpp or more) and
       ``lna_cm_shift`` (common-mode shift at 40 mVpp at most 20 mV), at every corner.
   * - 20
     - The input amplifier's sinks added about as much noise as its input pair and kept 103 to 114 mV of
       saturation margin.
     - Costs noise margin
     - Fixed sinks of 14 fingers of 1u/16u and common-mode sinks of 5 fingers of 1u/12u, with 200 and
       253 mV of margin at ss.
     - The channel bench's noise log by element at every corner, and row ``noise``.
   * - 21
     - CMRR under mismatch: two of ten samples below 70 dB, worst 65.1 dB.
     - Misses the stretch row
     - The samples rerun with one block's mismatch at a time put the conversion in the input
       amplifier's pair. The pair is 400u/0.9u, the same area as before.
     - Row ``cmrr`` over 10 samples, and 30 samples in ``make corners``.
   * - 22
     - The loop benches opened their loops inside private subcircuits, so the drawn op-amp would not
       be the cell that ``filter_loop`` measures.
     - Phase margins not extracted
     - ``filter_opamp`` takes pins cm1, cm1g, cm2 and cm2g and ``lna_ota`` pins cm and cmg, which
       their parents join.
     - ``filter_loop`` and ``lna_loop`` open the loops at the listed cells' pins, and ``filter_loop``
       simulates the extracted op-amp.
   * - 23
     - Into a sampling ADC load (2 pF through a kit transmission gate, 10 us of track at 30 kS/s, reset
       to vcm) the output was kicked by about 0.26 V and still 0.86 mV off at the end of the track,
       and the samples' THD was -70.4 dB against -118 dB into the plain 2 pF.
     - Hides a linearity fault from every row
     - The kick's charge flows through R2 and R3 into C1 while the output is away, and C1 relaxes
       only with the filter's own poles. The pull-up, a 6 uA current source, was the slow side. The
       output stage now carries 14 uA a side (drivers 56u/1u, loads 75u/1u), still class A.
     - Bench ``adc_load`` at every corner: rows ``adc_thd`` (samples' THD at most -70 dB) and
       ``adc_settle`` (error against the plain load at most 0.5 mV), on the extracted op-amp.
   * - 24
     - An LFP setting made by banks 3.75 times longer scales the rhigh's own capacitance with them,
       which leaves the cutoff at 2.09 to 2.11 kHz with no trim error and loads the spike setting.
     - Breaks the LFP cutoff at typical
     - C1 and C2 are switched to 3.75 times by transmission gates on their quieter plates, with every
       switched-out plate held. The banks and the code are shared by both settings.
     - Bench ``lfp``: row ``lfp_cutoff_typical`` at tt, ``lfp_gain``, ``lfp_thd`` and ``lfp_switch``
       at every corner. ``filter_loop`` takes the worst of codes 0 and 63 in both settings. The spike
       rows run in the same job.
   * - 25
     - In the LFP band (1 Hz to 2 kHz) the pseudo-resistors' noise current and the off settle switch's
       junction made 7.2 to 7.4 uVrms at ff, 70 C against 8, and the model has no 1/f² term.
     - Thin LFP noise margin, wrong model figure
     - Pseudo-resistor elements 0.5u/3u (were 0.5u/2u) and an nMOS settle switch alone, which lower
       the ff noise to 6.3 uVrms. The model's LFP terms are open.
     - Rows ``lfp_noise`` at every corner and ``highpass_hot`` (at most 0.7 Hz at ff). Rows
       ``model_lfp_dr`` and ``model_lfp_noise`` are open and listed as pending.
   * - 26
     - The comparator's and the two-Cin planted faults edit schematics that will stop being simulated
       once those blocks are drawn.
     - Breaks the fault checks once drawn
     - The comparator's fault moved, before its layout key landed, to the comparator's instance in cal,
       which stays schematic: rep and refs swapped. The two-Cin fault stays in lna.spice, because the
       capacitor arrays are not drawn; it moves to the R2 banks at scale 7 before their layout key.
       Each drawn cell carries an electrical layout fault of its own that LVS refuses.
     - The ``[[fault]]`` entries of the channel's configuration, which signoff reruns at tt, ss and ff
       in each CI run: the swapped rep and refs fail ``trim_rounding`` (codes 63, 63 and 0 against
       22, 3 and 57 in a patched copy). The layout faults of ``signoff/filter_opamp.toml``,
       ``signoff/lna_ota.toml`` and ``signoff/comparator.toml``, each refused by LVS.
   * - 27
     - At six 0 C corners of the grid the small-signal solve ended in NaN. The 1e16 ohm shunt left
       leakage-held nodes near 1e-16 S, below the sparse solver's pivot threshold. Node iref was only
       the first node that ngspice names.
     - Leaves gain, cutoff and noise unmeasured
     - Every node is shunted with 1e14 ohm. The noise moves by less than 0.1 % at tt and ss.
     - The channel bench at tt/wcs 3.0 V, ss/wcs 3.6 V and sf/bcs 3.0 V at 0 C solves by plain Newton
       (note on the channel's operating point). The whole grid in both settings and the pins under
       mismatch are open.
   * - 28
     - The input amplifier's common-mode loop gain is about 6, so its static output common-mode error
       reaches -52 mV at ss and +42 mV at ff.
     - Thins the swing and artifact margin
     - Both sides of each sense pair act: the output-side currents are mirrored and taken from the
       vcm side, so only a fixed 2 uA reaches the diode that the common-mode sinks copy 5:2. The
       sense runs at 2 uA a tail, and the sinks stay 12 um long for their noise, with about 120 fF
       across each sense resistor for phase. The loop gain is 44 to 79 and the error at most 2.5 mV.
       A first repair at 1 uA a tail was withdrawn because two CMRR mismatch samples then took 25
       minutes for their operating point. The CMRR bench now solves its operating point with the
       amplifier's outputs and vcm tied to half the supply and starts its free solves from that
       state (note on the input amplifier's common-mode loop).
     - Row ``lna_cm_error`` (bench ``lna_loop``, ``cm_error_mv``, at most 10 mV at tt, ss and ff).
       Rows ``pm_lna_cm``, ``lna_full_scale`` and ``lna_cm_shift`` on the same sizes, and bench
       ``cmrr`` at ten samples at tt in 52 CPU-seconds a sample on average.
   * - 29
     - The comparator's cascode xmc1 sits 35 mV inside triode at the trip point at ss.
     - Thins preamplifier gain and kickback isolation at ss
     - Cascodes of 1u/4u, which lift their sources, and loads of 1.83 Mohm instead of 2 Mohm. The
       margin at the trip point is 0.120 V at ss, 0.418 V at tt and 0.695 V at ff (note on the
       comparator's cascodes); a longer cascode alone reached only 5 mV at ss.
     - Bench ``comparator`` with ``--at margins=1`` and ``--schematic`` prints each cascode's margin at
       the trip point. Rows ``preamp_gain``, ``kickback`` and ``comparator_offset`` on the extracted cell
       with its fingers merged (its layout key in the channel's configuration), and row
       ``cell_preamp_gain`` of ``signoff/comparator.toml`` on Magic's own extraction.
   * - 30
     - The model's noise agreement is partly circular: the input amplifier is fitted from probes inside
       the channel's deck, the noise gain cancels in the fit, and the filter's noise is its deck's raw
       curve.
     - Weakens model_noise as evidence
     - Open.
     - Row ``model_noise``, and a circuit fault that moves it, to come with the repair.
   * - 31
     - The datasheet's input level for -60 dB of THD extrapolates the model's cubic to outputs of tens
       of volts. The input amplifier alone crosses -60 dB at about 255 mVpp.
     - A false datasheet figure
     - Open.
     - A row comparing the model's THD with the transistors above the floor, to come with the repair.
   * - 32
     - The flow sets its density markers apart by whole rule category, which also drops the
       maximum-density bounds, and its fill step wrote no fill.
     - An unstated exception
     - Open.
     - Bench ``flow``, to print the maximum densities beside the markers.
   * - 33
     - opamp_noise took its operating point from ngspice's transient fallback.
     - A row taken from an unverified DC state
     - The deck shunts every node with 1e14 ohm, lowers the sparse solver's pivot threshold to
       1e-18 and sets stage 1 and the outputs near their operating point. Gmin and source stepping
       and the transient operating point are turned off (item 38).
     - Row ``opamp_noise`` of the op-amp's own configuration at tt, ss and ff, whose deck prints a
       failing figure when Newton finds no operating point.
   * - 34
     - Comments with false or stale figures in lna_ota.spice and filter_opamp.spice.
     - Misleads the next designer
     - Every comment of lna_ota.spice and filter_opamp.spice was read against the records. The figures
       that were false or move with the corner (4.3 Mohm, 73 dB, 45 mV, the sinks' noise shares, the
       0.55 V across the sinks, the gbw, the sense against stage 1's output resistance) were removed
       or rewritten as reasons. The comparator's cascode comment was corrected with item 29.
     - A reading of the comments of spice/lna_ota.spice, spice/filter_opamp.spice and
       spice/comparator.spice against the sign-off records of this release.
   * - 35
     - The drawn op-amp coupled its halves to different neighbours (o1p to tail1 16.8 fF against 3.9 fF,
       o1n to sense2 10.1 fF against 0.5 fF, outn to vdd 9.6 fF against 1.9 fF), and the halves of each
       sense resistor were about 100 um apart.
     - Costs CMRR margin
     - Sense resistor halves interleaved segment by segment, twin trunks mirrored between vss trunks, and
       twin tracks side by side between supply tracks. No twin pair now differs by more than 0.36 fF.
     - ``make couplings`` on the extracted cell (0.36 fF, o1p and o1n to vss), ``filter_loop`` and
       ``cmrr`` on the extracted cell.
   * - 36
     - Row ``lfp_switch`` could not fail as stimulated. The bench changed the setting with the inputs at
       rest, so nothing departed. Under a 40 mVpp 100 Hz tone changed at an output peak, spike to LFP
       steps the differential output by about 0.55 V, because the C2 extension, shorted to the output in
       the spike setting, holds 0 V and takes its share of the output's charge at once.
     - A row that earns nothing
     - The switched-out C2 extension is held at vcm through a second gate instead of shorted to the
       output, so it already carries the output's voltage when it is switched in. At tt the change to
       LFP then departs 0.92 mV (555 mV with the short, back within 20 mV after 428 us), at a cost of
       12 degrees of differential phase margin (107.9 to 95.8) and with the sampler's settling error
       falling from 0.30 to 0.13 mV.
     - Bench ``lfp`` changes the setting under the tone at an output peak in each direction and compares
       each with a run held in the target setting from the start (row ``lfp_switch``, worse direction,
       at every corner). Known-answer tests of the comparison in ``tests/test_settling.py``.
   * - 37
     - Rows ``dynamic_range``, ``model_noise`` and ``model_gain`` and the two-Cin fault stood in the
       pending list, because the model bench stopped when no three steps of the filter's HD3 ladder
       followed the cube at ff. The filter's own fifth-order term steepens the top of its ladder and the
       transient's step-dependent residue near -140 dB flattens the bottom, so no window fits with any
       solver. None of the three rows reads the cubic terms.
     - A gate eased
     - Where no window follows the cube, the block's term is an upper bound, the largest HD3/A² over
       every step clear of the linear stand-in's floor up to full scale, flagged in the model's
       parameters and in ``make sweeps``. No lowest step is taken as a floor. The noise, gain and
       dynamic-range figures are printed ahead of the distortion fits. The filter's tones run on KLU
       again, on a ladder cut to 28, 40, 56 and 100 mVpp, which took the bench at tt from 85 to
       5 CPU-minutes. A window with a step more than 1 dB off its fitted cube is no fit, because at tt
       three steps of KLU's residue once passed for a cube.
     - Bench ``model`` at tt, ss and ff (rows ``dynamic_range``, ``model_noise``, ``model_gain``), the
       fault ``lna_two_cin_units_left_out`` caught by ``model_gain``, and the bound rule's known-answer
       tests in ``tests/test_model.py``.
   * - 38
     - Checks that could not be rerun. Item 35's coupling sums came from a script outside the project,
       item 33 relied on the absence of a sign-off note, and items 26 and 28 to 34 named no test.
     - Checks that can't be rerun
     - ``mairo/couplings.py`` (``make couplings``) sums the extracted op-amp's couplings by twin nets
       and prints the largest difference between twins. opamp_noise and opamp_rail turn off gmin
       stepping, source stepping and the transient operating point, start from node sets that let
       Newton converge at every start, and print a failing figure when the analysis has no result.
       Before this, opamp_rail at ss lost its rail clamp in the transient fallback, so two of its three
       starts did not test recovery.
     - ``mairo/couplings.py`` on the extracted op-amp (note on the op-amp layout's symmetry); benches
       ``opamp_noise`` and ``opamp_rail`` at every corner; this table.
   * - 39
     - The datasheet printed the channel's input level at -60 dB of THD from the model's cubic (item 31)
       and credited the redrawn op-amp's DRC and LVS to a run of the previous layout.
     - A false datasheet figure
     - The figure is dropped until item 31's repair, and ``make record`` copies the op-amp's DRC, LVS
       and extraction verdicts from the same sign-off run as its values, which the datasheet cites.
     - ``make record`` and ``make datasheet`` after the release's sign-off run.
   * - 40
     - The drawn input amplifier OTA couples its fold nodes and outputs unequally: on its first
       drawing foldn to vss 60.1 fF against foldp to vss 26.1 fF, foldp to nref 16.9 fF against
       foldn to nref 2.0 fF, outn to vdd 8.0 fF against outp to vdd 2.3 fF, summed from the merged
       netlist by a one-off script.
     - May cost CMRR margin
     - Open. The fold nodes' tracks are to be mirrored like the op-amp's twin tracks (item 35), and
       mairo/couplings.py is to learn the OTA's twin nets.
     - Bench ``cmrr`` on the extracted cell, ten samples at tt (stretch row ``cmrr``, at least 70 dB).
       On the first drawing its lowest sample was 68.63 dB against 70.36 dB on the schematic, and in
       CI f98c36e, with the redrawn OTA and the drawn comparator, 69.85 dB. The netlists draw
       different samples, so they compare in distribution only (note on CMRR with the drawn cells
       extracted, which also records a longer input pair that did worse).
   * - 41
     - In the spike setting the switched-out C2 extensions drove vcm, the common-mode loops' reference:
       32 to 40 degrees in the channel.
     - Breaks pm_filter_cm1 and pm_filter_cm2
     - Extensions held at c2hold, 2 Mohm to vcm.
     - ``filter_loop`` in the channel as built.
   * - 42
     - With the filter as its load, the input amplifier's common-mode loop crossed over near 4.5 MHz:
       48.7 degrees at ff.
     - Breaks pm_lna_cm
     - 0.8 pF on each OTA output; vss shields the pair's gate tracks.
     - ``lna_loop`` in the channel as built.

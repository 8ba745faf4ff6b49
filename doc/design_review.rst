Design review
=============

The plan was reviewed before design work by reading and hand calculation (items 1 to 8), the plan for
corners, layout, model, controller and faults again after the first cut (items 9 to 13), and the first
cut was then run outside CI at other clocks, references, supply orders, crossings and mismatch samples
(items 14 to 22). Each fault is kept below with the test or run that covers it.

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
     - Each output is compared with vcm by a pMOS pair degenerated by about 4.3 Mohm of rhigh,
       linear to about 1 V a side.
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

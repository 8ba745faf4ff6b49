Design review
=============

The plan was reviewed before design work by reading and hand calculation, and the faults found are kept
below with the test or run that covers each. Rows whose covering part is not built yet name that part,
and the part stands in ``signoff/pending``.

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
       nearest code (row ``trim_rounding`` at every corner). The controller's own bench with a ladder model
       at fractional positions comes with that bench.
   * - 3
     - The model divided the filter's output noise by the input amplifier's gain only, so the filter's own
       gain of 2 stayed in and the model read 1.3 to 2.1 dB high.
     - Breaks model_noise
     - Each block's noise is referred point by point through the transfers ahead of it, on the channel's
       .noise grid.
     - The model and its known-answer test (noiseless input amplifier, flat 400 nV/rtHz at the filter
       input, 1.70 uVrms). Not built yet; listed in ``signoff/pending``.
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
     - Third-order terms from short 1 kHz transients of the loaded blocks at 10, 40 and 80 mVpp.
     - ``make sweeps`` against the channel's THD at tt. Not built yet; listed with the model.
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

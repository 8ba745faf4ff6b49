# MAIRO

MAIRO is one neural-recording front-end channel for IHP SG13G2, delivered as IP for a head-worn
closed-loop neurostimulator chip. A capacitively coupled input amplifier (26 dB) drives a
second-order active-RC multiple-feedback Butterworth low-pass filter (6 dB, 7.5 kHz), which
drives the 2 pF inputs of an on-chip ADC. A bias block mirrors a 1 uA reference into every
block, and a calibration block trims the filter's rhigh banks against an off-chip 1 Mohm
resistor under a SystemVerilog controller, then switches its currents off. Every analog device
is an sg13_hv transistor, rhigh or cap_cmim at 3.3 V, and the controller runs at 1.2 V.

```
                ┌────────────────────────┐      ┌────────────────────────────┐
 inp ── 10 kΩ ──┤ LNA, 26 dB             │      │ FILTER, 6 dB, 7.5 kHz      ├── outp ── 2 pF
                │ Cin/Cf = 20, pseudo-R  ├──────┤ MFB of rhigh banks and     │
 inn ── 10 kΩ ──┤ folded-cascode OTA     ├──────┤ cap_cmim, two-stage op-amp ├── outn ── 2 pF
                └───────────▲────────────┘      └─────────────▲──────────────┘
                            │ settle                          │ code[5:0]
 iref 1 uA ──► BIAS ──► currents and vcm to every block
 rext 1 MΩ ──► CAL: replica bank, 2 x 1 uA, clocked comparator, level shifters
                            ▲ cmp, code, cal_en, strobe, settle
 clk, rst_n ─► CONTROLLER (rtl/cal_ctrl.sv, 1.2 V)
```

## Results at typical

All figures are from the schematic (no block is drawn yet), at tt, 3.3 V and 27 C, made by
`signoff run signoff/mairo.toml`. The channel figures come from its channel bench, which
calibrates with the controller acting, applies a 40 mVpp differential 1 kHz tone after done
and then runs .ac and .noise with the code it found.

| Figure | Bench | Typical | Worst of tt, ss, ff | Limit |
|---|---|---|---|---|
| Gain at 1 kHz | channel | 31.79 dB | 31.75 dB | 31 to 33 dB |
| Cutoff (-3 dB) | channel | 7.567 kHz | typical only | 7.125 to 7.875 kHz |
| THD, 40 mVpp at 1 kHz | channel | -109.1 dB | -99.3 dB | -60 dB |
| Input-referred noise, 300 Hz to 7.5 kHz | channel | 4.41 uVrms | 4.79 uVrms | 8 uVrms |
| Supply current after calibration | channel | 51.0 uA | typical only | 90 uA |
| Code found | channel | 22 | 2 at ss, 59 at ff | |
| Trim error under mismatch | trim | 0.95 % (worst of 10 samples) | 1.17 % | 3 % |
| Phase margin, input amplifier | lna_loop | 117 deg | 112 deg | 50 deg |
| Phase margin, input amplifier CM loop | lna_loop | 80.4 deg | 79.9 deg | 50 deg |
| Phase margin, filter op-amp | filter_loop | 89.5 deg | 78.9 deg | 50 deg |
| Phase margin, filter stage-1 CM loop | filter_loop | 69.1 deg | 69.1 deg | 50 deg |
| Phase margin, filter output CM loop | filter_loop | 86.6 deg | 86.3 deg | 50 deg |
| Start-up, supply at 90 % to settled | startup | 427 us | 427 us | 1000 us |
| Comparator kickback (project row) | comparator | 0.065 mV | 0.070 mV | 1 mV |
| CMRR at 1 kHz under mismatch (stretch) | cmrr | 65.1 to 93.0 (10 samples) dB | tt only | 70 dB |

THD figures below about -90 dB are at the level of the transient's own accuracy (reltol of 1e-4,
steps of at most 0.5 us), so they show only that the distortion is far below the limit. The
input amplifier's high-pass corner is 0.48 Hz at ff and 70 C (lna_ac), well below 30 Hz.

The dynamic-range and model rows wait for the model, and the controller's own bench and flow
are not built yet. Every open item, with its reason, is listed in `signoff/pending`, which
`make check` prints.

## Running it

The project needs `signoff` (the sign-off command, at /usr/local/bin), ngspice 45 with the
XSPICE code models and Icarus Verilog 13 for d_cosim, the IHP SG13G2 kit under `$PDK_ROOT`,
GNU make and Python 3 with NumPy and pytest. `.ci/run` installs the Debian and Python packages
and then calls `make check`.

```
make typical     # the channel bench at tt: calibrates, takes the 1 kHz tone, prints gain, cutoff and THD
make check       # measurement tests, then signoff run on every configuration, then signoff/pending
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
150 kHz. The 1.2 V supply must be up before the 3.3 V supply rises.

| Port | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | electrode | differential input, capacitively coupled |
| outp, outn | out | vdd/2 ± 0.4 V | to the ADC, 2 pF a side |
| iref | in | 1 uA into the pin | bias reference |
| rext | analog | about 1 V | off-chip 1 Mohm to vss, at most 20 pF in total |
| clk, rst_n | in | vddd | calibration clock (100 to 150 kHz) and reset |
| vdd, vddd, vss | supply | 3.3 V, 1.2 V, 0 V | |

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, lna_ota, lna, filter_opamp, rbank, filter, comparator, level_shift, cal, cal_ctrl (d_cosim wrapper), channel |
| rtl/ | the calibration controller and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks, and the channel and cmrr command benches; filter_ac and cal_dc are block decks for design work, which no row reads |
| mairo/ | THD and noise-integration code used by the benches |
| tests/ | known-answer tests of that code |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design-review table and notes on design failures |

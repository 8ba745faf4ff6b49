#!/usr/bin/env python3
"""make datasheet: doc/datasheet.md from the recorded sign-off values (doc/records), the model's
fitted parameters (sweeps/model), the tables of make corners and make sweeps, and the drawn cells."""

import csv
import functools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mairo.area import footprint, read  # noqa: E402
from mairo.model import Model  # noqa: E402

RECORDS = ROOT / "doc" / "records"
OUTPUT = ROOT / "doc" / "datasheet.md"
GDS = ROOT / "build" / "gds"
CORNERS = ("tt", "ss", "ff")

# the drawn cells that each bench holds; a cell with a layout key in the channel's
# configuration is simulated from its extracted netlist, every other block from its schematic
CHANNEL = ("lna_ota", "filter_opamp", "comparator")
HELD = {"channel": CHANNEL, "cmrr": CHANNEL, "model": CHANNEL, "startup": CHANNEL, "lfp": CHANNEL,
        "adc_load": CHANNEL, "trim": ("comparator",), "comparator": ("comparator",),
        "lna_loop": CHANNEL, "lna_ac": ("lna_ota",), "lna_swing": ("lna_ota",),
        "filter_loop": CHANNEL, "opamp_rail": ("filter_opamp",)}
BENCH = {"gain": "channel", "cutoff_typical": "channel", "thd": "channel", "noise": "channel",
         "supply_current": "channel", "trim": "trim", "trim_low_reference": "trim", "trim_high_reference": "trim",
         "trim_fast_clock": "trim", "pm_lna": "lna_loop", "pm_lna_cm": "lna_loop", "pm_filter": "filter_loop",
         "pm_filter_cm1": "filter_loop", "pm_filter_cm2": "filter_loop", "startup": "startup",
         "startup_analog_first": "startup", "startup_supplies_together": "startup", "cmrr": "cmrr",
         "highpass": "lna_ac", "lna_full_scale": "lna_swing", "kickback": "comparator", "logic": "logic",
         "slack_slow": "flow", "slack_fast": "flow", "route": "flow", "dynamic_range": "model",
         "model_noise": "model", "model_gain": "model"}


class DatasheetError(RuntimeError):
    pass


def recorded(file_name):
    """The entries of a file that make record wrote, and the sign-off run that its first line names."""
    path = RECORDS / file_name
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"no record of the sign-off run: {error}; run make signoff, then make record") from None
    origin = lines[0].lstrip("# ") if lines and lines[0].startswith("#") else "a run not named"
    return list(csv.DictReader(line for line in lines if not line.startswith("#"))), origin


def records(name):
    """Row name to [(where, value)] from a copy of a sign-off run's values, and the run it names."""
    entries, origin = recorded(f"{name}_values.csv")
    rows = {}
    for entry in entries:
        try:
            rows.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{name}_values.csv: garbled entry {entry}") from None
    return rows, origin


def drawn_checks(name):
    """The DRC, LVS and extraction verdicts of a sign-off run, as one sentence, and the run it names."""
    entries, origin = recorded(f"{name}_checks.csv")
    found = {}
    for entry in entries:
        if not entry.get("check") or not entry.get("status") or entry.get("text") is None:
            raise DatasheetError(f"{name}_checks.csv: garbled entry {entry}")
        found[entry["check"]] = (entry["status"], entry["text"])
    missing = [check for check in ("drc", "lvs", "pex") if check not in found]
    if missing:
        raise DatasheetError(f"{name}_checks.csv has no {', '.join(missing)}")
    failed = [check for check, (status, _) in found.items() if status != "pass"]
    if failed:
        raise DatasheetError(f"{name}_checks.csv: {', '.join(failed)} did not pass")
    return f"DRC {found['drc'][1]}, LVS {found['lvs'][1]}", origin


def pick(rows, name, worst, corner=None):
    """The typical figure of a row, or its worst over every corner, sample and setting."""
    entries = rows.get(name)
    if not entries:
        raise DatasheetError(f"the record has no row {name}")
    if corner:
        chosen = [value for where, value in entries if where == corner]
        if not chosen:
            raise DatasheetError(f"the record has no {name} at {corner}")
        return chosen[0]
    return worst(value for _, value in entries)


def source(row):
    bench = BENCH[row]
    if bench == "logic":
        return "logic, RTL in Icarus"
    if bench == "flow":
        return "flow, routed layout"
    extracted = [cell for cell in HELD.get(bench, ()) if cell in layout_keys()]
    netlist = f"{', '.join(extracted)} extracted" if extracted else "schematic"
    if bench == "model":
        return f"model, fitted to block runs ({netlist})"
    return f"{bench}, {netlist}"


def table_value(text, pattern):
    found = re.search(pattern, text)
    return found.groups() if found else None


def models():
    found = {}
    for corner in CORNERS:
        path = ROOT / "sweeps" / "model" / f"{corner}.json"
        if not path.exists():
            raise DatasheetError(f"{path} is missing: run make sweeps")
        found[corner] = Model.read(path)
    return found


DRAWN = (("filter_opamp", "filter op-amp"), ("lna_ota", "input amplifier's OTA"), ("comparator", "comparator"))


def drawn_sentence(cell, title):
    """A drawn cell's size from its GDS and its DRC and LVS from its own sign-off record."""
    checks, origin = drawn_checks(cell)
    width, height = drawn_area(cell)
    return (f"The drawn {title} measures {width:.1f} by {height:.1f} um ({width * height:,.0f} um²), from its GDS, "
            f"and passes DRC, LVS and extraction in its own sign-off ({checks}; {origin}).")


@functools.cache
def layout_keys():
    """The cells that the channel's configuration simulates from their extracted layout."""
    import tomllib
    with (ROOT / "signoff" / "mairo.toml").open("rb") as stream:
        config = tomllib.load(stream)
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def drawn_area(cell):
    """Width and height in um of a drawn cell's top-cell box in build/gds."""
    gds = GDS / f"{cell}.gds"
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the klayout Python module is needed for the drawn area") from None
    if not gds.exists():
        raise DatasheetError(f"{gds} is missing: run make gds")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def corner_grid():
    """Ranges of the channel grid of make corners, or None while it has not run."""
    path = ROOT / "sweeps" / "channel.md"
    if not path.exists():
        return None
    text = path.read_text()
    rows = [line.split("|")[1:-1] for line in text.splitlines() if line.startswith("| ") and "_" in line.split("|")[1]]
    figures = {"gain_db": [], "cutoff_khz": [], "thd_db": [], "noise_uvrms": []}
    header = [cell.strip() for cell in next(line for line in text.splitlines() if line.startswith("| Corner")).split("|")[1:-1]]
    met = 0
    for cells in rows:
        cells = [cell.strip() for cell in cells]
        met += cells[-1] == "met"
        for name in figures:
            try:
                figures[name].append(float(cells[header.index(name)]))
            except ValueError:
                pass
    runs = re.search(r"(This part took \d+ minutes|\d+ of \d+ runs had finished after \d+ minutes)", text)
    return figures, met, len(rows), runs.group(1) if runs else "run time not stated"


def mismatch():
    text = (ROOT / "sweeps" / "mismatch.md").read_text()
    offset = table_value(text, r"offset_mv over (\d+) samples: mean ([-\d.e+]+), sigma ([\d.e+-]+)")
    trim = table_value(text, r"## trim at tt, (\d+) samples\n\n- row trim: met on the schematic: ([\d.]+) %")
    return offset, trim


def main():
    mairo, mairo_origin = records("mairo")
    opamp, opamp_origin = records("filter_opamp")
    fitted = models()
    width, height = drawn_area("filter_opamp")
    circuits = read(sorted((ROOT / "spice").glob("*.spice")))
    opamp_devices = sum(footprint(circuits, "filter_opamp").values())
    channel_devices = sum(footprint(circuits, "channel_core").values())
    factor = width * height / opamp_devices
    grid = corner_grid()
    offset, trim_samples = mismatch()
    linearity = (ROOT / "sweeps" / "linearity.md").read_text()
    agreement = table_value(linearity, r"## Against the channel\n\n(.*)")

    def typical(name):
        return pick(mairo, name, None, "tt")

    def highest(name):
        return pick(mairo, name, max)

    def lowest(name):
        return pick(mairo, name, min)

    def margins(*loops):
        """Worst phase margins, each loop under 50 deg written out as failing."""
        figures = ", ".join(f"{lowest(name):.0f}" for name, _ in loops) + " deg"
        failing = [f"the {loop} loop fails the 50 deg limit" for name, loop in loops if lowest(name) < 50]
        return figures + ("; " + ", ".join(failing) if failing else "")

    dr = {corner: model.dr_db() for corner, model in fitted.items()}
    noise_model = {corner: model.noise_vrms() * 1e6 for corner, model in fitted.items()}
    cutoff_model = {corner: model.cutoff_khz() for corner, model in fitted.items()}

    characteristics = [
        ("Gain at 1 kHz", "after calibration", f"{typical('gain'):.2f} dB",
         f"{lowest('gain'):.2f} to {highest('gain'):.2f} dB", "31 to 33 dB", source("gain")),
        ("Cutoff frequency (-3 dB)", "after calibration", f"{typical('cutoff_typical'):.3f} kHz",
         f"{min(cutoff_model.values()):.2f} to {max(cutoff_model.values()):.2f} kHz (model)",
         "7.125 to 7.875 kHz at tt", source("cutoff_typical")),
        ("THD", "40 mVpp differential, 1 kHz", f"{typical('thd'):.0f} dB", f"{highest('thd'):.0f} dB",
         "-60 dB", source("thd")),
        ("Input-referred noise", "300 Hz to 7.5 kHz, .noise", f"{typical('noise'):.2f} uVrms",
         f"{highest('noise'):.2f} uVrms", "8 uVrms", source("noise")),
        ("Dynamic range", "14.1 mVrms over the noise, 300 Hz to 7.5 kHz", f"{dr['tt']:.1f} dB",
         f"{min(dr.values()):.1f} dB", "64 dB", source("dynamic_range")),
        ("Model noise against .noise", "magnitude", f"{typical('model_noise'):.3f} dB",
         f"{highest('model_noise'):.3f} dB", "1 dB", source("model_noise")),
        ("Input amplifier alone at THD -60 dB", "1 kHz, loaded by the filter's R1",
         f"{typical('lna_full_scale'):.0f} mVpp", f"{lowest('lna_full_scale'):.0f} mVpp", "", source("lna_full_scale")),
        ("CMRR at 1 kHz", f"{len(mairo['cmrr'])} mismatch samples at tt", "",
         f"{lowest('cmrr'):.1f} dB" + (f", {sum(value < 70 for _, value in mairo['cmrr'])} of "
                                       f"{len(mairo['cmrr'])} samples below the limit" if lowest('cmrr') < 70 else ""),
         "70 dB (stretch)", source("cmrr")),
        ("Supply current", "after calibration, vdd", f"{typical('supply_current'):.1f} uA", "tt only", "90 uA",
         source("supply_current")),
        ("Start-up", "supply at 90 % to a calibrated, settled output, any supply order, rst_n released after "
         "both supplies (10 us after the later one is full)", f"{typical('startup'):.0f} us",
         f"{max(highest(name) for name in ('startup', 'startup_analog_first', 'startup_supplies_together')):.0f} us",
         "1000 us", source("startup")),
        ("Trim error", "replica against rext, 10 mismatch samples a corner", "",
         f"{highest('trim'):.2f} %", "3 %", source("trim")),
        ("Trim error", "rext at 0.97 and 1.03 Mohm", "",
         f"{max(highest('trim_low_reference'), highest('trim_high_reference')):.2f} %", "3 %",
         source("trim_low_reference")),
        ("High-pass corner", "input amplifier, loaded", f"{typical('highpass'):.2g} Hz", f"{highest('highpass'):.2g} Hz",
         "30 Hz", source("highpass")),
        ("Phase margin, input amplifier", "differential and common-mode loops, in the channel with vcm and bias "
         "from the bias block, loaded by the filter at the calibrated code, ADC tracking, both settings",
         f"{typical('pm_lna'):.0f}, {typical('pm_lna_cm'):.0f} deg",
         margins(("pm_lna", "differential"), ("pm_lna_cm", "common-mode")), "50 deg", source("pm_lna")),
        ("Phase margin, filter op-amp", "differential, stage-1 and output CM loops, in the channel with vcm and "
         "bias from the bias block, driven by the input amplifier, codes 0 and 63, both settings, ADC tracking "
         "and holding",
         f"{typical('pm_filter'):.0f}, {typical('pm_filter_cm1'):.0f}, {typical('pm_filter_cm2'):.0f} deg",
         margins(("pm_filter", "differential"), ("pm_filter_cm1", "stage-1 CM"), ("pm_filter_cm2", "output CM")),
         "50 deg", source("pm_filter")),
        ("Op-amp input noise", "1 kHz, alone in a gain of -1", f"{pick(opamp, 'opamp_noise', None, 'tt'):.1f} nV/rtHz",
         f"{pick(opamp, 'opamp_noise', max):.1f} nV/rtHz", "100 nV/rtHz", "opamp_noise, extracted op-amp alone"),
    ]

    lines = [
        "Generated by doc/datasheet.py (`make datasheet`). Do not edit by hand.", "",
        "# MAIRO neural-recording channel", "",
        "MAIRO is one neural-recording front-end channel for IHP SG13G2, for a head-worn closed-loop "
        "neurostimulator chip. A capacitively coupled input amplifier (26 dB) drives a second-order "
        "active-RC multiple-feedback Butterworth low-pass filter (6 dB, 7.5 kHz), which drives the 2 pF "
        "sampling inputs of an on-chip ADC. A static pin selects a 2 kHz local-field-potential setting "
        "with the same gain and calibration. A bias block mirrors a 1 uA reference into every block. A calibration "
        "block trims the filter's rhigh banks against an off-chip 1 Mohm resistor under a SystemVerilog "
        "controller and then switches its currents off. Every analog device is sg13_hv at 3.3 V, and the "
        "controller runs on the kit's 1.2 V standard cells.", "",
        "## Block diagram", "",
        "```",
        "                ┌────────────────────────┐      ┌────────────────────────────┐",
        " inp ── 10 kΩ ──┤ LNA, 26 dB             │      │ FILTER, 6 dB, 7.5 or 2 kHz ├── outp ── ADC",
        "                │ Cin/Cf = 20, pseudo-R  ├──────┤ MFB of rhigh banks and     │",
        " inn ── 10 kΩ ──┤ folded-cascode OTA     ├──────┤ cap_cmim, two-stage op-amp ├── outn ── ADC",
        "                └───────────▲────────────┘      └──────▲──────────────▲──────┘",
        "                            │ settle                   │ lfp          │ code[5:0]",
        " iref 1 uA ──► BIAS ──► currents and vcm to every block",
        " rext 1 MΩ ──► CAL: replica bank, 2 x 1 uA, clocked comparator, level shifters",
        "                            ▲ cmp, code, cal_en, strobe, settle",
        " clk, rst_n ─► CONTROLLER (1.2 V)",
        "```", "",
        "## Pins", "",
        "| Pin | Direction | Level | Function |",
        "|---|---|---|---|",
        "| inp, inn | input | electrode | differential input, capacitively coupled |",
        "| outp, outn | output | vdd/2 | to the ADC, 2 pF a side |",
        "| iref | input | 1 uA into the pin | bias reference |",
        "| rext | analog | about 1 V | off-chip 1 Mohm ± 3 % to vss, at most 20 pF in all |",
        "| clk | input | vddd | calibration clock, 100 to 150 kHz |",
        "| rst_n | input | vddd | reset, active low; calibration starts when it rises. It must rise after vdd and vddd "
        "are both up; released while vdd is down, calibration holds a wrong code until the next reset |",
        "| lfp | input | vddd, static | high for the 2 kHz local-field-potential setting |",
        "| vdd, vddd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | in any order, rst_n released after both |", "",
        "## Operation", "",
        "When rst_n rises the controller asserts settle and cal_en. Settle closes a switch across each "
        "feedback capacitor of the input amplifier, so its inputs reach their operating point in "
        "microseconds. Cal_en turns on two matched 1 uA currents, one into a replica of the filter's bank "
        "and one through a half-LSB rhigh segment into rext. After a wait for the rext node, a six-bit "
        "successive-approximation search keeps each trial bit while the replica's voltage is below the "
        "reference's, and the half-LSB segment makes it round to the nearest code. The code then sets "
        "every bank of the filter, the calibration currents switch off, and done rises. The code holds "
        "until the next reset, and the comparator is clocked only during the search. A signal applied "
        "before done can be frozen across the pseudo-resistors when settle opens, so the application "
        "should start its input after done.", "",
        "The supplies may come up in any order, but rst_n must rise only after vdd and vddd are both up. The "
        "replica, its currents and the comparator run on vdd: released while vdd is down, the search runs on "
        "an unpowered replica and comparator, and the code that it ends with, not the trimmed one, holds until "
        "the next reset. Every run that releases rst_n (start-up, trim and each transient of the whole "
        "channel) does so 10 us after the later supply is full; no run releases it earlier.", "",
        "| Step | Clock cycles | Outputs |",
        "|---|---|---|",
        "| wait for rext | 24 | settle, cal_en high |",
        "| search, bits 5 to 0 | 12 (two a bit) | trial code on the banks, strobe in the second cycle |",
        "| hold | 2 | final code on the replica |",
        "| release | 4 | cal_en low |",
        "| done | from cycle 42 | settle low, done high, code held |", "",
        "At the 100 kHz bench clock the sequence takes 420 us. The search finds the nearest code at 150 kHz "
        "with 20 pF on rext.", "",
        "## Electrical characteristics", "",
        "Typical is tt, 3.3 V, 27 C. The worst figure is taken over tt, ss (3.0 V, 0 C, wcs passives) "
        "and ff (3.6 V, 70 C, bcs passives) and every mismatch sample of the run. The source column names "
        "the bench and the netlist: a drawn cell with a layout key is simulated from its extracted layout, "
        "with its parallel fingers merged, and every other block from its schematic. The transistor figures come from "
        f"{mairo_origin}. The model's figures come from the fitted parameters that make sweeps recorded in "
        "sweeps/model.", "",
        "| Parameter | Conditions | Typical | Over tt, ss and ff | Limit | Source |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {' | '.join(row)} |" for row in characteristics]
    lines += [
        "",
        "THD figures below about -90 dB are below the accuracy of the channel bench's transient, so they "
        "show only that the distortion is far below the limit. The model's distortion transients run at a "
        "tighter tolerance, and at 40 mVpp and tt the two compare as follows: " + (agreement[0] if agreement else
                                                                                  "no comparison recorded") + "",
        "",
        "The channel's input level for -60 dB of THD is not stated, because the model's cubic terms are fitted "
        "well below full scale and the model does not yet clip at the output swing that the transistors show, "
        "so an extrapolation would overstate it. The input amplifier alone, loaded by the filter, crosses "
        "-60 dB at the level in the table (lna_swing, transistors).",
        "",
        "## Over corners", "",
    ]
    if grid:
        figures, met, count, runs = grid
        lines += [f"make corners ran the channel bench at {count} corners of process (tt, ss, ff, sf, fs), supply "
                  f"(3.0, 3.3, 3.6 V), temperature (0, 27, 70 C) and passives; {met} met every binding row "
                  f"(sweeps/channel.md, {runs.lower()}, schematic with the extracted op-amp).", "",
                  "| Figure | Least | Greatest |", "|---|---|---|"]
        for name, unit in (("gain_db", "dB"), ("cutoff_khz", "kHz"), ("thd_db", "dB"), ("noise_uvrms", "uVrms")):
            if figures[name]:
                lines.append(f"| {name} | {min(figures[name]):.3f} {unit} | {max(figures[name]):.3f} {unit} |")
        lines.append("")
    else:
        lines += ["The channel grid of make corners has not run, so the spread over the whole supply and "
                  "temperature range is not recorded here.", ""]
    lines += [
        "| Corner | Cutoff (kHz) | Noise (uVrms) | Dynamic range (dB) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {corner} | {cutoff_model[corner]:.3f} | {noise_model[corner]:.3f} | {dr[corner]:.1f} |"
              for corner in CORNERS]
    lines += ["", "These three rows are the model's, fitted at each corner from block simulations of the "
              "schematic with the extracted op-amp. The calibration trims resistors only, so the capacitor "
              "spread of the ss and ff corners stays in their cutoff.", ""]

    lines += ["## Output offset", ""]
    if offset:
        lines += [f"The output offset is not trimmed. Over {offset[0]} fixed-seed mismatch samples at tt its "
                  f"mean is {float(offset[1]):.2f} mV and its standard deviation {float(offset[2]):.2f} mV, "
                  "differential at the output (cmrr bench, schematic with the extracted op-amp, "
                  "sweeps/mismatch.md).", ""]
    else:
        lines += ["The output offset is not trimmed. Its statistics are not in sweeps/mismatch.md, whose "
                  "cmrr run has not been recorded.", ""]
    if trim_samples:
        lines += [f"Over {trim_samples[0]} fixed-seed samples at tt the worst trim error is {trim_samples[1]} % "
                  "(trim bench, schematic, sweeps/mismatch.md).", ""]

    lines += [
        "## Calibration controller", "",
        "| Check | Figure | Limit | Source |", "|---|---|---|---|",
        f"| Self-checking testbench and reset test, failures | {pick(mairo, 'logic', max):.0f} | 0 | {source('logic')} |",
        f"| Setup and hold slack at the slow corner, 5 % derate | {pick(mairo, 'slack_slow', min):.3f} ns | 0 ns "
        f"| {source('slack_slow')} |",
        f"| Setup and hold slack at the fast corner, 5 % derate | {pick(mairo, 'slack_fast', min):.3f} ns | 0 ns "
        f"| {source('slack_fast')} |",
        f"| Detailed-route and DRC violations | {pick(mairo, 'route', max):.0f} | 0 | {source('route')} |", "",
        "The controller is constrained at 1 MHz in its flow and runs at up to 150 kHz.", "",
        "## Area", "",
        " ".join(drawn_sentence(cell, title) for cell, title in DRAWN) + " "
        + ("The channel's benches simulate the extracted netlists of the drawn cells with their parallel "
           "fingers merged (make reduced). " if set(CHANNEL) <= layout_keys() else
           "Only the drawn cells with a layout key in the channel's configuration are simulated from their "
           "extracted netlists in the channel's benches. ") +
        f"The other blocks are not drawn. The channel's devices alone (gate, resistor and capacitor areas with "
        f"their contacts and heads) add up to {channel_devices / 1e6:.3f} mm², estimated from the schematics by "
        f"mairo/area.py. The drawn op-amp takes {factor:.1f} times its own device footprint "
        f"({opamp_devices:,.0f} um²), and the same factor gives about {channel_devices * factor / 1e6:.2f} mm² "
        "for the whole channel. Both channel figures are estimates from the devices, not from a layout.", "",
        "![Layout of the filter op-amp](filter_opamp_layout.png)", "",
        "![Layout of the input amplifier's OTA](lna_ota_layout.png)", "",
        "![Layout of the comparator](comparator_layout.png)", "",
        "## Typical curves", "",
        "The curves are the model's, at tt, ss and ff (make sweeps, sweeps/linearity.md).", "",
        "![Frequency response and THD against frequency](plots/frequency.png)", "",
        "![Input-referred noise density](plots/noise.png)", "",
        "![THD and gain against input amplitude](plots/amplitude.png)", "",
    ]
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)

"""nisla-front datasheet."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nisla import markdown, model, p1db, signoff_run, sparams, touchstone, waveform  # noqa: E402

import model_records  # noqa: E402
from nisla.constants import DESIGN  # noqa: E402
from nisla.errors import InputError, MeasurementError, SimulationError  # noqa: E402

SCRIPT = "datasheet"
CONFIGURATION = "signoff/nisla_front.toml"
LIMITS = "signoff/nisla_front.limits.toml"
CORE_CONFIGURATION = "signoff/lna_core.toml"
README = ROOT / "README.md"
CONDITIONS = ROOT / "doc" / "testmode_conditions.md"
CONDITION_COLUMNS = ("Temperature (C)", "Tone (GHz)", "Tone (dBm)", "Implied gain (dB)",
                     "S21 at 10 GHz (dB)", "S21 at the tone (dB)", "Error (dB)",
                     "Smallest difference (mV)", "lna_core")
FREQUENCY_SHARE_DB = 0.1
OUTPUT = ROOT / "doc" / "datasheet.md"
FIGURES = ROOT / "doc" / "datasheet"
CORE_PICTURE = "lna_core.png"

PORTS = ("RFIN", "RFOUT", "TEST", "TEST_EN", "DET_P", "DET_N", "REF_P", "REF_N", "VCC", "VDDL", "GND")
PORT_COLUMNS = ("Port", "Direction", "Level", "Function")
DRAWN = "lna_core"
MODEL_BENCHES = ("model",)
NF_SWEEP = "nf_band.dat"
NEEDLES = ("0nh", "1nh")
CELL_WORDS = {"extracted": "extracted by Magic from its layout", "schematic": "its schematic"}

# Agreement between a figure recomputed here and the run's own, at six printed digits
SAME_FIGURE = 2e-4

# About 640 by 400 pixels at 100 dpi
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
PALETTE_COLOURS = 128


def progress(message):
    print(f"{SCRIPT}: {message}", file=sys.stderr, flush=True)


def number(value):
    return f"{value:.4g}"


def decimals(values):
    """Format that gives the largest of the values four significant digits."""
    largest = max(abs(value) for value in values)
    if largest == 0.0 or largest < 1e-3 or largest >= 1e5:
        return "{:.3e}"
    return f"{{:.{max(0, 3 - int(np.floor(np.log10(largest))))}f}}"


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def span_text(values, places=2):
    low, high = f"{min(values):.{places}f}", f"{max(values):.{places}f}"
    return low if low == high else f"{low} to {high}"


class Run:
    """One signoff run folder with its configuration's corners and rows."""

    def __init__(self, folder, configuration, limits):
        self.folder = Path(folder)
        progress(f"reading {self.folder / 'report.json'}")
        self.report = signoff_run.read_report(self.folder)
        self.verdict = self.report["verdict"]
        progress(f"reading {self.folder / 'spec' / 'values.csv'}")
        self.values = signoff_run.read_values(self.folder)
        self.configuration = signoff_run.read_configuration(ROOT / configuration, ROOT)
        self.limits = signoff_run.read_configuration(ROOT / limits, ROOT) if limits else None
        self.corners = [corner["name"] for corner in self.configuration["corners"]]
        self.rows = {row["name"]: row for row in self.configuration["rows"]}

        # Check each value's row
        for value in self.values:
            if value.row not in self.rows:
                raise InputError(f"{self.folder}: values.csv holds row {value.row}, "
                                 f"which {configuration} does not define")
            unit = self.rows[value.row].get("unit", "")
            if value.unit != unit:
                raise InputError(f"{self.folder}: row {value.row} is in '{value.unit}' in values.csv "
                                 f"and in '{unit}' in {configuration}")
            signoff_run.corner_of(value.where, self.corners)
        self.tags = {}

    def values_of(self, row):
        return [value for value in self.values if value.row == row]

    def corner_values(self, row, corner):
        return [value.value for value in self.values_of(row)
                if signoff_run.corner_of(value.where, self.corners) == corner]

    def value_at(self, row, where):
        found = [value.value for value in self.values_of(row) if value.where == where]
        if len(found) != 1:
            raise InputError(f"{self.folder}: values.csv has {len(found)} values of {row} at '{where}'")
        return found[0]

    def tag(self, bench):
        """model, extracted or schematic, from every run of the bench."""
        if bench not in self.tags:
            if bench in MODEL_BENCHES:
                self.tags[bench] = "model"
            else:
                folders = signoff_run.bench_folders(self.folder, bench)
                self.tags[bench] = signoff_run.netlist_of(folders, DRAWN)
        return self.tags[bench]


def read_networks(folder, corners):
    """Frequency and S of the sp bench at each corner, in the order given."""
    networks = {}
    for corner in corners:
        path = Path(folder) / "spec" / "sp" / corner / "sp.s2p"
        progress(f"reading {path}")
        networks[corner] = touchstone.read_s2p(path, amplifier_band_hz=sparams.BAND_HZ)
    return networks


def plot_parameter(axis, networks, output, source, low_ghz, high_ghz, style="-", label=True):
    """One S-parameter in dB at every corner over a span, a colour a corner."""
    for index, (corner, (frequency, s)) in enumerate(networks.items()):
        span = (frequency >= low_ghz * 1e9) & (frequency <= high_ghz * 1e9)
        axis.plot(frequency[span] / 1e9, sparams.db20(s[span, output, source]), style,
                  color=f"C{index}", label=corner if label else None)


def finish(figure, run, netlist, name):
    """Name the run and the netlist on the figure, and write it."""
    figure.text(0.01, 0.01, f"run {run.folder}, {netlist} netlist", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = FIGURES / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # Store as a palette image, a third of the size
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)
    progress(f"wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB")
    return f"datasheet/{name}"


def corner_folders(run, bench):
    """The bench's run folder at each corner, in the configuration's order."""
    return {corner: signoff_run.run_folder(run.folder, bench, corner) for corner in run.corners}


def sparameter_plot(run):
    networks = read_networks(run.folder, run.corners)
    s21 = run.rows["s21"]["min"]
    s11 = run.rows["s11"]["max"]
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for axis, (low, high) in zip(axes, ((0.1, 40), (8, 12))):
        plot_parameter(axis, networks, 1, 0, low, high)
        plot_parameter(axis, networks, 0, 0, low, high, style="--", label=False)
        axis.axvspan(9, 11, color="0.92")
        axis.hlines((s21, s11), 9, 11, color="k", lw=1.0, ls=":")
        axis.set_xlim(low, high)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylim(-40, 25)
    axes[0].set_ylabel("S21 solid, S11 dashed (dB)")
    axes[0].set_title("0.1 to 40 GHz", fontsize=9)
    axes[1].set_title("8 to 12 GHz", fontsize=9)
    axes[0].legend(fontsize=7)
    netlist = run.tag("sp")
    return finish(figure, run, netlist, "sparams.png"), netlist


def noise_plot(run):
    """NF from 9 to 11 GHz at each corner, or None where the run's noise deck has no sweep."""
    folders = corner_folders(run, "noise")
    written = {corner: signoff_run.deck_writes(folder / "run.sp", NF_SWEEP)
               for corner, folder in folders.items()}
    if not any(written.values()):
        progress(f"the noise decks of {run.folder} write no {NF_SWEEP}, so the NF sweep is not plotted")
        return None, run.tag("noise")
    if not all(written.values()):
        raise InputError(f"{run.folder}: only some noise decks write {NF_SWEEP}")

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, folder) in enumerate(folders.items()):
        path = folder / NF_SWEEP
        progress(f"reading {path}")
        table = waveform.read_wrdata(path)
        frequency = waveform.column(table, "frequency", path)
        nf_db = waveform.column(table, "nf_band_db", path)

        # Check against the nf row
        at_10g = float(np.interp(10e9, frequency, nf_db))
        own = run.value_at("nf", corner)
        if abs(at_10g - own) > SAME_FIGURE * max(1.0, abs(own)):
            raise MeasurementError(f"{path}: NF at 10 GHz is {at_10g:.5g} dB, the run's nf row "
                                   f"gives {own:.5g} dB")
        axis.plot(frequency / 1e9, nf_db, color=f"C{index}", label=corner)
        axis.plot(10, own, "o", color=f"C{index}", ms=4)
    axis.axhline(run.rows["nf"]["max"], color="k", lw=0.8, ls=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    netlist = run.tag("noise")
    return finish(figure, run, netlist, "noise.png"), netlist


def p1db_settings(run):
    """Drive frequency and settling share of the p1db bench's post script."""
    return tuple(signoff_run.post_option(run.configuration, "p1db", name)
                 for name in ("--f0", "--settle-share"))


def compression_plot(run):
    """Gain against available input power at 10 GHz, each corner's P1dB marked."""
    frequency, settle_share = p1db_settings(run)
    folders = corner_folders(run, "p1db")

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, folder) in enumerate(folders.items()):
        path = folder / "p1db.dat"
        progress(f"reading {path}")
        sweep = p1db.read_sweep(path, folder / "p1db_steps.txt", frequency, settle_share)
        ip1db = p1db.input_p1db(sweep.input_dbm, sweep.gain_db)

        # Check against the ip1db row
        own = run.value_at("ip1db", corner)
        if abs(ip1db - own) > SAME_FIGURE * max(1.0, abs(own)):
            raise MeasurementError(f"{path}: P1dB is {ip1db:.5g} dBm here and {own:.5g} dBm in the "
                                   f"run (do the p1db step settings of {CONFIGURATION} match the run's?)")
        small_signal = p1db.small_signal_gain_db(sweep.input_dbm[:p1db.REFERENCE_STEPS],
                                                 sweep.gain_db[:p1db.REFERENCE_STEPS])
        axis.plot(sweep.input_dbm, sweep.gain_db, ".-", color=f"C{index}",
                  label=f"{corner}, P1dB {ip1db:.2f} dBm")
        axis.plot(ip1db, small_signal - p1db.COMPRESSION_DB, "x", color=f"C{index}", ms=9, mew=2)
    axis.axvline(run.rows["ip1db"]["min"], color="k", lw=0.8, ls=":")
    axis.set_xlabel(f"available input power at {frequency / 1e9:g} GHz (dBm)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    netlist = run.tag("p1db")
    return finish(figure, run, netlist, "compression.png"), netlist


def testmode_runs(run):
    """Every testmode run with its corner, supply, sample and post.log figures."""
    names = [f"implied_gain_{needle}_db" for needle in NEEDLES] + ["s21_10g_db", "gain_error_db"]
    records = []
    for value in run.values_of("testmode"):
        folder = signoff_run.run_folder(run.folder, "testmode", value.where)
        path = folder / "post.log"
        figures = signoff_run.require(signoff_run.read_figures(path), names, path)
        if abs(figures["gain_error_db"] - value.value) > SAME_FIGURE * max(1.0, value.value):
            raise InputError(f"{path}: gain_error_db is {figures['gain_error_db']:g}, values.csv "
                             f"gives {value.value:g}")
        corner, settings, sample = signoff_run.split_where(value.where, run.corners)
        if "vdd" not in settings:
            raise InputError(f"testmode run '{value.where}' names no vdd")
        tone = signoff_run.read_parameter(folder / "run.sp", "tone_dbm")
        words = [corner] + [f"{settings[name]:g} {unit}" for name, unit in (("temp", "C"), ("vdd", "V"))
                            if name in settings] + ([f"sample {sample}"] if sample is not None else [])
        records.append({"where": value.where, "words": ", ".join(words), "corner": corner,
                        "vdd": settings["vdd"],
                        "sample": sample, "tone_dbm": tone, **figures})
    if not records:
        raise InputError(f"{run.folder}: values.csv holds no testmode figure")

    # Check for unlisted runs
    listed = {signoff_run.run_folder(run.folder, "testmode", record["where"]) for record in records}
    extra = [folder.name for folder in signoff_run.bench_folders(run.folder, "testmode")
             if folder not in listed]
    if extra:
        raise InputError(f"{run.folder}: testmode runs {', '.join(extra)} have no value in values.csv")
    progress(f"read {len(records)} testmode runs")
    return records


def testmode_plot(run, records):
    limit = run.rows["testmode"]["max"]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    s21 = np.array([record["s21_10g_db"] for record in records])
    line = np.array([s21.min() - 0.3, s21.max() + 0.3])
    axis.fill_between(line, line - limit, line + limit, color="0.92", label=f"within {limit:g} dB")
    axis.plot(line, line, color="k", lw=0.8, label="equal to S21")
    corners = [corner for corner in run.corners if any(r["corner"] == corner for r in records)]
    for index, corner in enumerate(corners):
        chosen = [record for record in records if record["corner"] == corner]
        for needle, marker in zip(NEEDLES, ("o", "x")):
            axis.plot([record["s21_10g_db"] for record in chosen],
                      [record[f"implied_gain_{needle}_db"] for record in chosen], marker,
                      color=f"C{index}", ms=5, mfc="none" if marker == "o" else None,
                      label=f"{corner}, {needle[0]} nH needle")
    axis.set_xlim(line)
    axis.set_xlabel("S21 at 10 GHz (dB)")
    axis.set_ylabel("implied test-mode gain (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    netlist = run.tag("testmode")
    return finish(figure, run, netlist, "testmode.png"), netlist


def vddl_of(corner, source):
    """A corner's VDDL, which a row's own VCC leaves as it is."""
    vddl = corner.get("params", {}).get("vddl")
    if vddl is None:
        raise InputError(f"{source}: corner {corner.get('name', '?')} sets no vddl")
    return vddl


def corner_vddl(run):
    return {corner["name"]: vddl_of(corner, CONFIGURATION) for corner in run.configuration["corners"]}


def row_corners(row, run):
    """The corners that a row runs at; a row with samples and no corners runs at the first."""
    if "corners" in row:
        return row["corners"]
    return run.corners[:1] if "samples" in row else run.corners


def results_table(run, rows):
    """One line a row, the worst at each corner, the limit and the source."""
    lines = ["| Row | Limit | " + " | ".join(run.corners) + " | Source |",
             "|---|---|" + "---|" * len(run.corners) + "---|"]
    for row in rows:
        label = f"{row.get('about', row['name'])} ({row['name']}{', stretch' if row.get('stretch') else ''})"
        found = run.values_of(row["name"])
        bench = signoff_run.bench_of(row)
        style = decimals([value.value for value in found]) if found else None
        cells = []
        for corner in run.corners:
            values = run.corner_values(row["name"], corner)
            if values:
                value = signoff_run.worst(row, values)
                text = style.format(value)
                cells.append(text if signoff_run.meets(row, value) else f"**{text}**")
            elif corner not in row_corners(row, run):
                cells.append("n/a")
            else:
                cells.append("not measured in this run")
        source = run.tag(bench) if found or bench in MODEL_BENCHES else "not measured in this run"
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return lines


def conditions_text(row):
    """Words for a row's own corners, settings and samples."""
    parts = []
    at = row.get("at", {})
    for name, unit in (("temp", "C"), ("vdd", "V")):
        if name in at:
            values = at[name] if isinstance(at[name], list) else [at[name]]
            parts.append(" and ".join(f"{value:g}" for value in values) + f" {unit}")
    extra = [name for name in at if name not in ("temp", "vdd")]
    if extra:
        raise InputError(f"row {row['name']}: no words for the setting {', '.join(extra)}")
    text = f"at {' and at '.join(parts)}" if parts else ""
    if "samples" in row:
        text += f" with {row['samples']} mismatch samples"
    if "statistic" in row:
        text += f", judged on their {row['statistic']}"
    return text.strip()


def row_notes(run, rows):
    """Sentences for the rows that do not run at every corner as the corner table gives it."""
    notes = []
    levels = corner_vddl(run)
    for row in rows:
        if "at" in row or "samples" in row:
            corners = row_corners(row, run)
            supply = ""
            if "vdd" in row.get("at", {}):
                supply = ", with VDDL at " + listed(f"{levels[corner]:g} V on {corner}"
                                                     for corner in corners) + " whatever VCC"
            notes.append(f"The row {row['name']} runs {conditions_text(row)}, on the process and "
                         f"models of the corners {listed(corners)}{supply}, and each of its columns "
                         f"gives the worst of that corner's runs.")
        elif "corners" in row:
            notes.append(f"The row {row['name']} runs at {listed(row['corners'])} alone, and n/a "
                         f"marks the other corners.")
    return notes


def corner_table(limits):
    """The corners of the limits file as a table."""
    lines = ["| Corner | Process | VCC (V) | VDDL (V) | Temperature (C) | Resistors | Capacitors | HBT |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in limits["corners"]:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise InputError(f"{LIMITS}: corner {corner.get('name', '?')} has no {key}")
        vddl = vddl_of(corner, LIMITS)
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {vddl:g} | "
                     f"{corner['temp']:g} | {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | "
                     f"{corner.get('hbt', 'typ')} |")
    return lines


def conditions_section(limits):
    corners = limits["corners"]
    vdd = [corner["vdd"] for corner in corners]
    vddl = [vddl_of(corner, LIMITS) for corner in corners]
    temperature = [corner["temp"] for corner in corners]
    return [
        "## Operating conditions",
        "",
        f"You supply VCC from {min(vdd):g} to {max(vdd):g} V and VDDL from {min(vddl):g} to "
        f"{max(vddl):g} V, and the block holds its rows from {min(temperature):g} to "
        f"{max(temperature):g} C. RFIN is driven from 50 ohm, and RFOUT drives a 50 ohm next stage.",
        "",
        "Every figure holds with VCC held at AC ground at the block, as in every bench. Beyond a small "
        "collector decoupling capacitor in each detector, the block has no supply decoupling of its "
        "own, and Lc1 and Lout return the stages' RF current through VCC, so decouple VCC to GND right "
        "at the block with a capacitor whose impedance stays low from 0.1 to 40 GHz. Fed through a "
        "bond wire with little or no decoupling at the block, the front end is only conditionally "
        "stable (K and mu below 1) and S21 can fall below 15 dB.",
        "",
        f"Every figure below is simulated at the corners of {LIMITS}, which take the kit's typical "
        f"(typ), worst-case (wcs) or best-case (bcs) resistor, capacitor and HBT models:",
        "",
        *corner_table(limits),
    ]


def ports_section():
    progress(f"reading the Ports section of {README.name}")
    records = markdown.table(markdown.section(README, "Ports"), PORT_COLUMNS, f"{README.name}, Ports")
    named = [name.strip() for record in records for name in record["Port"].split(",")]
    missing = [port for port in PORTS if port not in named]
    if missing:
        raise InputError(f"{README.name}: the Ports table has no {', '.join(missing)}")
    lines = ["## Ports", "", "| " + " | ".join(PORT_COLUMNS) + " |", "|---|---|---|---|"]
    lines += ["| " + " | ".join(record[column] for column in PORT_COLUMNS) + " |" for record in records]
    return lines


def extracted_wiring(run, benches):
    """Wiring capacitance of the extracted core, the same in every run of the benches."""
    found = set()
    for bench in benches:
        for folder in signoff_run.bench_folders(run.folder, bench):
            found.add(round(signoff_run.wiring_capacitance(folder / "cells.spice", DRAWN), 20))
    if len(found) != 1:
        raise InputError(f"{run.folder}: the extracted {DRAWN} holds {len(found)} different wiring "
                         f"capacitances across its runs")
    return found.pop()


def netlist_note(run, benches):
    """What the tags mean, and where signoff's own table says otherwise."""
    tags = {run.tag(bench) for bench in benches}
    lines = []
    if "extracted" in tags:
        wiring = extracted_wiring(run, [bench for bench in benches if run.tag(bench) == "extracted"])
        lines.append(f"A figure tagged extracted was simulated with {DRAWN}, the drawn core with both "
                     f"stages and their bias, as the netlist that Magic extracts from its layout, which "
                     f"adds {wiring * 1e15:.0f} fF of wiring capacitance in this run. The inductors "
                     f"stay lumped models outside the core, and the blocks that are not drawn, "
                     f"test_inject and power_detector, stay schematics. The tag is read from the "
                     f"cells.spice of every run of the row's bench.")
    if "schematic" in tags:
        lines.append("A figure tagged schematic was simulated with every block as its schematic.")
    if "model" in tags:
        lines.append("A figure tagged model comes from the Verilog-A model of the two stages.")

    # Say plainly where values.csv names another netlist
    differing = {}
    for value in run.values:
        tag = run.tag(signoff_run.bench_of(run.rows[value.row]))
        if value.netlist != tag:
            differing.setdefault((value.netlist, tag), set()).add(value.row)
    for (named, tag), rows in sorted(differing.items()):
        tagged = {value.row for value in run.values
                  if run.tag(signoff_run.bench_of(run.rows[value.row])) == tag}
        which = f"every row tagged {tag} here" if rows == tagged else \
            f"the rows {', '.join(sorted(rows))}, tagged {tag} here"
        lines.append(f"Note that signoff's own table of this run (spec/values.csv and spec/table.md) "
                     f"gives {named} in its netlist column for {which}, while the cells.spice of "
                     f"each of those runs holds {DRAWN} as {CELL_WORDS.get(tag, tag)}. This datasheet "
                     f"follows cells.spice.")
    return lines


def core_section(core):
    """The drawn core's own run, its layout checks and its one row."""
    checks = core.report.get("checks", {})
    texts = []
    for check in ("drc", "lvs", "pex"):
        items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == DRAWN]
        if len(items) != 1 or "text" not in items[0] or "status" not in items[0]:
            raise InputError(f"{core.folder / 'report.json'}: no {check} item for {DRAWN}")
        status = {"pass": "passes", "fail": "fails"}.get(items[0]["status"], f"is {items[0]['status']}")
        texts.append(f"{check.upper()} {status} ({items[0]['text'].split(' in ')[0]})")
    area = core.report.get("figures", {}).get(f"{DRAWN}.area_um2")
    if area is None:
        raise InputError(f"{core.folder / 'report.json'}: no figure {DRAWN}.area_um2")
    rows = [row for row in core.rows.values() if core.values_of(row["name"])]
    if not rows:
        raise InputError(f"{core.folder}: values.csv holds no row of {CORE_CONFIGURATION}")
    sentences = []
    for row in rows:
        values = [value.value for value in core.values_of(row["name"])]
        value = signoff_run.worst(row, values)
        where = next(item.where for item in core.values_of(row["name"]) if item.value == value)
        sentences.append(f"its row {row['name']} ({row.get('about', row['name'])}) gives "
                         f"{number(value)} {row.get('unit', '')} at worst, at {where}, against "
                         f"{limit_text(row)}")
    return [
        f"The drawn core alone is judged by {CORE_CONFIGURATION} in the run in `{core.folder}`, whose "
        f"report.json gives the verdict {core.verdict}. There {', '.join(texts[:-1])} and "
        f"{texts[-1]}. The core covers {area:.0f} um2, and {' and '.join(sentences)}."
    ]


def away_text():
    """The reading away from 27 C and 10 GHz, from the records of make testmode-conditions."""
    progress(f"reading {CONDITIONS.name}")
    table = markdown.section(CONDITIONS, "Test mode away from 27 C and 10 GHz")
    rows = markdown.table(table, CONDITION_COLUMNS, CONDITIONS.name)
    try:
        rows = [{name: (float(value) if name != "lna_core" else value) for name, value in row.items()}
                for row in rows]
    except ValueError as error:
        raise InputError(f"{CONDITIONS.name}: not a number ({error})") from None
    nominal = [row for row in rows if (row["Temperature (C)"], row["Tone (GHz)"], row["Tone (dBm)"])
               == (27.0, 10.0, -10.0)]
    by_temperature = [row for row in rows if row["Tone (GHz)"] == 10.0 and row["Tone (dBm)"] == -10.0]
    by_frequency = [row for row in rows if row["Temperature (C)"] == 27.0 and row["Tone (dBm)"] == -10.0
                    and row["Tone (GHz)"] != 10.0]
    if len(nominal) != 1 or len(by_temperature) < 3 or len(by_frequency) < 2:
        raise InputError(f"{CONDITIONS.name}: needs the nominal run, two other temperatures and "
                         "two other tone frequencies")
    centre = nominal[0]["Error (dB)"]
    slope = max(abs(row["Error (dB)"] - centre) / abs(row["Tone (GHz)"] - 10.0) for row in by_frequency)
    # Hold the tolerance within the offsets that were run
    measured_mhz = min(abs(row["Tone (GHz)"] - 10.0) for row in by_frequency) * 1e3
    tolerance_mhz = min(10 * int(FREQUENCY_SHARE_DB / slope * 100), round(measured_mhz))
    moves = " and ".join(f"{row['Error (dB)'] - centre:+.2f} dB at {row['Tone (GHz)']:g} GHz"
                         for row in sorted(by_frequency, key=lambda row: row["Tone (GHz)"]))
    errors = [row["Error (dB)"] for row in by_temperature]
    netlists = sorted({row["lna_core"] for row in rows})
    return (f"Away from 27 C and 10 GHz the reading was run at tt without mismatch "
            f"({CONDITIONS.relative_to(ROOT)}, `make testmode-conditions`, {' and '.join(netlists)} core). "
            f"From {min(row['Temperature (C)'] for row in by_temperature):g} to "
            f"{max(row['Temperature (C)'] for row in by_temperature):g} C its error against S21 at "
            f"10 GHz lies between {min(errors):+.2f} and {max(errors):+.2f} dB, against {centre:+.2f} dB "
            f"at 27 C, because the ratio of two like detectors cancels most of the law's move with "
            f"temperature. The tone's frequency moves it by "
            f"{moves}, about {slope:.1f} dB per GHz, so hold the tone within {tolerance_mhz} MHz of "
            f"10 GHz to keep that share under {FREQUENCY_SHARE_DB:g} dB.")


def testmode_section(run, records):
    progress(f"reading the Test mode section of {README.name}")
    steps = markdown.numbered_list(markdown.section(README, "Test mode"), f"{README.name}, Test mode")
    tones = sorted({record["tone_dbm"] for record in records})
    limit = run.rows["testmode"]
    worst = max(records, key=lambda record: record["gain_error_db"])
    netlist = run.tag("testmode")
    levels = corner_vddl(run)

    # Summarise each corner and supply
    table = ["| Corner | VCC (V) | VDDL (V) | Runs | S21 at 10 GHz (dB) | Implied gain, 0 nH (dB) | "
             "Implied gain, 1 nH (dB) | Largest error (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    groups = {}
    for record in records:
        groups.setdefault((record["corner"], record["vdd"]), []).append(record)
    for (corner, vdd), chosen in groups.items():
        table.append(f"| {corner} | {vdd:g} | {levels[corner]:g} | {len(chosen)} | "
                     f"{span_text([record['s21_10g_db'] for record in chosen])} | "
                     f"{span_text([record['implied_gain_0nh_db'] for record in chosen])} | "
                     f"{span_text([record['implied_gain_1nh_db'] for record in chosen])} | "
                     f"{max(record['gain_error_db'] for record in chosen):.3f} |")

    picture, _ = testmode_plot(run, records)
    tone_text = " and ".join(f"{tone:g}" for tone in tones)
    return [
        "## Test mode",
        "",
        "A production tester confirms the gain with one CW source on TEST and a DC meter on the two "
        "differential outputs, with RFIN and RFOUT left uncontacted. You follow these steps, from "
        "the Test mode section of the nisla-front README:",
        "",
        *[f"{index}. {step}" for index, step in enumerate(steps, start=1)],
        "",
        "Each tap amplitude A follows from its detector's difference through the law "
        f"V1 - V0 = law_gain Vt ln I0(A/Vt) at {DESIGN.temperature_c:g} C, and the gain is "
        f"20 log10(A_out/A_ref) less ratio_db. Every die uses the same constants, law_gain of "
        f"{DESIGN.law_gain:g} and ratio_db of {DESIGN.ratio_db:g} dB (nisla/constants.py), with no "
        "trim. The specification holds the reading at 27 C.",
        "",
        away_text(),
        "",
        "Keep RFIN unconnected while you test. With RFIN also terminated in 50 ohm on a board, "
        "the coupler's current divides into one more load and the reading falls well outside "
        "the specification's accuracy. The README's Test mode section gives that case's run "
        "(`make board`), which is not part of this signoff run.",
        "",
        "### Accuracy in this run",
        "",
        f"The testmode bench of this run drove a {tone_text} dBm tone into TEST through a needle of "
        f"0 nH and then 1 nH with the same mismatch sample, and compared each implied gain with S21 "
        f"at 10 GHz of that sample, on the {netlist} netlist. It ran {len(records)} times. "
        f"The row testmode takes the larger error of the two needles, and its limit is "
        f"{limit_text(limit)}. The largest error, {worst['gain_error_db']:.3f} dB, is at "
        f"{worst['words']}. VDDL stayed at each corner's own value whatever VCC, as the table "
        f"gives, and the error grows with VDDL at the other end of its range, which this run does "
        f"not hold.",
        "",
        *table,
        "",
        f"![Implied test-mode gain against S21]({picture})",
        "",
        f"*Figure 4. Implied test-mode gain against S21 at 10 GHz for each of the {len(records)} "
        f"testmode runs and both needles, with the band of {limit['max']:g} dB. From "
        f"`{run.folder}/spec/testmode/*/post.log`, {netlist} netlist.*",
    ]


def model_fits(run):
    """The model bench's fit at each corner, checked against the run's model_s21 figures."""
    fits = {}
    for corner in run.corners:
        path = signoff_run.run_folder(run.folder, "model", corner) / "model_fit.json"
        progress(f"reading {path}")
        if not path.is_file():
            raise InputError(f"{path}: no such file")
        try:
            fit = json.loads(path.read_text())
            first, second = model.Stage(**fit["stage1"]), model.Stage(**fit["stage2"])
            figures = {name: float(fit[name]) for name in
                       ("whole_s21_db", "model_s21_db", "s21_error_db", "iip3_dbm",
                        "twotone_iip3_dbm", "iip3_error_db")}
        except (ValueError, KeyError, TypeError) as error:
            raise InputError(f"{path}: not a model fit ({error})") from None
        own = run.value_at("model_s21", corner)
        if abs(figures["s21_error_db"] - own) > SAME_FIGURE * max(1.0, own):
            raise InputError(f"{path}: s21_error_db is {figures['s21_error_db']:g}, values.csv "
                             f"gives {own:g}")
        fits[corner] = {"stages": (first, second), **figures}
    return fits


def model_plot(run, fits):
    """Model's gain curve against the transistors' stepped drive at each corner."""
    frequency, settle_share = p1db_settings(run)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, corner in enumerate(fits):
        card = signoff_run.run_folder(run.folder, "model", corner) / "model_card.sp"
        scratch = ROOT / "build" / "datasheet" / "model" / corner
        scratch.mkdir(parents=True, exist_ok=True)
        progress(f"sweeping the model of {card}")
        rows = model_records.sweep(scratch, card)
        axis.plot([row[0] for row in rows], [row[2] for row in rows], "-", color=f"C{index}",
                  label=f"{corner}, model")
        path = signoff_run.run_folder(run.folder, "p1db", corner) / "p1db.dat"
        sweep = p1db.read_sweep(path, path.parent / "p1db_steps.txt", frequency, settle_share)
        axis.plot(sweep.input_dbm, sweep.gain_db, "o", color=f"C{index}", ms=4, mfc="none",
                  label=f"{corner}, transistors")
    axis.set_xlabel(f"available input power at {frequency / 1e9:g} GHz (dBm)")
    axis.set_ylabel("gain (dB)")
    axis.set_xlim(-31, 1)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    netlist = f"model and {run.tag('p1db')}"
    return finish(figure, run, netlist, "model.png"), run.tag("p1db")


def model_section(run):
    """Markdown of the model against the transistors, placed under its heading."""
    fits = model_fits(run)
    picture, netlist = model_plot(run, fits)
    lines = [
        "models/nisla_front.va is the front end's two stages in cascade at 10 GHz, each with a "
        "gain, a noise figure, an input P1dB and a third-order term (doc/model.md). The model "
        "bench of this run fitted it at each corner from each stage alone, on the same netlists "
        f"as the rest of this run ({run.tag('p1db')}), and compared it with the whole front end. "
        "Transistor figures are tagged extracted and the rest are the model's.",
        "",
        "| Corner | S21 at 10 GHz, extracted (dB) | S21 at 10 GHz, model (dB) | Difference (dB) "
        "| IIP3, two tones, extracted (dBm) | IIP3, model (dBm) | Difference (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, fit in fits.items():
        lines.append(f"| {corner} | {fit['whole_s21_db']:.2f} | {fit['model_s21_db']:.2f} | "
                     f"{fit['s21_error_db']:.3f} | {fit['twotone_iip3_dbm']:.2f} | "
                     f"{fit['iip3_dbm']:.2f} | {fit['iip3_error_db']:.2f} |")
    lines += [
        "",
        "The fitted stages, all from the model (gain between 50 ohm, P1dB as available input "
        "power, IIP3 of the third-order term alone):",
        "",
        "| Corner | Stage | Gain (dB) | NF (dB) | Input P1dB (dBm) | IIP3 (dBm) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, fit in fits.items():
        for label, stage in zip(("1", "2"), fit["stages"]):
            lines.append(f"| {corner} | {label} | {stage.gain_db:.2f} | {stage.nf_db:.2f} | "
                         f"{stage.ip1db_dbm:.2f} | {stage.iip3_dbm:.2f} |")
    lines += [
        "",
        f"![The model against the transistors]({picture})",
        "",
        "*Figure 6. Gain against available input power at 10 GHz: lines from the compiled model "
        "fitted at each corner of this run, circles from the same run's p1db bench "
        f"({netlist} netlist). Past each stage's turning point the model holds its output.*",
        "",
        "doc/model_records.md holds the model's full power sweep and two-tone spectrum at tt, "
        "slow and fast, written by `make model-records`.",
    ]
    return "\n".join(lines)


def curves_section(run):
    sparameter_picture, sparameter_netlist = sparameter_plot(run)
    noise_picture, noise_netlist = noise_plot(run)
    compression_picture, compression_netlist = compression_plot(run)
    lines = [
        "## Curves over the corners",
        "",
        f"![S21 and S11 at every corner]({sparameter_picture})",
        "",
        f"*Figure 1. S21 (solid) and S11 (dashed) at every corner, from 0.1 to 40 GHz and from 8 to "
        f"12 GHz, with the band shaded and the limits dotted over it. From "
        f"`{run.folder}/spec/sp/*/sp.s2p`, {sparameter_netlist} netlist.*",
        "",
    ]
    if noise_picture:
        lines += [
            f"![NF from 9 to 11 GHz]({noise_picture})",
            "",
            f"*Figure 2. NF from 9 to 11 GHz at every corner, with the run's nf row at 10 GHz as dots "
            f"and the limit at 10 GHz dotted. From `{run.folder}/spec/noise/*/{NF_SWEEP}`, {noise_netlist} netlist.*",
        ]
    else:
        lines.append(f"*Figure 2, NF from 9 to 11 GHz, is not measured in this run, because the run's "
                     f"noise deck has no sweep that writes {NF_SWEEP}.*")
    lines += [
        "",
        f"![Gain against input power at 10 GHz]({compression_picture})",
        "",
        f"*Figure 3. Gain against available input power at 10 GHz at every corner, each step's gain "
        f"measured as benches/p1db_post.py does, each corner's P1dB marked with a cross and the "
        f"limit dotted. From `{run.folder}/spec/p1db/*/p1db.dat`, {compression_netlist} netlist.*",
    ]
    return lines


def write(run, core, command):
    limits = run.limits
    limit_rows = [run.rows[row["name"]] for row in limits["rows"]]
    own_rows = [row for row in run.rows.values() if row["name"] not in {r["name"] for r in limit_rows}]
    benches = sorted({signoff_run.bench_of(row) for row in run.rows.values()
                      if run.values_of(row["name"])})
    records = testmode_runs(run)
    FIGURES.mkdir(parents=True, exist_ok=True)

    lines = [
        "# nisla-front datasheet",
        "",
        f"This datasheet is generated by `{command}` (doc/datasheet.py). Its figures come from the "
        f"signoff run of {CONFIGURATION} in `{run.folder}`, whose report.json gives the verdict "
        f"{run.verdict}, and from the run of {CORE_CONFIGURATION} in `{core.folder}`, verdict "
        f"{core.verdict}. Edit the generator, not this file.",
        "",
        "nisla-front is an X-band receive front end on IHP SG13G2 whose two npn13G2 cascode stages "
        "amplify 9 to 11 GHz, the first sized for noise and input match and the second for output "
        "compression. A test mode lets a production tester confirm the gain with one CW tone on "
        "TEST and DC meters on two detector outputs, with the RF pads left uncontacted.",
        "",
        *ports_section(),
        "",
        *conditions_section(limits),
        "",
        "## Results",
        "",
        f"Each figure below is the worst over this run's simulations at that corner, against the "
        f"specification's limit from {LIMITS}. A figure in bold misses its limit, and a stretch row "
        f"gates nothing. The Source column gives the netlist that the figure was simulated on.",
        "",
        *[line for note in netlist_note(run, benches) for line in (note, "")],
        *results_table(run, limit_rows),
        "",
        *[line for note in row_notes(run, limit_rows) for line in (note, "")],
    ]
    if own_rows:
        lines += [
            f"The project holds the block to these rows of its own as well, from {CONFIGURATION}:",
            "",
            *results_table(run, own_rows),
            "",
            *[line for note in row_notes(run, own_rows) for line in (note, "")],
        ]
    lines += [
        *core_section(core),
        "",
        *curves_section(run),
        "",
        *testmode_section(run, records),
        "",
        "## The drawn core",
        "",
        f"![The drawn core]({CORE_PICTURE})",
        "",
        f"*Figure 5. The drawn {DRAWN}, written by layout/plot_core.py from the layout that "
        f"layout/lna_core.py draws. It is not made from this run.*",
        "",
        "## Model",
        "",
        model_section(run),
    ]
    OUTPUT.write_text("\n".join(lines) + "\n")
    progress(f"wrote {OUTPUT.relative_to(ROOT)}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from one signoff run.")
    parser.add_argument("--run", required=True, help=f"run folder of {CONFIGURATION}")
    parser.add_argument("--core-run", required=True, help=f"run folder of {CORE_CONFIGURATION}")
    parser.add_argument("--command", default="make datasheet", help="command named in the document")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run = Run(arguments.run, CONFIGURATION, LIMITS)
        core = Run(arguments.core_run, CORE_CONFIGURATION, None)
        write(run, core, arguments.command)
    except (InputError, MeasurementError, SimulationError, OSError) as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

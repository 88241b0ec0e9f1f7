import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

from khuta import convert, settle
from khuta.convert import CKC, CLOCK, DONE, LEVELS, conversion_windows, crossings, decode_conversions
from khuta.wrdata import Waveform, WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
CONVERT_DECK = ROOT / "benches" / "convert.sp"
DECK = "converter.sp"
LOG = "converter.log"
CODES_FILE = "transistor_codes.txt"
FIGURES_FILE = "converter_figures.txt"
CODES_DATA = "convert.dat"
CLOCKS_DATA = "clocks.dat"
PLATES_DATA = "plates.dat"
BITS = 10

# Same start-up file as the sign-off writes for its own sky130 runs. Without hsa the
# kit's models do not parse.
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

PRINTED = ["power_uw", "vddv", "vrefv", "tper", "startcycle"]
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|failed!|Unable to open input file|no such command")


class MeasureError(Exception):
    pass


# DECK AND RUN

PLATES = ("+ v(xadc.bp8h) v(xadc.bp8t) v(xadc.bp8l) v(xadc.bp7h) v(xadc.bp7l) v(xadc.bp6h) v(xadc.bp6l)"
          " v(xadc.bp5h) v(xadc.bp5l) v(xadc.bp4h) v(xadc.bp4l) v(xadc.bp3h) v(xadc.bp3l) v(xadc.bp2h)"
          " v(xadc.bp2l) v(xadc.bp1h) v(xadc.bp1l) v(xadc.bp0)\n"
          "+ v(xadc.bn8h) v(xadc.bn8t) v(xadc.bn8l) v(xadc.bn7h) v(xadc.bn7l) v(xadc.bn6h) v(xadc.bn6l)"
          " v(xadc.bn5h) v(xadc.bn5l) v(xadc.bn4h) v(xadc.bn4l) v(xadc.bn3h) v(xadc.bn3l) v(xadc.bn2h)"
          " v(xadc.bn2l) v(xadc.bn1h) v(xadc.bn1l) v(xadc.bn0)\n")


def start_cycle_line(text):
    """The convert deck's start-cycle line, whose value follows the length of the trim."""
    lines = re.findall(r"^\.param startcycle=\d+\n", text, flags=re.MULTILINE)
    if len(lines) != 1:
        raise MeasureError(f"the convert deck holds {len(lines)} start-cycle lines, one is needed")
    return lines[0]


def deck_edits(header, netlist, source_text):
    """The convert deck's lines that this run changes, each with its replacement.

    The corner's netlist holds the leaf blocks, with the drawn ones extracted, so the
    sequencer and the top level are included after it, as the convert deck does."""
    return [
        ("KHUTA convert testbench: power-up trim, then 32 DC levels across full scale\n"
         ".include $ROOT/spice/khuta_sequencer.spice\n.include $ROOT/spice/khuta_adc.spice\n",
         "KHUTA converter model bench: CALEN low, then the 32 DC levels of the convert testbench\n"
         f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
         ".include $ROOT/spice/khuta_sequencer.spice\n.include $ROOT/spice/khuta_adc.spice\n"),
        (start_cycle_line(source_text),
         "* With CALEN low, CALDONE rises on the third CLK rising edge after reset release, so\n"
         "* converting the first level at the fifth falling edge leaves a period to spare.\n"
         ".param startcycle=5\n"),
        ("VCALEN calens 0 {vdd}\n", "VCALEN calens 0 0\n"),
        ("is present through the trim.", "is present through the reset."),
        ("+ v(kvdd) v(kvref) v(ktper) v(kstart) v(xadc.ckc) v(xadc.xseq.start) v(xadc.cali)\n",
         "+ v(kvdd) v(kvref) v(ktper) v(kstart) v(xadc.ckc) v(xadc.xseq.start) v(xadc.cali)\n" + PLATES),
        ("wrdata clocks.dat v(clk) v(xadc.cali) v(xadc.xseq.start) v(xadc.ckc) v(done)\n",
         "wrdata clocks.dat v(clk) v(xadc.cali) v(xadc.xseq.start) v(xadc.ckc) v(done)\n"
         "wrdata plates.dat v(clk) v(inp) v(inn) v(vref) v(xadc.topp) v(xadc.topn) v(xadc.ckc) v(xadc.xseq.start)\n"
         + PLATES),
        ("print power_uw\n", "print power_uw\nprint vddv vrefv tper startcycle\n"),
        (".tran 1n {tstop}\n",
         "* Steps of at most 50 ps. With steps up to 1 ns the comparator decided 0.35 mV off in\n"
         "* the threshold deck, a fifth of an LSB, and the model is compared level by level.\n"
         ".tran 1n {tstop} 0 50p\n"),
    ]


def write_deck(folder, header, netlist, source=CONVERT_DECK):
    """The convert deck with CALEN low, a short start, the corner's cells and more waveforms."""
    text = source.read_text()
    for old, new in deck_edits(header, netlist, text):
        if text.count(old) != 1:
            raise MeasureError(f"{source} no longer holds exactly one {old.splitlines()[0]!r}")
        text = text.replace(old, new)
    (folder / DECK).write_text(text.replace("$ROOT", str(ROOT)))
    write_spice_init(folder)


def write_spice_init(folder):
    """The sign-off's start-up file for ngspice, which run_ngspice points ngspice at."""
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")


def run_ngspice(folder):
    """Runs the deck and returns the thread time of ngspice in seconds."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / LOG, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasureError(f"cannot run ngspice: {error.strerror}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise MeasureError(f"ngspice ended with status {result.returncode}, see {folder / LOG}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_log(text):
    """The values the deck printed, after checking the log for errors and failed measures."""
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise MeasureError(f"the converter run reports: {errors[0]}"
                           + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise MeasureError(f"the converter run printed no {' '.join(missing)}")
    return values


def read_waveform(path):
    try:
        return read_wrdata(path)
    except WaveformError as error:
        raise MeasureError(f"{path}: {error}")


# CODES

def transistor_codes(waveform, start_cycle, vdd):
    try:
        conversions, calibrated = decode_conversions(waveform, start_cycle, vdd)
    except WaveformError as error:
        raise MeasureError(str(error))
    if not calibrated:
        raise MeasureError(f"CALDONE is still low at CLK falling edge {start_cycle}")
    missing = [conversion.index for conversion in conversions if conversion.code is None]
    if missing:
        raise MeasureError(f"no DONE in conversions {' '.join(map(str, missing))}")
    figures = convert.measure(conversions, calibrated)
    return [conversion.code for conversion in conversions], figures


# TIMING
# Edges are VDD/2 crossings. The period of bit b runs from its CKC rising edge to
# that of bit b-1. Bit 0 has no next decision, so its period ends at DONE rising.
# Every delay is the longest over the conversions, and the low phase the shortest.

def timing(waveform, start_cycle, vdd, count=LEVELS):
    threshold = vdd / 2
    time = waveform.time
    try:
        windows = conversion_windows(time, waveform.column(CLOCK), threshold, start_cycle, count)
        clock_rises, _ = crossings(time, waveform.column(CKC), threshold)
        done_rises, _ = crossings(time, waveform.column(DONE), threshold)
    except WaveformError as error:
        raise MeasureError(str(error))

    starts, periods, deadlines = [], [], []
    for index, (fall, rise) in enumerate(windows):
        edges = clock_rises[(clock_rises > fall) & (clock_rises < rise)]
        if edges.size != BITS:
            raise MeasureError(f"conversion {index} holds {edges.size} comparator clock edges, {BITS} are needed")
        done = done_rises[(done_rises > edges[-1]) & (done_rises < rise)]
        if not done.size:
            raise MeasureError(f"conversion {index} has no DONE after its last comparator clock edge")
        starts.append(edges[0] - fall)
        periods.append(numpy.diff(numpy.append(edges, done[-1])))
        deadlines.append(rise - fall)

    # The low phase is rounded to 1 ps, because its two interpolated CLK edges put it
    # some tens of fs past the nominal 75 ns, which the model refuses.
    worst = numpy.max(periods, axis=0) * 1e9
    parameters = {"start_ns": float(max(starts)) * 1e9}
    for position, period in enumerate(worst):
        parameters[f"bit_period_ns_{BITS - 1 - position}"] = float(period)
    parameters["deadline_ns"] = round(float(min(deadlines)) * 1e9, 3)
    return parameters


# VREF ERROR
# The edge that follows the move of C(k) is edge 9-k of the settle reduction. The
# waveform is cut to the level conversions first, so the conversions during reset
# do not count.

def level_window(waveform, start_cycle, vdd, count=LEVELS):
    threshold = vdd / 2
    time = waveform.time
    try:
        clock = waveform.column(CLOCK)
        windows = conversion_windows(time, clock, threshold, start_cycle, count)
    except WaveformError as error:
        raise MeasureError(str(error))
    first_fall, last_rise = windows[0][0], windows[-1][1]
    clock_rises, clock_falls = crossings(time, clock, threshold)
    before = clock_rises[clock_rises < first_fall]
    after = clock_falls[clock_falls > last_rise]
    begin = (before[-1] + first_fall) / 2 if before.size else time[0]
    end = (last_rise + after[0]) / 2 if after.size else time[-1]
    rows = (time >= begin) & (time <= end)
    return Waveform(waveform.names, waveform.table[rows])


def vref_errors(waveform, start_cycle, vdd, vref, array, count=LEVELS):
    window = level_window(waveform, start_cycle, vdd, count)
    try:
        figures, edges = settle.measure(window, vdd, vref, array)
    except (WaveformError, settle.MeasureError) as error:
        raise MeasureError(str(error))
    if figures["conversions"] != count:
        raise MeasureError(f"{figures['conversions']} conversions in the level window, {count} are needed")
    if figures["count_errors"]:
        raise MeasureError("a level conversion does not hold one START and ten comparator clocks")

    parameters = {}
    for k in range(BITS - 2, -1, -1):
        errors = [edge.vref_lsb for edge in edges if edge.index == BITS - 1 - k]
        if len(errors) != count:
            raise MeasureError(f"{len(errors)} comparator edges after the move of C{k}, {count} are needed")
        parameters[f"vref_error_v_{k}"] = float(max(errors)) * settle.LSB_V
    return parameters


# WHOLE REDUCTION

def reduce(folder, netlist):
    """Parameters and the convert bench's own figures from a finished run in folder."""
    if not (folder / LOG).is_file():
        raise MeasureError(f"{folder} holds no {LOG}, so the converter was not run there")
    values = read_log((folder / LOG).read_text(errors="replace"))
    vdd, vref = values["vddv"], values["vrefv"]
    start_cycle = int(round(values["startcycle"]))
    try:
        array = settle.read_array(netlist)
    except settle.MeasureError as error:
        raise MeasureError(str(error))

    codes, figures = transistor_codes(read_waveform(folder / CODES_DATA), start_cycle, vdd)
    (folder / CODES_FILE).write_text("".join(f"{code}\n" for code in codes))

    parameters = {"power_uw": values["power_uw"]}
    parameters.update(timing(read_waveform(folder / CLOCKS_DATA), start_cycle, vdd))
    parameters.update(vref_errors(read_waveform(folder / PLATES_DATA), start_cycle, vdd, vref, array))
    for name, value in parameters.items():
        if not numpy.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return parameters, {name: figures[name] for name in ("levels_ok", "inl_max_lsb")}


def run(folder, header, netlist):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_deck(folder, header, netlist)
    thread_s = run_ngspice(folder)
    parameters, figures = reduce(folder, netlist)
    figures["thread_time_s"] = thread_s
    (folder / FIGURES_FILE).write_text(format_values(figures))
    return parameters, figures


def measure(folder: Path, header: Path, netlist: Path) -> dict[str, float]:
    parameters, _ = run(folder, header, netlist)
    return parameters


def format_values(values):
    return "".join(f"{name} = {value:.6g}\n" for name, value in values.items())


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.blocks.converter",
        description="Codes, power, timing and VREF error of the transistor converter with CALEN low "
                    "over the 32 DC levels of the convert testbench.")
    parser.add_argument("--header", type=Path, required=True, help="models, corner and parameters")
    parser.add_argument("--netlist", type=Path, required=True, help="subcircuits of the converter")
    parser.add_argument("--dir", type=Path, required=True, help="run folder")
    parser.add_argument("--reduce-only", action="store_true",
                        help="reduce the waveforms of a finished run in the folder instead of running ngspice")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.reduce_only:
            parameters, figures = reduce(arguments.dir.resolve(), arguments.netlist)
        else:
            parameters, figures = run(arguments.dir, arguments.header, arguments.netlist)
    except (MeasureError, OSError) as error:
        print(f"converter: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_values(parameters))
    sys.stderr.write(format_values(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

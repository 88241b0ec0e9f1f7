import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from khuta.convert import BITS, CALDONE, CLOCK, DATA, DONE, level_inputs
import waveforms
from waveforms import drop_column, drop_field, replace_field, swap_rows

EDGE_S = 0.1e-9
CLOCK_OFFSET_S = 5e-9
RESET_DELAY_S = 1e-9  # DONE and D clear this long after CLK rises
DATA_LEAD_S = 0.3e-9  # D settles this long before DONE rises
REGISTER_DELAY_S = 0.5e-9
START_CYCLE = 4


# CODES

def quantised(inputs, gain=1.0, bow_lsb=0.0):
    inputs = numpy.asarray(inputs, float)
    bow = bow_lsb * (1 - (inputs / inputs.max()) ** 2)
    ideal = numpy.floor(gain * 512 * inputs + 512 + bow)
    return [int(code) for code in numpy.clip(ideal, 0, 2**BITS - 1)]


def reversed_bits(code):
    return int(format(code, f"0{BITS}b")[::-1], 2)


# WAVEFORMS

class Trace(waveforms.Trace):
    edge = EDGE_S


def waveform(codes, period=100e-9, start_cycle=START_CYCLE, done_delays=None, vdd=1.8,
             caldone_at=None, register_on_rise=False, clock_inverted=False):
    """Text of a wrdata file, where a code of None is a conversion without DONE."""
    high = 0.25 * period
    rise = [CLOCK_OFFSET_S + cycle * period for cycle in range(start_cycle + len(codes) + 1)]
    fall = [at + high for at in rise]
    done_delays = done_delays or [0.4 * period] * len(codes)
    caldone_at = rise[1] + 2e-9 if caldone_at is None else caldone_at

    # Clock and calibration
    low, top = (vdd, 0.0) if clock_inverted else (0.0, vdd)
    clock = Trace(low)
    for cycle in range(start_cycle + len(codes)):
        clock.step(rise[cycle], top)
        clock.step(fall[cycle], low)
    clock.step(rise[start_cycle + len(codes)], top)
    caldone = Trace()
    caldone.step(caldone_at, vdd)

    # Conversions
    done = Trace()
    bits = [Trace() for _ in range(BITS)]
    for index, code in enumerate(codes):
        start = fall[start_cycle - 1 + index]
        end = rise[start_cycle + index]
        if code is None:
            continue
        finish = start + done_delays[index]
        pattern = format(code, f"0{BITS}b")
        update = end + REGISTER_DELAY_S if register_on_rise else finish - DATA_LEAD_S
        for trace, bit in zip(bits, pattern):
            trace.step(update, vdd if bit == "1" else 0.0)
        done.step(finish, vdd)
        done.step(end + RESET_DELAY_S, 0.0)
        if not register_on_rise:
            for trace in bits:
                trace.step(end + RESET_DELAY_S, 0.0)

    # Table
    traces = [clock, caldone, done] + bits
    stop = rise[-1] + 10e-9
    time = numpy.unique([at for trace in traces for at, _ in trace.points] + [stop])
    columns = [trace.sample(time) for trace in traces]
    names = ["time", CLOCK, CALDONE, DONE] + DATA
    lines = ["".join(f" {name:<15}" for name in names)]
    for row, at in enumerate(time):
        fields = [f"{at:.6e}"] + [f"{column[row]:.4g}" for column in columns]
        lines.append(" " + "  ".join(fields) + " ")
    return "\n".join(lines) + "\n"


# DAMAGED FILES

def cut_mid_row(text, keep=0.5):
    lines = text.splitlines()
    kept = lines[:int(len(lines) * keep)]
    partial = lines[len(kept)].split()[:5]
    return "\n".join(kept + [" " + "  ".join(partial)]) + "\n"


def cut_mid_number(text):
    # Cut "1.8" to "1." on a last field, which still reads as a number.
    lines = text.splitlines()
    for number in range(len(lines) // 2, len(lines)):
        if lines[number].split()[-1] == "1.8":
            return "\n".join(lines[:number] + [lines[number].rstrip()[:-1]])
    raise ValueError("no row ends in a high bit")


def cut_at_row(text, keep=0.5):
    lines = text.splitlines()
    return "\n".join(lines[:int(len(lines) * keep)]) + "\n"


# CASE LIST

def cases():
    inputs = level_inputs()
    ideal = quantised(inputs)
    base = waveform(ideal)
    missing_done = list(ideal)
    missing_done[9] = None
    rising_delays = [30e-9 + 1e-9 * index for index in range(len(ideal))]
    late_caldone = CLOCK_OFFSET_S + (START_CYCLE + 2) * 100e-9

    return {
        "ideal_10mhz.dat": waveform(ideal, start_cycle=64),
        "ideal_20mhz.dat": waveform(ideal, period=50e-9, done_delays=[20e-9] * len(ideal)),
        "bow_3lsb.dat": waveform(quantised(inputs, bow_lsb=3.0)),
        "gain_double.dat": waveform(quantised(inputs, gain=2.0)),
        "sign_swapped.dat": waveform(quantised(-inputs)),
        "bit_order_swapped.dat": waveform([reversed_bits(code) for code in ideal]),
        "register_on_rise.dat": waveform(ideal, register_on_rise=True),
        "clock_inverted.dat": waveform(ideal, clock_inverted=True),
        "missing_done.dat": waveform(missing_done),
        "caldone_late.dat": waveform(ideal, caldone_at=late_caldone),
        "margin_worst_last.dat": waveform(ideal, done_delays=rising_delays),
        "margin_worst_first.dat": waveform(ideal, done_delays=rising_delays[::-1]),
        "empty.dat": "",
        "header_only.dat": base.splitlines(keepends=True)[0],
        "cut_mid_row.dat": cut_mid_row(base),
        "cut_mid_number.dat": cut_mid_number(base),
        "cut_at_row.dat": cut_at_row(base),
        "garbled_field.dat": replace_field(base, 100, 4, "1.8e+0x"),
        "nan_field.dat": replace_field(base, 100, 4, "nan"),
        "short_row.dat": drop_field(base, 100),
        "time_backwards.dat": swap_rows(base, 100),
        "missing_caldone.dat": drop_column(base, 2),
    }


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()

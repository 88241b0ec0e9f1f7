import numpy


# WAVEFORMS

class Trace:
    edge = 0.1e-9  # linear ramp between levels

    def __init__(self, level=0.0):
        self.level = level
        self.points = [(0.0, level)]

    def step(self, at, level):
        if level != self.level:
            self.points += [(at - self.edge / 2, self.level), (at + self.edge / 2, level)]
            self.level = level

    def sample(self, time):
        times, levels = zip(*self.points)
        return numpy.interp(time, times, levels)


# DAMAGED FILES

def replace_field(text, line_number, column, value):
    lines = text.splitlines()
    fields = lines[line_number - 1].split()
    fields[column] = value
    lines[line_number - 1] = " " + "  ".join(fields) + " "
    return "\n".join(lines) + "\n"


def drop_field(text, line_number):
    lines = text.splitlines()
    lines[line_number - 1] = " " + "  ".join(lines[line_number - 1].split()[:-1]) + " "
    return "\n".join(lines) + "\n"


def swap_rows(text, line_number):
    lines = text.splitlines()
    lines[line_number - 1], lines[line_number] = lines[line_number], lines[line_number - 1]
    return "\n".join(lines) + "\n"


def drop_column(text, column):
    rows = [line.split() for line in text.splitlines()]
    return "\n".join(" " + "  ".join(row[:column] + row[column + 1:]) + " " for row in rows) + "\n"

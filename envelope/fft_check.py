# ============================================================================
# fft_check.py    FFT check of the envelope study's spectra
# ============================================================================

import math
import re
import sys

import numpy

STEPS_PER_SAMPLE = 64
POINTS           = 2 ** 18
FLOOR_DBR        = -120.0
LIMIT_DB         = 0.2
MASK_FACTOR      = 0.65
GRID_TOLERANCE   = 1e-6
KEYS             = ("samples", "tau_s", "tp_s", "channel")
HEADER           = ["offset_hz", "level_dbr"]

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", re.ASCII)
WHOLE  = re.compile(r"\d+", re.ASCII)
KEY    = re.compile(r"(\w+)\s*=\s*(\S+)", re.ASCII)


class CheckError(Exception):
    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line


# ----------------------------------------------------------------------------
# Spectrum file
# ----------------------------------------------------------------------------

# Python's float() also takes nan, inf and digit groups such as 1_000, which
# no spectrum holds, so values are matched against a plain number first.
def number(text):
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def key_value(name, text, line):
    if name in ("samples", "channel"):
        if not WHOLE.fullmatch(text):
            raise CheckError(f"{name} = {text} is not a whole number", line)
        value = int(text)
        if name == "samples" and value < 1:
            raise CheckError(f"samples = {text} is below 1", line)
        return value

    value = number(text)
    if value is None or value <= 0.0:
        raise CheckError(f"{name} = {text} is not a positive number", line)
    return value


def read_spectrum(path):
    try:
        with open(path, encoding="utf-8") as channel:
            lines = channel.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the file ({getattr(error, 'strerror', None) or error})")

    keys    = {}
    rows    = []
    header  = None
    for line, text in enumerate(lines, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue

        if header is None:
            if stripped.split() == HEADER:
                header = line
                continue
            match = KEY.fullmatch(stripped)
            if not match:
                raise CheckError(f"expected a key line or the header, found '{stripped}'", line)
            name, value = match.groups()
            if name not in KEYS:
                raise CheckError(f"unknown key {name}", line)
            if name in keys:
                raise CheckError(f"key {name} is given twice", line)
            keys[name] = key_value(name, value, line)
            continue

        fields = stripped.split()
        if len(fields) != 2:
            count = f"{len(fields)} field" + ("" if len(fields) == 1 else "s")
            raise CheckError(f"the row holds {count} instead of an offset and a level", line)
        values = [number(field) for field in fields]
        for field, value in zip(fields, values):
            if value is None:
                raise CheckError(f"'{field}' is not a number", line)
        rows.append((line, values[0], values[1]))

    if header is None:
        raise CheckError("the header line 'offset_hz level_dbr' is missing")
    for name in KEYS:
        if name not in keys:
            raise CheckError(f"key {name} is missing before the header", header)
    if not rows:
        raise CheckError("the file holds no rows", header)
    return keys, rows


# ----------------------------------------------------------------------------
# Reference spectrum
# ----------------------------------------------------------------------------

def envelope(t, samples, tau):
    index  = numpy.floor(t / tau + samples / 2).astype(int)
    inside = (index >= 0) & (index < samples)
    level  = 1.0 - numpy.abs(2 * index - (samples - 1)) / samples
    return numpy.where(inside, level, 0.0)


def reference_dbr(samples, tau):
    step = tau / STEPS_PER_SAMPLE
    t    = -samples * tau / 2 + (numpy.arange(POINTS) + 0.5) * step
    magnitude = numpy.abs(numpy.fft.rfft(envelope(t, samples, tau)))
    with numpy.errstate(divide="ignore"):
        return 20 * numpy.log10(magnitude / magnitude[0])


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def bin_indices(rows, tau):
    span    = POINTS * tau / STEPS_PER_SAMPLE
    indices = []
    for line, offset, _ in rows:
        position = offset * span
        index    = round(position)
        if abs(position - index) > GRID_TOLERANCE:
            raise CheckError(f"offset {offset:.9e} Hz is {position:.6f} bins, off the FFT grid", line)
        if index > POINTS // 2:
            raise CheckError(f"offset {offset:.9e} Hz lies beyond the FFT's last bin", line)
        if not indices and index != 0:
            raise CheckError(f"the first offset is {offset:.9e} Hz, not 0", line)
        if indices and index <= indices[-1]:
            raise CheckError(f"offset {offset:.9e} Hz does not ascend", line)
        indices.append(index)
    return indices


def check(path):
    keys, rows = read_spectrum(path)
    samples    = keys["samples"]
    tau        = keys["tau_s"]
    if samples * STEPS_PER_SAMPLE > POINTS:
        raise CheckError(f"{samples} samples do not fit in the {POINTS}-point FFT")

    indices   = bin_indices(rows, tau)
    reference = reference_dbr(samples, tau)
    edge      = MASK_FACTOR / keys["tp_s"]

    compared = []
    for (line, offset, level), index in zip(rows, indices):
        if offset < edge:
            continue
        ours       = max(reference[index], FLOOR_DBR)
        theirs     = max(level, FLOOR_DBR)
        difference = abs(theirs - ours)
        compared.append((difference, line, offset, level, reference[index]))
    if not compared:
        raise CheckError(f"no rows in the mask region from {edge:.6e} Hz on")

    # Differences are rounded to 1e-9 dB, so a printed difference of exactly
    # 0.2 dB passes despite the binary rounding of the two levels.
    over  = [entry for entry in compared if round(entry[0], 9) > LIMIT_DB]
    worst = max(compared)
    if over:
        difference, line, offset, level, ours = max(over)
        raise CheckError(f"level {level:.6f} dBr at {offset:.6e} Hz differs from the FFT's "
                         f"{ours:.6f} dBr by {difference:.4f} dB, over the {LIMIT_DB} dB limit "
                         f"in {len(over)} of {len(compared)} rows", line)
    return len(compared), worst[0], worst[2]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(paths):
    if not paths:
        print("fft_check.py: no spectrum file given (usage: fft_check.py FILE [FILE ...])",
              file=sys.stderr)
        return 1

    failed = 0
    for path in paths:
        try:
            count, difference, offset = check(path)
        except CheckError as error:
            place = path if error.line is None else f"{path}:{error.line}"
            print(f"{place}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}: {count} points in the mask region, "
              f"largest difference {difference:.4f} dB at {offset:.3g} Hz")

    if failed:
        return 1
    print(f"fft check: {len(paths)} files agree within {LIMIT_DB} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

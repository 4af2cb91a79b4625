#!/usr/bin/env python3
# ------------------------------------------------------------------------
# sibpipe_enob.py   SNDR, SFDR and ENOB of a coherent code record
# ------------------------------------------------------------------------
"""SNDR, SFDR and ENOB of a coherent record of converter output codes.

A record is a text file. Lines starting with '#' may precede the header and
are ignored. The header is one line of exactly these fields, in this order::

    sibpipe-record width=12 fraction=2 order=msb-first samples=64 bin=13

It is followed by exactly ``samples`` lines, each holding one code as
``width`` characters of 0 and 1 in two's complement, most significant bit
first (``order=msb-first``) or last (``order=lsb-first``). ``fraction`` is the
number of fractional bits, so a code reads as code / 2**fraction LSB of the
converter. ``bin`` is the input frequency bin of the coherent record.

The spectrum is taken with no window. DC is left out of noise and
distortion, and SFDR is taken against the largest bin other than the signal.
The third harmonic is read at its aliased bin, and the largest noise bin is
the largest bin that is neither DC, the signal nor one of its harmonics 2
to 9.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FORMAT = "sibpipe-record"
HARMONICS = range(2, 10)
FIELDS = ("width", "fraction", "order", "samples", "bin")
ORDERS = ("msb-first", "lsb-first")


class RecordError(ValueError):
    """A record that cannot be measured."""


@dataclass
class Record:
    width: int
    fraction: int
    order: str
    signal_bin: int
    codes: np.ndarray

    @property
    def values(self):
        """Codes in LSB of the converter."""
        return self.codes / 2.0 ** self.fraction

    @property
    def full_scale(self):
        """Largest sine amplitude in LSB."""
        return 2.0 ** (self.width - self.fraction - 1)


@dataclass
class Figures:
    sndr_db: float
    sfdr_db: float
    enob_bits: float
    signal_dbfs: float
    spur_bin: int
    hd3_dbc: float
    noise_bin_dbc: float
    noise_bin: int


# ------------------------------------------------------------------------
# Codes and bits
# ------------------------------------------------------------------------
def code_to_bits(code, width, order="msb-first"):
    low, high = -(1 << (width - 1)), (1 << (width - 1)) - 1
    if not low <= code <= high:
        raise RecordError(f"code {code} does not fit {width} bits")
    text = format(code & ((1 << width) - 1), f"0{width}b")
    return text if order == "msb-first" else text[::-1]


def bits_to_code(text, order="msb-first"):
    if order == "lsb-first":
        text = text[::-1]
    code = int(text, 2)
    if text[0] == "1":
        code -= 1 << len(text)
    return code


# ------------------------------------------------------------------------
# Reading and writing
# ------------------------------------------------------------------------
def parse_header(line, where):
    words = line.split()
    if not words or words[0] != FORMAT:
        raise RecordError(f"{where}: header must start with '{FORMAT}', found {line.strip()!r}")
    pairs = [word.partition("=") for word in words[1:]]
    names = tuple(name for name, _, _ in pairs)
    if names != FIELDS or any(sep != "=" or not value for _, sep, value in pairs):
        raise RecordError(f"{where}: header fields must be {' '.join(f + '=...' for f in FIELDS)}, "
                          f"found {' '.join(words[1:])!r}")
    fields = {name: value for name, _, value in pairs}

    numbers = {}
    for name in ("width", "fraction", "samples", "bin"):
        if not re.fullmatch(r"[0-9]+", fields[name]):
            raise RecordError(f"{where}: {name}={fields[name]!r} is not an integer")
        numbers[name] = int(fields[name])
    width, fraction, samples, signal_bin = (numbers[n] for n in ("width", "fraction", "samples", "bin"))

    if not 2 <= width <= 32:
        raise RecordError(f"{where}: width={width} must be 2 to 32")
    if not 0 <= fraction < width - 1:
        raise RecordError(f"{where}: fraction={fraction} must be 0 to width - 2")
    if fields["order"] not in ORDERS:
        raise RecordError(f"{where}: order={fields['order']!r} must be one of {', '.join(ORDERS)}")
    if samples < 8:
        raise RecordError(f"{where}: samples={samples} must be at least 8")
    if not 1 <= signal_bin < samples / 2:
        raise RecordError(f"{where}: bin={signal_bin} must lie between 1 and samples/2 - 1")
    return width, fraction, fields["order"], samples, signal_bin


def read_record(path):
    path = Path(path)
    try:
        with open(path, encoding="ascii", newline="") as file:
            text = file.read()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not an ASCII text file") from None

    # Text after the last newline is a cut line
    lines = text.split("\n")
    tail = lines.pop()
    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines):
        raise RecordError(f"{path}: no complete header line")
    width, fraction, order, samples, signal_bin = parse_header(lines[number], f"{path}:{number + 1}")

    body = lines[number + 1:]
    if len(body) < samples:
        inside = f", inside sample {len(body) + 1}" if tail else ""
        raise RecordError(f"{path}: record ends after {len(body)} of {samples} samples{inside}")
    extra = len(body) - samples + (tail != "")
    if extra:
        raise RecordError(f"{path}:{number + 2 + samples}: {extra} extra line{'s' * (extra > 1)} "
                          f"after the {samples} samples")

    codes = np.empty(samples, dtype=np.int64)
    for index, line in enumerate(body):
        if len(line) != width or line.strip("01"):
            raise RecordError(f"{path}:{number + 2 + index}: expected {width} characters of 0 and 1, "
                              f"found {line!r}")
        codes[index] = bits_to_code(line, order)
    return Record(width, fraction, order, signal_bin, codes)


def write_record(path, codes, signal_bin, width=12, fraction=2, order="msb-first", comments=()):
    """Write integer codes (dout units) as a record."""
    codes = [int(code) for code in codes]
    if order not in ORDERS:
        raise RecordError(f"order {order!r} must be one of {', '.join(ORDERS)}")
    header = (f"{FORMAT} width={width} fraction={fraction} order={order} "
              f"samples={len(codes)} bin={signal_bin}")
    parse_header(header, "header")
    lines = [f"# {comment}" for comment in comments] + [header]
    lines += [code_to_bits(code, width, order) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


# ------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------
def power_spectrum(values):
    """One-sided power per bin, bins 0 to N/2, summing to the mean square."""
    count = len(values)
    spectrum = np.abs(np.fft.rfft(values) / count) ** 2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def signal_share(values, signal_bin):
    power = power_spectrum(values)[1:]
    total = power.sum()
    return power[signal_bin - 1] / total if total > 0 else 0.0


def harmonic_bin(signal_bin, order, samples):
    """Bin that harmonic `order` of `signal_bin` aliases to, 0 to samples/2."""
    folded = (order * signal_bin) % samples
    return samples - folded if folded > samples // 2 else folded


def dbc(power, signal):
    return float(10 * np.log10(power / signal)) if power > 0 else -np.inf


def measure(record):
    power = power_spectrum(record.values)
    signal = power[record.signal_bin]
    samples = len(record.values)

    # A reversed bit order puts the sine into the other reading
    reversed_codes = np.array([bits_to_code(code_to_bits(int(c), record.width)[::-1])
                               for c in record.codes])
    declared = signal_share(record.codes.astype(float), record.signal_bin)
    swapped = signal_share(reversed_codes.astype(float), record.signal_bin)
    if swapped > declared:
        other = ORDERS[1] if record.order == ORDERS[0] else ORDERS[0]
        raise RecordError(f"bit order looks reversed: bin {record.signal_bin} holds "
                          f"{100 * declared:.1f} % of the power read {record.order} "
                          f"and {100 * swapped:.1f} % read {other}")

    others = power.copy()
    others[0] = 0.0
    others[record.signal_bin] = 0.0
    spur_bin = int(np.argmax(others))
    if others[spur_bin] >= signal:
        raise RecordError(f"signal bin {record.signal_bin} is not the largest bin "
                          f"(bin {spur_bin} is at least as large)")

    third = harmonic_bin(record.signal_bin, 3, samples)
    if third in (0, record.signal_bin):
        raise RecordError(f"the third harmonic of bin {record.signal_bin} falls on bin {third}")
    plain = others.copy()
    for order in HARMONICS:
        plain[harmonic_bin(record.signal_bin, order, samples)] = 0.0
    noise_bin = int(np.argmax(plain))

    noise = others.sum()
    sndr = 10 * np.log10(signal / noise) if noise > 0 else np.inf
    sfdr = 10 * np.log10(signal / others[spur_bin]) if others[spur_bin] > 0 else np.inf
    amplitude = np.sqrt(2 * signal)
    return Figures(sndr_db=float(sndr),
                   sfdr_db=float(sfdr),
                   enob_bits=float((sndr - 1.76) / 6.02),
                   signal_dbfs=float(20 * np.log10(amplitude / record.full_scale)),
                   spur_bin=spur_bin,
                   hd3_dbc=dbc(power[third], signal),
                   noise_bin_dbc=dbc(plain[noise_bin], signal),
                   noise_bin=noise_bin)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and ENOB of a coherent code record")
    commands = parser.add_subparsers(dest="command", required=True)

    measure_command = commands.add_parser(
        "measure", help="print the figures of each record, a blank line between records")
    measure_command.add_argument("records", nargs="+", metavar="record")

    write_command = commands.add_parser("write", help="write integer codes from stdin as a record")
    write_command.add_argument("record")
    write_command.add_argument("--bin", type=int, required=True, dest="signal_bin")
    write_command.add_argument("--width", type=int, default=12)
    write_command.add_argument("--fraction", type=int, default=2)
    write_command.add_argument("--order", choices=ORDERS, default="msb-first")
    write_command.add_argument("--comment", action="append", default=[])

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            words = sys.stdin.read().split()
            try:
                codes = [int(word, 10) for word in words]
            except ValueError as error:
                raise RecordError(f"stdin: {error}") from None
            write_record(arguments.record, codes, arguments.signal_bin, arguments.width,
                         arguments.fraction, arguments.order, arguments.comment)
            return 0

        # Every record is measured before anything is printed, so a bad
        # record leaves no figure of the others either
        results = []
        for path in arguments.records:
            try:
                results.append(measure(read_record(path)))
            except RecordError as error:
                if str(error).startswith(str(path)):
                    raise
                raise RecordError(f"{path}: {error}") from None
    except RecordError as error:
        print(f"sibpipe_enob: error: {error}", file=sys.stderr)
        return 2

    blocks = []
    for figures in results:
        blocks.append("\n".join([f"sndr_db = {figures.sndr_db:.4f}",
                                 f"sfdr_db = {figures.sfdr_db:.4f}",
                                 f"enob_bits = {figures.enob_bits:.4f}",
                                 f"signal_dbfs = {figures.signal_dbfs:.4f}",
                                 f"hd3_dbc = {figures.hd3_dbc:.4f}",
                                 f"noise_bin_dbc = {figures.noise_bin_dbc:.4f}",
                                 f"noise_bin = {figures.noise_bin}"]))
    print("\n\n".join(blocks))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------
# test_sibpipe_enob.py   tests of the ENOB measurement
# ------------------------------------------------------------------------
import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import enob_cases
from sibpipe_enob import (Record, RecordError, bits_to_code, code_to_bits, harmonic_bin, main, measure,
                          read_record, write_record)

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "python" / "sibpipe_enob.py"


def case(name):
    return CASES / f"{name}.rec"


def figures(name):
    return measure(read_record(case(name)))


# ------------------------------------------------------------------------
# Independent references
# ------------------------------------------------------------------------
def fitted_sndr(codes, signal_bin):
    """SNDR from a least-squares sine fit in the time domain."""
    count = len(codes)
    n = np.arange(count)
    angle = 2 * np.pi * signal_bin * n / count
    basis = np.column_stack([np.ones(count), np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, np.asarray(codes, dtype=float), rcond=None)
    residual = np.asarray(codes, dtype=float) - basis @ solution
    signal = (solution[1] ** 2 + solution[2] ** 2) / 2
    return 10 * math.log10(signal / np.mean(residual ** 2))


def tone_power(codes, tone_bin):
    """Mean-square power of one bin by direct correlation."""
    count = len(codes)
    total = sum(x * cmath.exp(-2j * math.pi * tone_bin * n / count) for n, x in enumerate(codes))
    scale = 1 if 2 * tone_bin == count else 2
    return scale * abs(total / count) ** 2


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------
def test_quantised_sine_meets_theory():
    result = figures("enob_sine_q10")
    theory = 6.02 * 10 + 1.76 + 20 * math.log10(0.99)
    assert result.sndr_db == pytest.approx(theory, abs=0.1)
    assert result.enob_bits == pytest.approx((theory - 1.76) / 6.02, abs=0.02)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(0.99), abs=0.01)


def test_quantised_sine_matches_fit():
    codes = enob_cases.quantised_sine()
    assert figures("enob_sine_q10").sndr_db == pytest.approx(fitted_sndr(codes, 829), abs=1e-3)


def test_noisy_sine_matches_fit():
    codes = enob_cases.noisy_sine()
    expected = fitted_sndr(codes, 13)
    result = figures("enob_sine_noise")
    assert result.sndr_db == pytest.approx(expected, abs=1e-3)
    assert result.enob_bits == pytest.approx((expected - 1.76) / 6.02, abs=1e-3)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(0.8), abs=0.02)


def test_dc_is_not_noise():
    plain = figures("enob_sine_noise")
    moved = figures("enob_sine_offset")
    assert moved.sndr_db == pytest.approx(plain.sndr_db, abs=1e-6)
    assert moved.sfdr_db == pytest.approx(plain.sfdr_db, abs=1e-6)


def test_fraction_bits_scale_the_codes():
    record = read_record(case("enob_sine_q10"))
    assert record.full_scale == 512
    assert np.array_equal(record.values, np.array(enob_cases.quantised_sine()) / 4)


def test_fraction_bits_do_not_move_the_figures(tmp_path):
    codes = [code // 4 for code in enob_cases.quantised_sine()]
    write_record(tmp_path / "ten.rec", codes, 829, width=10, fraction=0)
    ten = measure(read_record(tmp_path / "ten.rec"))
    twelve = figures("enob_sine_q10")
    assert ten.sndr_db == pytest.approx(twelve.sndr_db, abs=1e-9)
    assert ten.signal_dbfs == pytest.approx(twelve.signal_dbfs, abs=1e-9)


# ------------------------------------------------------------------------
# Largest spur, in both orders
# ------------------------------------------------------------------------
@pytest.mark.parametrize("name, spur_bin", [("enob_spur_low_larger", 7),
                                            ("enob_spur_high_larger", 29),
                                            ("enob_spur_nyquist", 32)])
def test_sfdr_takes_the_largest_spur(name, spur_bin):
    codes = read_record(case(name)).codes.tolist()
    expected = 10 * math.log10(tone_power(codes, 13) / tone_power(codes, spur_bin))
    result = figures(name)
    assert result.spur_bin == spur_bin
    assert result.sfdr_db == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name, design", [("enob_spur_low_larger", 40.0),
                                          ("enob_spur_high_larger", 40.0),
                                          ("enob_spur_nyquist", 40.0 - 10 * math.log10(2))])
def test_sfdr_meets_design(name, design):
    assert figures(name).sfdr_db == pytest.approx(design, abs=0.2)


def test_signal_must_be_the_largest_bin():
    with pytest.raises(RecordError, match="signal bin 13 is not the largest bin"):
        figures("enob_not_largest")


# ------------------------------------------------------------------------
# Third harmonic and largest noise bin
# ------------------------------------------------------------------------
# 3 x 829 = 2487 aliases to bin 4096 - 2487 = 1609, and the second
# harmonic to 1658. Codes are kept as real values in the record's
# dout units, so the tones are exact.
def tone_record(tones, samples=4096, signal_bin=829):
    codes = np.array(enob_cases.sine_with_tones(tones, samples, signal_bin))
    return Record(12, 2, "msb-first", signal_bin, codes)


@pytest.mark.parametrize("samples, signal_bin, third", [(4096, 829, 1609), (4096, 411, 1233),
                                                        (64, 13, 25), (64, 5, 15)])
def test_third_harmonic_bin_aliases(samples, signal_bin, third):
    assert harmonic_bin(signal_bin, 3, samples) == third


def test_third_harmonic_known_answer():
    result = measure(tone_record([(1609, -60.0), (1608, -70.0), (1658, -50.0), (100, -75.0)]))
    assert result.hd3_dbc == pytest.approx(-60.0, abs=0.01)
    assert result.spur_bin == 1658
    assert result.sfdr_db == pytest.approx(50.0, abs=0.01)


def test_noise_bin_leaves_out_the_harmonics():
    result = measure(tone_record([(1609, -60.0), (1658, -50.0), (1608, -70.0), (100, -75.0)]))
    assert result.noise_bin == 1608
    assert result.noise_bin_dbc == pytest.approx(-70.0, abs=0.01)


@pytest.mark.parametrize("tones, largest", [([(100, -70.0), (2000, -76.0)], 100),
                                            ([(100, -76.0), (2000, -70.0)], 2000)])
def test_noise_bin_takes_the_largest(tones, largest):
    result = measure(tone_record([(1609, -65.0)] + tones))
    assert result.noise_bin == largest
    assert result.noise_bin_dbc == pytest.approx(-70.0, abs=0.01)
    assert result.hd3_dbc == pytest.approx(-65.0, abs=0.01)


def test_third_harmonic_on_the_signal_fails():
    with pytest.raises(RecordError, match="third harmonic of bin 16 falls on bin 16"):
        measure(tone_record([], samples=64, signal_bin=16))


# ------------------------------------------------------------------------
# Bit order
# ------------------------------------------------------------------------
@pytest.mark.parametrize("text, order, code", [("100000000000", "msb-first", -2048),
                                               ("011111111111", "msb-first", 2047),
                                               ("111111111111", "msb-first", -1),
                                               ("000000000001", "lsb-first", -2048),
                                               ("111111111110", "lsb-first", 2047),
                                               ("001000000000", "lsb-first", 4)])
def test_bits_decode(text, order, code):
    assert bits_to_code(text, order) == code
    assert code_to_bits(code, 12, order) == text


def test_lsb_first_reads_the_same():
    msb = figures("enob_sine_noise")
    lsb = figures("enob_sine_noise_lsb")
    assert lsb == msb


def test_swapped_bit_order_is_refused():
    with pytest.raises(RecordError, match="bit order looks reversed"):
        figures("enob_swapped")


def test_swapped_record_reads_with_the_other_order(tmp_path):
    text = case("enob_swapped").read_text().replace("order=msb-first", "order=lsb-first")
    (tmp_path / "fixed.rec").write_text(text)
    assert measure(read_record(tmp_path / "fixed.rec")) == figures("enob_sine_noise")


# ------------------------------------------------------------------------
# Damaged records
# ------------------------------------------------------------------------
def test_truncated_record_fails():
    with pytest.raises(RecordError, match="record ends after 40 of 64 samples, inside sample 41"):
        read_record(case("enob_truncated"))


def test_garbled_record_fails():
    with pytest.raises(RecordError, match=r"enob_garbled.rec:21: expected 12 characters"):
        read_record(case("enob_garbled"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="No such file"):
        read_record(tmp_path / "absent.rec")


def good_lines():
    return case("enob_sine_noise").read_text().split("\n")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:2] + lines[3:], "header must start with"),
    (lambda lines: lines[:2], "no complete header line"),
    (lambda lines: lines[:-2] + [""], "record ends after 63 of 64 samples"),
    (lambda lines: lines[:-1], "record ends after 63 of 64 samples, inside sample 64"),
    (lambda lines: lines[:-1] + [lines[-2], ""], "1 extra line after the 64 samples"),
    (lambda lines: lines[:-1] + ["0", ""], "1 extra line after the 64 samples"),
    (lambda lines: lines + ["0"], "2 extra lines after the 64 samples"),
    (lambda lines: lines[:10] + [lines[10] + "0"] + lines[11:], ":11: expected 12 characters"),
    (lambda lines: lines[:10] + [lines[10] + "\r"] + lines[11:], ":11: expected 12 characters"),
])
def test_damaged_body_fails(tmp_path, edit, message):
    (tmp_path / "bad.rec").write_text("\n".join(edit(good_lines())))
    with pytest.raises(RecordError, match=message):
        read_record(tmp_path / "bad.rec")


@pytest.mark.parametrize("header, message", [
    ("sibpipe-codes width=12 fraction=2 order=msb-first samples=64 bin=13", "must start with"),
    ("sibpipe-record width=12 order=msb-first samples=64 bin=13", "header fields must be"),
    ("sibpipe-record fraction=2 width=12 order=msb-first samples=64 bin=13", "header fields must be"),
    ("sibpipe-record width=12 fraction=2 order=msb-first samples=64 bin=13 x=1", "header fields must be"),
    ("sibpipe-record width=12 fraction=2 order=msb-first samples=64 bin=", "header fields must be"),
    ("sibpipe-record width=12 fraction=2 order=msb-first samples=6.4e1 bin=13", "is not an integer"),
    ("sibpipe-record width=12 fraction=2 order=msb-first samples=+64 bin=13", "is not an integer"),
    ("sibpipe-record width=12 fraction=2 order=big samples=64 bin=13", "must be one of"),
    ("sibpipe-record width=12 fraction=11 order=msb-first samples=64 bin=13", "fraction=11"),
    ("sibpipe-record width=12 fraction=2 order=msb-first samples=64 bin=0", "bin=0"),
    ("sibpipe-record width=12 fraction=2 order=msb-first samples=64 bin=32", "bin=32"),
    ("sibpipe-record width=10 fraction=2 order=msb-first samples=64 bin=13", ":4: expected 10 characters"),
])
def test_bad_header_fails(tmp_path, header, message):
    lines = good_lines()
    lines[2] = header
    (tmp_path / "bad.rec").write_text("\n".join(lines))
    with pytest.raises(RecordError, match=message):
        read_record(tmp_path / "bad.rec")


# ------------------------------------------------------------------------
# Writer and command line
# ------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["msb-first", "lsb-first"])
def test_writer_round_trip(tmp_path, order):
    codes = [-2048, -1, 0, 1, 2047, 1234, -777, 4] * 2
    write_record(tmp_path / "round.rec", codes, 3, order=order, comments=["note"])
    record = read_record(tmp_path / "round.rec")
    assert record.codes.tolist() == codes
    assert (record.width, record.fraction, record.order, record.signal_bin) == (12, 2, order, 3)


def test_writer_refuses_a_code_too_wide(tmp_path):
    with pytest.raises(RecordError, match="does not fit 12 bits"):
        write_record(tmp_path / "wide.rec", [2048] + [0] * 15, 3)


def run_script(*arguments, stdin=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], input=stdin,
                          capture_output=True, text=True)


def test_command_prints_figures():
    run = run_script("measure", str(case("enob_sine_noise")))
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(printed) == {"sndr_db", "sfdr_db", "enob_bits", "signal_dbfs", "hd3_dbc", "noise_bin_dbc",
                            "noise_bin"}
    assert float(printed["enob_bits"]) == pytest.approx(figures("enob_sine_noise").enob_bits, abs=1e-4)


def test_command_measures_several_records():
    names = ["enob_sine_noise", "enob_spur_high_larger", "enob_sine_q10"]
    run = run_script("measure", *(str(case(name)) for name in names))
    assert run.returncode == 0
    blocks = run.stdout.strip().split("\n\n")
    assert len(blocks) == 3
    for name, block in zip(names, blocks):
        printed = dict(line.split(" = ") for line in block.splitlines())
        assert float(printed["sndr_db"]) == pytest.approx(figures(name).sndr_db, abs=1e-4)
        assert int(printed["noise_bin"]) == figures(name).noise_bin


def test_command_fails_whole_on_one_bad_record():
    run = run_script("measure", str(case("enob_sine_noise")), str(case("enob_truncated")))
    assert run.returncode == 2
    assert run.stdout == ""
    assert "enob_truncated.rec" in run.stderr


@pytest.mark.parametrize("name", ["enob_truncated", "enob_garbled", "enob_swapped", "enob_not_largest"])
def test_command_prints_no_figure_on_failure(name):
    run = run_script("measure", str(case(name)))
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.startswith("sibpipe_enob: error: ")


def test_command_writes_from_stdin(tmp_path):
    codes = enob_cases.noisy_sine()
    run = run_script("write", str(tmp_path / "out.rec"), "--bin", "13",
                     stdin="\n".join(str(c) for c in codes) + "\n")
    assert run.returncode == 0
    assert measure(read_record(tmp_path / "out.rec")) == figures("enob_sine_noise")


def test_command_write_refuses_garbage(tmp_path):
    run = run_script("write", str(tmp_path / "out.rec"), "--bin", "13", stdin="12\n3x\n")
    assert run.returncode == 2
    assert not (tmp_path / "out.rec").exists()


def test_main_returns_two_on_a_bad_record(capsys):
    assert main(["measure", str(case("enob_truncated"))]) == 2
    assert "record ends after" in capsys.readouterr().err


# ------------------------------------------------------------------------
# Stored cases
# ------------------------------------------------------------------------
def test_stored_cases_match_their_generator(tmp_path):
    for path in enob_cases.write_all(tmp_path):
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name
